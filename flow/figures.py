import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")

# chip-level density and coverage rules of the kit's minimal deck, met by the chip's fill and not by a 100 um block
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i", "TM1.c/d", "TM2.c/d",
    *(f"M{layer}.j/k" for layer in range(1, 6)),
    *(f"M{layer}Fil.h/k" for layer in range(1, 6)),
}

ENDPOINT_ROW = re.compile(r"^\S.*\s(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")
GROUP_HEADER = re.compile(r"^(max_delay/setup|min_delay/hold) group \S")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def worst_slack(text, source="report"):
    groups = 0
    slacks = []
    for line in text.splitlines():
        if GROUP_HEADER.match(line):
            groups += 1
        elif "(MET)" in line or "(VIOLATED)" in line:
            match = ENDPOINT_ROW.match(line)
            if not match:
                raise ReportError(f"{source}: unreadable endpoint row: {line.strip()}")
            slack = float(match.group(1))
            violated = match.group(2) == "VIOLATED"
            if (slack < 0) != violated:
                raise ReportError(f"{source}: slack and verdict disagree: {line.strip()}")
            slacks.append(slack)
    if not groups or not slacks:
        raise ReportError(f"{source}: no timed endpoint")
    return min(slacks)


def check_setup_clean(text, source="check_setup"):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise ReportError(f"{source}: constraints incomplete: {lines[0]}")


def router_violations(drc_report, route_log, source="detailed route"):
    # the final report must agree with the last count in the log
    listed = drc_report.count("violation type:")
    if drc_report.strip() and not listed:
        raise ReportError(f"{source}: DRC report has content but no violation entries")
    counts = ROUTER_COUNT.findall(route_log)
    if not counts:
        raise ReportError(f"{source}: the log gives no violation count")
    if int(counts[-1]) != listed:
        raise ReportError(f"{source}: the log's last count {counts[-1]} differs from {listed} in the report")
    return listed


def antenna_violations(route_log, source="antenna check"):
    # the last check is the one after detailed routing
    counts = ANTENNA_COUNT.findall(route_log)
    if not counts:
        raise ReportError(f"{source}: the route log has no antenna check")
    return int(counts[-1])


def layout_rule_violations(lyrdb, source="layout rules"):
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"{source}: unreadable report database ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError(f"{source}: not a KLayout report database")
    total = 0
    for item in root.find("items"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise ReportError(f"{source}: a marker without a rule")
        if category in DENSITY_RULES:
            continue
        multiplicity = item.findtext("multiplicity") or "1"
        if not multiplicity.strip().isdigit():
            raise ReportError(f"{source}: marker of {category} has multiplicity {multiplicity!r}")
        total += int(multiplicity)
    return total


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(run, platform="ihp-sg13g2", design="cal_fsm", variant="base"):
    values = {}
    for corner in CORNERS:
        base = run / "sta" / corner
        check_setup_clean(read(Path(f"{base}_check.rpt")), f"{corner} check_setup")
        values[f"setup_slack_{corner}_ns"] = worst_slack(read(Path(f"{base}_max.rpt")), f"{corner} setup")
        values[f"hold_slack_{corner}_ns"] = worst_slack(read(Path(f"{base}_min.rpt")), f"{corner} hold")

    reports = run / "reports" / platform / design / variant
    route_log = read(run / "logs" / platform / design / variant / "5_2_route.log")
    router = router_violations(read(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log)
    rules = layout_rule_violations(read(reports / "6_drc.lyrdb"))

    # detailed router markers, antenna nets and KLayout markers of the final GDS, density rules aside
    values["route_violations"] = router + antenna + rules
    return values, (router, antenna, rules)


def main():
    parser = argparse.ArgumentParser(description="slack and violation figures of one cal_fsm flow run")
    parser.add_argument("run", type=Path, help="the run folder (WORK_HOME) of flow/run.sh")
    arguments = parser.parse_args()
    try:
        values, (router, antenna, rules) = figures(arguments.run)
    except ReportError as error:
        sys.exit(f"figures: {error}")
    print(f"route violations by source: {router} detailed route, {antenna} antenna, {rules} KLayout")
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
