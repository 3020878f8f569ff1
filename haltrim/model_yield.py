import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from haltrim import ReductionError, trim_range
from haltrim.trim_range import table_rst
from haltrim.model import BITS, LABELS, MODEL_TABLE, RATIO, ROOT, TABLE, read_printed, read_table
from haltrim.sparams import db

DRAWS = 1000
SEED = 1
LIMIT_DB = 10.0
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
COMMAND = "make model-yield"

# matched groups: cell file and instance names
GROUPS = {
    "m1": ("lna_core", r"xm1_\d+"),
    "replica": ("replica", r"xmr\d+"),
    "diode": ("bias_dac", r"xmd\d+"),
    "base": ("bias_dac", r"xmbase"),
    "half": ("bias_dac", r"xmh"),
    "reference": ("comparator", r"xd\d+"),
    "copy": ("comparator", r"xy\d+"),
    "preamp_a": ("comparator", r"xma\d+"),
    "preamp_b": ("comparator", r"xmb\d+"),
    "load_a": ("comparator", r"xpa\d+"),
    "load_b": ("comparator", r"xpb\d+"),
    "latch_a": ("comparator", r"xl1"),
    "latch_b": ("comparator", r"xl2"),
    "sense": ("comparator", r"xrs"),
}
GROUPS.update({f"bit{bit}": ("bias_dac", rf"xm{bit}") for bit in range(BITS)})

# probe of the bench that gives each group its gm/ID
GMID = {"m1": "m1", "replica": "replica", "diode": "diode", "reference": "reference", "copy": "copy",
        "preamp_a": "preamp", "preamp_b": "preamp", "base": "dac", "half": "dac"}
GMID.update({f"bit{bit}": "dac" for bit in range(BITS)})
PROBED = ("m1", "replica", "diode", "dac", "reference", "copy", "preamp")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise ReductionError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# kit and cells

def kit_sigmas(pdk):
    """Mismatch constants of sg13_lv MOS and rppd, read from the kit's model files."""
    models = Path(pdk) / MODELS
    try:
        mos = (models / "sg13g2_moslv_mismatch.lib").read_text()
        resistors = (models / "resistors_mod_mismatch.lib").read_text()
    except OSError as error:
        raise ReductionError(f"the kit's mismatch models cannot be read ({error})") from None
    params = {name.lower(): float(number)
              for name, number in re.findall(r"\.param\s+(\w+)\s*=\s*([-+.\deE]+)", mos)}
    sigmas = {}
    for kind in ("nmos", "pmos"):
        try:
            sigmas[kind] = {term: params[f"sg13g2_lv_{kind}_{term}_mm"] for term in ("delvto", "factuo", "dw", "dl")}
        except KeyError as error:
            raise ReductionError(f"sg13g2_moslv_mismatch.lib has no {error.args[0]}") from None

    block = re.search(r"\.model\s+res_rppd\b(.*?)(?:\n\s*\n|\.ends)", resistors, re.S | re.I)
    if not block:
        raise ReductionError("resistors_mod_mismatch.lib has no res_rppd model")
    rppd = dict(re.findall(r"\+\s*(smm_\w+)\s*=\s*([-+.\deE]+)", block.group(1)))
    if set(rppd) != {"smm_rsh", "smm_w", "smm_l"}:
        raise ReductionError("res_rppd lacks smm_rsh, smm_w or smm_l")
    sigmas["rppd"] = {name: float(number) for name, number in rppd.items()}
    return sigmas


def rppd_sheet(pdk, res):
    text = (Path(pdk) / MODELS / "cornerRES.lib").read_text()
    section = re.search(rf"\.LIB\s+res_{res}\s*\n(.*?)\.ENDL", text, re.S | re.I)
    match = section and re.search(r"rsh_rppd\s*=\s*([\d.]+)", section.group(1))
    if not match:
        raise ReductionError(f"cornerRES.lib gives no rsh_rppd for res_{res}")
    return float(match.group(1))


