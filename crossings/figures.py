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


def read_figures(log):
    figures, failures = {}, {}
    with open(log) as file:
        for line in file:
            match = LINE.match(line.rstrip("\n"))
            if not match:
                continue
            key, text = (match.group(1), match.group(2)), match.group(3)
            pairs = [PAIR.match(item.strip()) for item in text.split(",")]
            if all(pairs):
                figures[key] = {pair.group(1): float(pair.group(2)) for pair in pairs}
            else:
                failures[key] = text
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
    parser.add_argument("sets", nargs="+", help="LOG:BENCH,BENCH,...:CORNER,CORNER,...")
    arguments = parser.parse_args()

    rows = read_rows(arguments.config)
    problems = []
    table = []

    for entry in arguments.sets:
        name, benches, corners = entry.split(":")
        log = os.path.join(arguments.folder, name)
        if not os.path.exists(log):
            problems.append(f"{name}: no log, the runs did not start")
            continue
        figures, failures = read_figures(log)
        with open(log) as file:
            errors = [line.strip() for line in file if line.startswith("SIGNOFF ERROR")]
        if errors:
            problems.append(f"{name}: {errors[0]}")

        for bench in benches.split(","):
            for corner in corners.split(","):
                if (bench, corner) in failures:
                    problems.append(f"{bench} {corner}: run failed, {failures[bench, corner]}")
                    continue
                if (bench, corner) not in figures:
                    problems.append(f"{bench} {corner}: no figures printed")
                    continue
                printed = figures[bench, corner]
                for figure, value in printed.items():
                    table.append((bench, corner, figure, value, "", ""))

                for row in rows:
                    if not row["figure"].startswith(bench + "."):
                        continue
                    if "corners" in row and corner not in row["corners"]:
                        continue
                    figure = row["figure"].split(".", 1)[1]
                    if figure not in printed:
                        problems.append(f"{bench} {corner}: row {row['name']} has no figure {figure}")
                        continue
                    status = judge(row, printed[figure])
                    table.append((bench, corner, figure, printed[figure], row["name"], status))
                    if status == "missed":
                        bound = ", ".join(f"{key} {row[key]}" for key in ("min", "max") if key in row)
                        problems.append(f"{bench} {corner}: row {row['name']} missed, "
                                        f"{figure} = {printed[figure]:.4g} ({bound})")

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
    print(f"crossing runs: {len(table)} figures, {len(problems)} problems; "
          f"figures in {os.path.join(arguments.folder, 'figures.csv')}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
