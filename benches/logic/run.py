#!/usr/bin/env python3
# Ankora logic bench

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
SUMMARY = re.compile(r"logic_tb: (checks|failures) (\d+)")
SHOWN = 5
REPORTED = ("logic_tb: mismatch", "logic_tb: unknown", "logic_tb: coverage hole")


def parse_summary(text):
    """Return checks and failures from the testbench log, or raise ValueError."""
    found = {}
    finished = 0
    for line in text.splitlines():
        line = line.strip()
        if line == "logic_tb: finished":
            finished += 1
            continue
        if not line.startswith(("logic_tb: checks", "logic_tb: failures")):
            continue
        match = SUMMARY.fullmatch(line)
        if not match:
            raise ValueError(f"garbled summary line: {line[:80]}")
        name = match.group(1)
        if name in found:
            raise ValueError(f"summary line {name} appears twice")
        found[name] = int(match.group(2))

    for name in ("checks", "failures"):
        if name not in found:
            raise ValueError(f"summary line {name} missing")
    if finished != 1:
        raise ValueError("the testbench did not report that it finished")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default="rtl/ankora_ctrl.sv")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    image = out / "logic_tb.vvp"
    log = out / "logic_tb.log"

    # Compile the testbench with the control logic
    print(f"logic: compiling {args.rtl}", flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(BENCH / "logic_tb.sv"), args.rtl],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        print(f"logic: iverilog failed with exit code {compiled.returncode}", file=sys.stderr)
        return 1

    # Run it and keep its log
    print(f"logic: running vvp, log in {log}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stderr[-2000:])
        print(f"logic: vvp failed with exit code {result.returncode}", file=sys.stderr)
        return 1

    try:
        summary = parse_summary(result.stdout)
    except ValueError as error:
        print(f"logic: {error} in {log}", file=sys.stderr)
        return 1

    # Show the first faults the testbench found
    reported = [line for line in result.stdout.splitlines() if line.startswith(REPORTED)]
    for line in reported[:SHOWN]:
        print(line)
    if len(reported) > SHOWN:
        print(f"logic: more faults in {log}")

    print(f"failures = {summary['failures']}")
    print(f"checks = {summary['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