def instances(path):
    """Instances of a cell file: name to (model, w and l in um, ng)."""
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        # devices of parametrised subcircuits carry expressions and are no matched group
        if "w" not in params or "l" not in params or "{" in params["w"] + params["l"]:
            continue
        found[fields[0].lower()] = (plain[-1].lower(), value(params["w"]) * 1e6, value(params["l"]) * 1e6,
                                    int(params.get("ng", 1)))
    return found


def group_devices(cells=ROOT / "cells"):
    groups = {}
    for group, (cell, pattern) in GROUPS.items():
        members = [device for name, device in instances(Path(cells) / f"{cell}.spice").items()
                   if re.fullmatch(pattern, name)]
        if not members:
            raise ReductionError(f"no instance {pattern} in {cell}.spice")
        groups[group] = members
    return groups


# sigmas

def mos_sigma(members, kit, gmid):
    """Relative current sigma of parallel instances at one gate voltage."""
    weighted = 0.0
    total = 0.0
    for model, width, length, _ in members:
        constants = kit["nmos" if model.endswith("nmos") else "pmos"]
        area = width * length
        threshold = gmid * constants["delvto"] / math.sqrt(area)
        mobility = constants["factuo"] / math.sqrt(area)
        shape = math.hypot(constants["dl"] * 1e6 / length, constants["dw"] * 1e6 / width)
        weight = width / length
        weighted += (weight * math.sqrt(threshold ** 2 + mobility ** 2 + shape ** 2)) ** 2
        total += weight
    return math.sqrt(weighted) / total


def rppd_sigma(members, kit):
    """Relative sigma of resistors in series."""
    constants = kit["rppd"]
    total = 0.0
    variance = 0.0
    for _, width, length, _ in members:
        sheet = constants["smm_rsh"] / 100 / math.sqrt(width * length)
        across = constants["smm_w"] / math.sqrt(length) / width
        along = constants["smm_l"] / math.sqrt(width) / length
        resistance = length / width
        variance += (resistance * math.sqrt(sheet ** 2 + across ** 2 + along ** 2)) ** 2
        total += resistance
    return math.sqrt(variance) / total


def units(members, unit):
    return sum(width for _, width, _, _ in members) / unit


def gm_over_id(probes):
    ratios = {}
    for name in PROBED:
        gm, current = probes[f"{name}_gm"], probes[f"{name}_id"]
        if not gm > 0 or not current > 0:
            raise ReductionError(f"probe {name}: gm {gm:g} and id {current:g} must be positive")
        ratios[name] = gm / current
    return ratios


def sigma_terms(groups, kit, probes, sheet, reference_current):
    """Relative sigma of each random term, as a fraction."""
    gmid = gm_over_id(probes)
    terms = {group: mos_sigma(groups[group], kit, gmid[GMID[group]]) for group in GMID}

    # comparator offset, referred to the sense node and then to a current through the sense resistor
    preamp = math.hypot(terms["preamp_a"], terms["preamp_b"]) / gmid["preamp"]
    loads = math.hypot(rppd_sigma(groups["load_a"], kit), rppd_sigma(groups["load_b"], kit)) / gmid["preamp"]
    gain = gmid["preamp"] * probes["preamp_load"]
    latch = math.hypot(*(kit["nmos"]["delvto"] / math.sqrt(width * length)
                         for group in ("latch_a", "latch_b") for _, width, length, _ in groups[group])) / gain
    offset = math.sqrt(preamp ** 2 + loads ** 2 + latch ** 2)
    _, width, length, _ = groups["sense"][0]
    resistance = sheet * length / width
    terms["offset"] = offset / resistance / reference_current
    terms["offset_mv"] = offset * 1e3
    return terms


# search over draws

