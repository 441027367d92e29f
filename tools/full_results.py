#!/usr/bin/env python3
"""Write the committed results of the full sign-off (make full).

Reads the report folder of `signoff run full/ankora.toml` (report.json, spec/table.md and
spec/values.csv) and writes one Markdown file with the commit, the date, the verdict, the
table of rows and every figure at every corner. A run that failed is written the same way.
A report folder without its report, table or values is an error, and nothing is written.
"""

import argparse
import csv
import json
import sys
from pathlib import Path


def read_report(folder):
    folder = Path(folder)
    report_path = folder / "report.json"
    table_path = folder / "spec" / "table.md"
    values_path = folder / "spec" / "values.csv"
    for path in (report_path, table_path, values_path):
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    report = json.loads(report_path.read_text())
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise ValueError(f"{report_path} has no '{key}'")
    spec = report["checks"].get("spec")
    if spec is None or "items" not in spec:
        raise ValueError(f"{report_path} has no spec items")
    table = table_path.read_text().strip()
    if not table.startswith("| Row |"):
        raise ValueError(f"{table_path} does not start with the table header")
    with values_path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    for number, row in enumerate(rows, start=2):
        if set(row) != {"row", "where", "value", "unit", "netlist"} or None in row.values():
            raise ValueError(f"{values_path} line {number} is not a row of five fields")
        float(row["value"])
    return report, table, rows


def render(report, table, rows, commit, date, log_tail):
    items = report["checks"]["spec"]["items"]
    met = sum(1 for item in items if item["status"] == "pass")
    lines = [
        "# Full sign-off results",
        "",
        "Written by tools/full_results.py from the report of `make full` "
        "(`signoff run full/ankora.toml`); do not edit by hand.",
        "",
        f"- Configuration: {report['name']}",
        f"- Commit: {commit}",
        f"- Date: {date}",
        f"- Verdict: {report['verdict']}",
        f"- Rows met: {met} of {len(items)}",
    ]
    if log_tail:
        lines.append(f"- Last line of the run: {log_tail}")
    lines += ["", "## Rows", "", table, "", "## Row items", ""]
    lines += ["| Row | Status | Text |", "|---|---|---|"]
    for item in items:
        text = item.get("text", "").replace("|", "/").replace("\n", " ")
        lines.append(f"| {item['name']} | {item['status']} | {text} |")
    lines += ["", "## Figures at each corner", ""]
    lines += ["| Row | Corner | Value | Unit | Netlist |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} | {row['netlist']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", required=True, help="report folder of the full run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--log", help="log of the run, whose last line is recorded")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        report, table, rows = read_report(args.report)
    except (ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"full_results: {error}", file=sys.stderr)
        return 1
    log_tail = ""
    if args.log:
        log_lines = [line.strip() for line in Path(args.log).read_text().splitlines() if line.strip()]
        if not log_lines:
            print(f"full_results: {args.log} is empty", file=sys.stderr)
            return 1
        log_tail = log_lines[-1]
    Path(args.out).write_text(render(report, table, rows, args.commit, args.date, log_tail))
    return 0


if __name__ == "__main__":
    sys.exit(main())
