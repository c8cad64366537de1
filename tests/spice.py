import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9]+(?:\.[0-9]+)?)$")


def deck(name, **parameters):
    # the case deck with its .param and .temp lines set as asked
    text = (CASES / name).read_text()
    for key, value in parameters.items():
        if key == "temp":
            pattern = r"^\.temp .*$"
            line = f".temp {value}"
        else:
            pattern = rf"^(\.param .*?\b{key}=)\S+"
            line = rf"\g<1>{value}"
        text, count = re.subn(pattern, line, text, count=1, flags=re.MULTILINE)
        assert count == 1, f"{name} has no {key} to set"
    return text


def simulate(text, folder, name="deck.sp"):
    folder = Path(folder)
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def post(module, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines, "post printed no figure"
    values = {}
    for line in lines:
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def failed(result):
    return result.returncode != 0 and result.stdout == "" and "error" in result.stderr


def field(number, index, value):
    # a change to a parameter file's lines: field index of line number set to value
    def change(lines):
        words = lines[number - 1].split()
        words[index] = value
        return lines[:number - 1] + [" ".join(words)] + lines[number:]
    return change


def write_raw(path, vectors, name="Transient Analysis"):
    # one real plot in ngspice's binary layout; the first vector is the scale
    names = list(vectors)
    table = numpy.column_stack([numpy.asarray(vectors[key], dtype="<f8") for key in names])
    entries = [f"\t{index}\t{key}\t" + ("time" if key == "time" else
                                         "current" if key.startswith("i") else "voltage")
               for index, key in enumerate(names)]
    lines = ["Title: synthetic", "Date: none", f"Plotname: {name}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:",
             *entries, "Binary:"]
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + table.tobytes())
    return Path(path)