class Dac:
    """M1's current against DAC units, from the table's rows with the half cell on."""

    def __init__(self, groups, table):
        unit = groups["bit0"][0][1]
        self.base = units(groups["base"], unit)
        self.half = units(groups["half"], unit)
        self.bits = [units(groups[f"bit{bit}"], unit) for bit in range(BITS)]
        codes = np.array(sorted(table))
        if len(codes) != 2 ** BITS:
            raise ReductionError(f"the yield needs every code in the table, it has {len(codes)}")
        self.points = np.array([self.nominal(code, 1) for code in codes])
        self.currents = np.array([table[code].i_m1 for code in codes])
        if (np.diff(self.currents) <= 0).any():
            raise ReductionError("M1's current does not rise with the code")

    def nominal(self, code, half):
        return self.base + sum(size for bit, size in enumerate(self.bits) if code >> bit & 1) + half * self.half

    def drawn(self, codes, half, errors):
        codes = np.asarray(codes)
        total = self.base * (1 + errors["base"]) + half * self.half * (1 + errors["half"])
        for bit, size in enumerate(self.bits):
            total = total + np.where(codes >> bit & 1, size * (1 + errors[f"bit{bit}"]), 0.0)
        return total * (1 - errors["reference"])

    def current(self, points):
        points = np.asarray(points, dtype=float)
        inside = np.interp(points, self.points, self.currents)
        low = self.currents[0] + (points - self.points[0]) * (self.currents[1] - self.currents[0]) / (
            self.points[1] - self.points[0])
        high = self.currents[-1] + (points - self.points[-1]) * (self.currents[-1] - self.currents[-2]) / (
            self.points[-1] - self.points[-2])
        return np.where(points < self.points[0], low, np.where(points > self.points[-1], high, inside))


def draw_errors(terms, normals):
    names = [name for name in sorted(terms) if name != "offset_mv"]
    return {name: terms[name] * normals[index] for index, name in enumerate(names)}


def standard_normals(count, draws=DRAWS, seed=SEED):
    return np.random.default_rng(seed).standard_normal((count, draws))


def search(dac, reference_current, errors):
    """Codes that an ideal SAR reaches per draw, and M1's current after the half cell is added."""
    draws = len(next(iter(errors.values())))
    code = np.zeros(draws, dtype=int)
    trip = reference_current * (1 + errors["copy"] - errors["reference"] + errors["offset"])
    gain = 1 + errors["m1"] - errors["diode"]
    sensed = 1 + errors["replica"] - errors["m1"]
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        current = dac.current(dac.drawn(trial, 0, errors)) * gain
        code = np.where(current * sensed / RATIO <= trip, trial, code)
    return code, dac.current(dac.drawn(code, 1, errors)) * gain


