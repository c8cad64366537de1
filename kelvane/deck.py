import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
FATAL = re.compile(r"^\s*(error|fatal)\b|\bsimulation\(s\) aborted|\btimestep too small",
                   re.IGNORECASE | re.MULTILINE)


class DeckError(ValueError):
    pass


def expand(path, chain=()):
    # the deck with its .include lines inlined, each relative to the file that names it
    path = Path(path).resolve()
    if path in chain:
        raise DeckError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read deck {path}: {error.strerror}") from error
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            out.extend(expand(path.parent / match.group(1).strip("\"'"), chain + (path,)))
        else:
            out.append(line)
    return out


def subcircuits(lines):
    return {match.group(1).lower() for match in map(SUBCKT.match, lines) if match}


def drop(lines, names):
    # every .subckt ... .ends block whose name is in names, so that the netlist's
    # cells stand in for the deck's own copies
    out = []
    inside = None
    for line in lines:
        if inside is None:
            match = SUBCKT.match(line)
            if match and match.group(1).lower() in names:
                inside = match.group(1)
                continue
            out.append(line)
        elif ENDS.match(line):
            inside = None
    if inside is not None:
        raise DeckError(f"subcircuit {inside} has no .ends")
    return out


def compose(deck, header, netlist, extra=()):
    # title line, the corner's header, the cells under test, then the deck's body
    # less its copies of those cells; extra lines go in at the top level
    header = Path(header)
    netlist = Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise DeckError(f"{path} is not a file")
    cells = subcircuits(netlist.read_text().splitlines())
    if not cells:
        raise DeckError(f"{netlist} defines no subcircuit")
    first = Path(deck).read_text().splitlines()[:1]
    if not first or first[0].startswith((".", "*")) or not first[0].strip():
        raise DeckError(f"{deck} has no title line")
    lines = expand(deck)
    body = drop(lines[1:], cells)
    return "\n".join([lines[0], f".include {header.resolve()}",
                      f".include {netlist.resolve()}", *extra, *body]) + "\n"


def run(text, folder, name):
    # one ngspice run in batch mode; any error it reports voids the run
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or FATAL.search(output):
        tail = "\n".join(output.splitlines()[-12:])
        raise DeckError(f"ngspice run {name} failed (exit {result.returncode}); "
                        f"log {log}:\n{tail}")
    return output
