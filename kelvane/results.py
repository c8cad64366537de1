import argparse
import csv
import sys


def rows(paths, corner):
    found = []
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise ValueError(f"{path}: not a signoff values table")
            found += [row for row in reader if row["where"] == corner]
    if not found:
        raise ValueError(f"no figure at {corner} in {', '.join(paths)}")
    return found


def main():
    parser = argparse.ArgumentParser(prog="kelvane.results")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--date", required=True)
    parser.add_argument("tables", nargs="+")
    arguments = parser.parse_args()
    try:
        found = rows(arguments.tables, arguments.corner)
    except (OSError, ValueError) as error:
        print(f"kelvane.results: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"Figures at {arguments.corner}, from `make results` on {arguments.date}\n")
    print("| row | value | unit | netlist |")
    print("|---|---|---|---|")
    for row in found:
        print(f"| {row['row']} | {row['value']} | {row['unit']} | {row['netlist']} |")


if __name__ == "__main__":
    main()