def gain_at(currents, model_currents, gains):
    """S21 in dB at each current, linear in current between the model's codes and beyond them."""
    order = np.argsort(model_currents)
    x, y = np.asarray(model_currents)[order], np.asarray(gains)[order]
    currents = np.asarray(currents, dtype=float)
    inside = np.interp(currents, x, y)
    low = y[0] + (currents - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    high = y[-1] + (currents - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.where(currents < x[0], low, np.where(currents > x[-1], high, inside))


def corner_yield(folder, groups, kit, pdk, normals, scale=1.0):
    folder = Path(folder)
    table = read_table(folder / TABLE)
    model = read_table(folder / MODEL_TABLE)
    if sorted(model) != sorted(table):
        raise ReductionError(f"{MODEL_TABLE} and {TABLE} hold different codes")
    probes = read_printed(folder / "probes.txt", [f"{name}_{part}" for name in PROBED for part in ("gm", "id")]
                          + ["preamp_load"])
    conditions = read_conditions(folder / "conditions.txt")
    reference_current = float(np.mean([row.i_ref for row in table.values()]))
    terms = sigma_terms(groups, kit, probes, rppd_sheet(pdk, conditions.get("res") or "typ"), reference_current)
    terms = {name: sigma * scale for name, sigma in terms.items()}
    errors = draw_errors(terms, normals)
    nominal = draw_errors(terms, np.zeros_like(normals))

    dac = Dac(groups, table)
    codes, currents = search(dac, reference_current, errors)
    nominal_code, _ = search(dac, reference_current, {k: v[:1] for k, v in nominal.items()})
    model_currents = [model[code].i_m1 for code in sorted(model)]
    gains = {label: gain_at(currents, model_currents, [float(db(model[code].bands[label].s21)) for code in sorted(model)])
             for label in LABELS}
    took = re.search(r"took (\d+) s", (folder / "command.log").read_text()) if (folder / "command.log").is_file() else None
    return {
        "seconds": int(took.group(1)) if took else None,
        "terms": terms,
        "codes": codes,
        "nominal_code": int(nominal_code[0]),
        "error_pct": 100 * (currents / (RATIO * reference_current) - 1),
        "gains": gains,
    }


def read_conditions(path):
    path = Path(path)
    if not path.is_file():
        raise ReductionError(f"{path.name} is missing")
    return dict(re.findall(r"^(\w+) = (\S*)$", path.read_text(), re.M))


def summary(result, limit=LIMIT_DB):
    codes = result["codes"]
    least = np.minimum(*(result["gains"][label] for label in LABELS))
    failures = int((least < limit).sum())
    line = {
        "code_min": int(codes.min()), "code_max": int(codes.max()), "code_sd": float(codes.std(ddof=1)),
        "error_sd_pct": float(result["error_pct"].std(ddof=1)),
        "error_max_pct": float(np.abs(result["error_pct"]).max()),
        "failures": failures, "draws": len(codes),
        "rails": int(((codes == 0) | (codes == 2 ** BITS - 1)).sum()),
        "yield_pct": 100.0 * (len(codes) - failures) / len(codes),
    }
    for label in LABELS:
        gain = result["gains"][label]
        line[f"s21_{label}_mean"] = float(gain.mean())
        line[f"s21_{label}_sd"] = float(gain.std(ddof=1))
        line[f"s21_{label}_least"] = float(gain.min())
    return line


# document

def results_table(results, failed):
    rows = [["Corner", "Code", "Code sd", "At a rail", "Current error", "S21 2.44 GHz", "S21 5.2 GHz",
             "Least S21", "Yield", "Block runs"]]
    for corner, result in results.items():
        line = summary(result)
        least = min(line[f"s21_{label}_least"] for label in LABELS)
        rows.append([
            corner,
            f"{line['code_min']} to {line['code_max']} (nominal {result['nominal_code']})",
            f"{line['code_sd']:.1f}",
            str(line["rails"]),
            f"sd {line['error_sd_pct']:.2f} %, worst {line['error_max_pct']:.2f} %",
            f"{line['s21_2g44_mean']:.2f} dB, sd {line['s21_2g44_sd']:.3f}",
            f"{line['s21_5g2_mean']:.2f} dB, sd {line['s21_5g2_sd']:.3f}",
            f"{least:.2f} dB",
            f"{line['yield_pct']:.1f} % ({line['failures']} of {line['draws']} fail)",
            f"{result['seconds']} s" if result.get("seconds") is not None else "not logged",
        ])
    for corner, reason in failed.items():
        rows.append([corner, "run failed", "", "", "", "", "", "", reason, ""])
    return table_rst(rows)


def term_table(results):
    rows = [["Corner", "Replica", "Diode replica", "M1", "DAC base", "DAC bit 5", "Reference", "Copy", "Offset"]]
    for corner, result in results.items():
        terms = result["terms"]
        rows.append([corner] + [f"{100 * terms[name]:.2f} %" for name in
                                ("replica", "diode", "m1", "base", "bit5", "reference", "copy")]
                    + [f"{terms['offset_mv']:.2f} mV, {100 * terms['offset']:.2f} %"])
    return table_rst(rows)


def document(results, failed, run, scaled=None, mismatch=None, draws=DRAWS):
    text = [
        "..",
        f"   Generated by ``{COMMAND}`` (python3 -m haltrim.model_yield). Do not edit.",
        "",
        "Calibrated gain over mismatch (model)",
        "=====================================",
        "",
        "Every figure here comes from the Verilog-A model, fed at each corner by a table of the",
        "transistor-level blocks at every code (the model bench with HALTRIM_MODEL_CODES=all), with the",
        "bias_dac, replica and comparator extracted from their layouts. Each of the",
        f"{draws} fixed-seed draws (seed {SEED}, the same draws at every corner) perturbs the replica, the",
        "diode replica, M1, every DAC cell, the reference diode, its copy and the comparator's offset by",
        "the kit's mismatch sigmas for the sizes in cells/. An ideal SAR then searches the drawn",
        "circuit with the half cell off, the half cell is added, and S21 is read from the model at",
        "M1's resulting current. A draw fails when S21 falls below 10 dB in either band, and every",
        "failing draw is counted. A draw at a rail (code 0 or 63) has run out of DAC range, so its",
        "current error is not trimmed. Block runs gives the time of the corner's transistor runs on",
        "one core.",
        "",
        f"Every run here was made at {run}, so the RF core (the lna_core schematic), the drawn",
        "blocks and the sizes that the draws perturb are that commit's.",
        "",
        "Results",
        "-------",
        "",
        results_table(results, failed),
        "",
    ]
    if scaled:
        samples = mismatch["codes"]
        text += [
            "Scaled to the mismatch run",
            "--------------------------",
            "",
            f"The calibration bench's {len(samples)} mismatch samples at tt ({mismatch['source']}) reached",
            f"codes {min(samples)} to {max(samples)}, a standard deviation of {np.std(samples, ddof=1):.1f} codes,",
            f"where the kit sigmas give {mismatch['model_sd']:.1f} codes at tt. The draws are repeated here",
            f"with every random term scaled by the ratio of the two, {mismatch['scale']:.2f}.",
            "",
            results_table(scaled, {}),
            "",
        ]
    text += [
        "Random terms",
        "------------",
        "",
        "One sigma of each term, as a share of its current at one gate voltage, with gm/ID from the",
        "operating point of the bench's last search step. The offset is the comparator's, input-referred",
        "from its preamp pair, its loads and its latch pair, and is divided by the sense resistor and",
        "iref to give a share of the reference current. The latch's cross-coupled pair, the cascodes and",
        "the switches are left out.",
        "",
        term_table(results),
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haltrim.model_yield")
    parser.add_argument("runs", help="folder with one signoff --out folder per corner")
    parser.add_argument("output", help="the .rst file to write")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--mismatch-codes", help="codes of the calibration bench's mismatch samples at tt")
    parser.add_argument("--mismatch-source", default="the mismatch run", help="the run those codes come from")
    parser.add_argument("--run", required=True, help="where the block runs were made, such as a commit")
    args = parser.parse_args(argv)

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        kit = kit_sigmas(pdk)
        groups = group_devices()
        samples = [int(code) for code in args.mismatch_codes.split(",")] if args.mismatch_codes else None
        if samples is not None and len(samples) < 2:
            raise ReductionError("--mismatch-codes needs at least two codes")
    except (ReductionError, ValueError) as error:
        print(f"haltrim.model_yield: {error}", file=sys.stderr)
        return 1

    normals = standard_normals(len(GMID) + 1)
    folders = {corner: Path(args.runs) / corner / "spec" / "model" / corner for corner in args.corners.split(",")}
    results, failed = {}, {}
    for corner, folder in folders.items():
        try:
            results[corner] = corner_yield(folder, groups, kit, pdk, normals)
        except ReductionError as error:
            failed[corner] = str(error).splitlines()[0]
            print(f"haltrim.model_yield: {corner}: {error}", file=sys.stderr)

    scaled, mismatch = None, None
    if samples and "tt" in results:
        model_sd = summary(results["tt"])["code_sd"]
        scale = float(np.std(samples, ddof=1)) / model_sd
        mismatch = {"codes": samples, "source": args.mismatch_source, "model_sd": model_sd, "scale": scale}
        scaled = {corner: corner_yield(folders[corner], groups, kit, pdk, normals, scale) for corner in results}
    elif samples:
        failed.setdefault("tt", "no tt run to scale the mismatch run against")

    # the trim range's section comes from its own run and is carried over
    output = Path(args.output)
    text = document(results, failed, args.run, scaled, mismatch)
    kept = trim_range.section_of(output.read_text()) if output.is_file() else None
    output.write_text(trim_range.place(text, kept) if kept else text)
    for name, group in (("kit sigmas", results), ("scaled", scaled or {})):
        for corner, result in group.items():
            line = summary(result)
            print(f"{name}, {corner}: code {line['code_min']} to {line['code_max']}, least S21 "
                  f"{min(line[f's21_{label}_least'] for label in LABELS):.2f} dB, yield {line['yield_pct']:.1f} %")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
