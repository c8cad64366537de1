import argparse
import csv
import sys

REQUIRED = {"row", "where", "value", "unit", "netlist"}


def read(paths):
    found = []
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not REQUIRED <= set(reader.fieldnames):
                raise ValueError(f"{path}: not a signoff values table")
            found += list(reader)
    return found


def table(found, corners):
    # one line a row, one column a corner; mismatch samples are left to signoff's own table
    rows = {}
    for entry in found:
        if entry["where"] in corners:
            rows.setdefault(entry["row"], {})[entry["where"]] = entry
    if not rows:
        raise ValueError(f"no figure at {', '.join(corners)}")
    lines = ["| row | unit | netlist | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for name, cells in rows.items():
        first = next(iter(cells.values()))
        values = [cells[corner]["value"] if corner in cells else "" for corner in corners]
        lines.append(f"| {name} | {first['unit']} | {first['netlist']} | " + " | ".join(values) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(prog="kelvane.results")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--run", required=True, help="the command and date that made the tables")
    parser.add_argument("tables", nargs="+")
    arguments = parser.parse_args()
    try:
        lines = table(read(arguments.tables), arguments.corners.split(","))
    except (OSError, ValueError) as error:
        print(f"kelvane.results: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"Figures from {arguments.run}\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
