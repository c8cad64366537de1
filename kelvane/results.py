import argparse
import csv
import sys
import tomllib

from kelvane.corners import worst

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


def senses(paths):
    # each [[spec]] row's limit: 'min' or 'max'; signoff's values table does not carry it
    found = {}
    for path in paths:
        with open(path, "rb") as handle:
            try:
                specs = tomllib.load(handle).get("spec", [])
            except tomllib.TOMLDecodeError as error:
                raise ValueError(f"{path}: {error}") from None
        for spec in specs:
            kinds = [kind for kind in ("min", "max") if kind in spec]
            if len(kinds) == 1 and "name" in spec:
                found[spec["name"]] = kinds[0]
    return found


def number(entry):
    try:
        return float(entry["value"])
    except ValueError:
        raise ValueError(f"row {entry['row']} at {entry['where']}: value {entry['value']!r}") from None


def table(found, corners, limits=None):
    # one line a row, one column a corner; mismatch samples are left to signoff's own table
    rows = {}
    for entry in found:
        if entry["where"] in corners:
            rows.setdefault(entry["row"], {})[entry["where"]] = entry
    if not rows:
        raise ValueError(f"no figure at {', '.join(corners)}")
    several = len(corners) > 1
    lines = ["| row | unit | netlist | " + " | ".join(corners) + " |" + (" worst |" if several else ""),
             "|---|---|---|" + "---|" * (len(corners) + several)]
    for name, cells in rows.items():
        first = next(iter(cells.values()))
        values = [cells[corner]["value"] if corner in cells else "" for corner in corners]
        if several:
            values.append(pick(name, cells, limits or {}))
        lines.append(f"| {name} | {first['unit']} | {first['netlist']} | " + " | ".join(values) + " |")
    return lines


def pick(name, cells, limits):
    # worst corner, for rows with more than one
    if len(cells) < 2:
        return ""
    if name not in limits:
        raise ValueError(f"row {name}: no min or max in the limits given")
    corner, _ = worst({corner: number(entry) for corner, entry in cells.items()}, limits[name])
    return f"{cells[corner]['value']} at {corner}"


def main():
    parser = argparse.ArgumentParser(prog="kelvane.results")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--run", required=True, help="the command and date that made the tables")
    parser.add_argument("--limits", action="append", default=[],
                        help="a TOML file whose [[spec]] rows give each row's min or max; repeatable")
    parser.add_argument("tables", nargs="+")
    arguments = parser.parse_args()
    try:
        lines = table(read(arguments.tables), arguments.corners.split(","), senses(arguments.limits))
    except (OSError, ValueError) as error:
        print(f"kelvane.results: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"Figures from {arguments.run}\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
