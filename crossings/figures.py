"""Collects the figures that signoff sim printed for each crossing run and judges them against the rows."""

import argparse
import csv
import os
import re
import sys
import tomllib

LINE = re.compile(r"^(\S+) (\S+): (.*)$")
PAIR = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


def read_rows(path):
    with open(path, "rb") as file:
        config = tomllib.load(file)
    rows = []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += read_rows(name)
    return rows + config.get("spec", [])


def read_figures(log, bench):
    figures, failures = {}, {}
    with open(log) as file:
        for line in file:
            match = LINE.match(line.rstrip("\n"))
            if not match or match.group(1) != bench:
                continue
            corner, text = match.group(2), match.group(3)
            pairs = [PAIR.match(item.strip()) for item in text.split(",")]
            if all(pairs):
                figures[corner] = {pair.group(1): float(pair.group(2)) for pair in pairs}
            else:
                failures[corner] = text
    return figures, failures


def judge(row, value):
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("runs", nargs="+", help="BENCH=CORNER,CORNER,...")
    arguments = parser.parse_args()

    rows = read_rows(arguments.config)
    problems = []
    table = []

    for run in arguments.runs:
        bench, corners = run.split("=")
        corners = corners.split(",")
        log = os.path.join(arguments.folder, f"{bench}.log")
        if not os.path.exists(log):
            problems.append(f"{bench}: no log, the run did not start")
            continue
        figures, failures = read_figures(log, bench)
        with open(log) as file:
            errors = [line.strip() for line in file if line.startswith("SIGNOFF ERROR")]
        if errors:
            problems.append(f"{bench}: {errors[0]}")

        for corner in corners:
            if corner in failures:
                problems.append(f"{bench} {corner}: run failed, {failures[corner]}")
                continue
            if corner not in figures:
                problems.append(f"{bench} {corner}: no figures printed")
                continue
            for name, value in figures[corner].items():
                table.append((bench, corner, name, value, "", ""))

            for row in rows:
                if not row["figure"].startswith(bench + "."):
                    continue
                if "corners" in row and corner not in row["corners"]:
                    continue
                name = row["figure"].split(".", 1)[1]
                if name not in figures[corner]:
                    problems.append(f"{bench} {corner}: row {row['name']} has no figure {name}")
                    continue
                status = judge(row, figures[corner][name])
                table.append((bench, corner, name, figures[corner][name], row["name"], status))
                if status == "missed":
                    bound = ", ".join(f"{key} {row[key]}" for key in ("min", "max") if key in row)
                    problems.append(f"{bench} {corner}: row {row['name']} missed, "
                                    f"{name} = {figures[corner][name]:.4g} ({bound})")

    with open(os.path.join(arguments.folder, "figures.csv"), "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["bench", "corner", "figure", "value", "row", "status"])
        # a figure judged by a row appears twice; keep the judged line
        judged = {(bench, corner, name) for bench, corner, name, _, row, _ in table if row}
        for entry in table:
            if entry[4] or entry[:3] not in judged:
                writer.writerow([*entry[:3], f"{entry[3]:.6g}", *entry[4:]])

    for problem in problems:
        print(problem)
    print(f"crossing runs: {len(arguments.runs)} benches, {len(problems)} problems; "
          f"figures in {os.path.join(arguments.folder, 'figures.csv')}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
