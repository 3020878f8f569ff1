#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "cal_fsm_tb.sv"
MODEL = ROOT / "tb" / "calibration_model.sv"
RTL = ROOT / "rtl" / "cal_fsm.sv"
TOP = "cal_fsm_tb"
FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$")
FINISH_LINE = re.compile(r"\$finish called at")

# only a hung tool is timed, because the bench stops itself after a count of clock cycles
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def run_tool(command, log, timeout):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} hung for more than {timeout} s and was stopped")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with status {result.returncode} (log in {log})")
    return result.stdout


def read_figures(output):
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in figures:
                raise BenchError(f"the bench printed {match.group(1)} twice")
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {' or '.join(missing)} line, so it did not finish")
    if not any(FINISH_LINE.search(line) for line in output.splitlines()):
        raise BenchError("the bench never reached $finish")
    return figures


def run_bench(folder, rtl=RTL, bench=BENCH, cycle_limit=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in (bench, MODEL, rtl):
        if not Path(source).is_file():
            raise BenchError(f"{source} does not exist")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"

    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)]
    if cycle_limit is not None:
        command.append(f"-P{TOP}.CYCLE_LIMIT={cycle_limit}")
    command += [str(bench), str(MODEL), str(rtl)]
    run_tool(command, folder / "iverilog.log", COMPILE_TIMEOUT_S)

    output = run_tool(["vvp", "-n", str(image)], folder / "vvp.log", RUN_TIMEOUT_S)
    return output, read_figures(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus bench of cal_fsm")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(RTL), help="cal_fsm source under test")
    parser.add_argument("--bench", default=str(BENCH), help="bench source")
    parser.add_argument("--cycle-limit", type=int, help="clock cycles before the bench stops itself")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        output, figures = run_bench(folder, args.rtl, args.bench, args.cycle_limit)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # the figures go last, and no other line has the form name = number
    for line in output.splitlines():
        if not FIGURE_LINE.match(line.strip()) and not FINISH_LINE.search(line):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
