import math
import os
import sys
from pathlib import Path

from kelvane.rawfile import RawError, find, read


def run_folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise ValueError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise ValueError(f"SIGNOFF_DIR {name} is not a folder")
    return folder


def load(folder, filename, *names):
    path = Path(folder) / filename
    return find(read(path), *names, source=str(path))


def format_figures(figures):
    lines = []
    for name, value in figures:
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
            continue
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is not finite: {value}")
        lines.append(f"{name} = {value:.4f}")
    return lines


def main(program, compute):
    # print nothing unless every figure is good, so a failed post leaves no partial result
    try:
        lines = format_figures(compute())
    except (RawError, ValueError, OSError, ArithmeticError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))
