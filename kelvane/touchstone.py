import argparse
import re
import sys
import tomllib
from pathlib import Path

from kelvane import mixedmode, sp

ROOT = Path(__file__).resolve().parents[1]
BENCH = "sp"
SETTINGS = range(4)
CODE = re.compile(r"^code = (\d+)\s*$", re.MULTILINE)
TRIM = re.compile(r"^trim = (\d+)\s*$", re.MULTILINE)


def corners(config, chain=()):
    # the [[corner]] names of a signoff configuration and the files it includes, whose
    # paths are relative to the project's root
    config = Path(config)
    if config.resolve() in chain:
        raise ValueError(f"{config} includes itself")
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise ValueError(f"cannot read configuration {config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{config}: {error}") from None
    names = [corner["name"] for corner in data.get("corner", [])]
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        names += corners(ROOT / path, chain + (config.resolve(),))
    return names


def trimmed_code(folder, pattern=CODE, what="code"):
    # the deck echoes the code it chose (the bank's, or lna's gain code), once, into
    # its run log
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read {log}: {error.strerror}") from None
    codes = pattern.findall(text)
    if len(codes) != 1:
        raise ValueError(f"{log} prints '{what} = N' {len(codes)} times, once was expected")
    return int(codes[0])


def lna(folder, corner):
    net = sp.pair(folder, "sp_wide")
    code = trimmed_code(folder)
    gain = trimmed_code(folder, TRIM, "trim")
    net.port_names = ["RF_IN", "RF_OUT"]
    return [(f"lna_{corner}.s2p", net, [
        f"Kelvane lna, corner {corner}, bank code {code}, gain code {gain} "
        "(both trimmed at this corner)",
        "ports: 1 RF_IN, 2 RF_OUT; 50 ohm",
        f"run folder: {shown(folder)} (sp_wide_p1.raw, sp_wide_p2.raw)"])]


def lnad(folder, corner):
    code = trimmed_code(folder)
    written = []
    for setting in SETTINGS:
        stem = f"lnad_wide_g{setting}"
        net = mixedmode.load(folder, stem)
        written.append((f"lnad_{corner}_g{setting}.s4p", net, [
            f"Kelvane lnad, corner {corner}, gain setting g = {setting} (3 highest), "
            f"bank code {code}",
            "single-ended ports: " + ", ".join(f"{k} {name}" for k, name in
                                               enumerate(mixedmode.PORTS, start=1))
            + "; 50 ohm each",
            f"run folder: {shown(folder)} ({stem}_p1.raw .. {stem}_p4.raw)"]))
    return written


PRODUCTS = {"lna": lna, "lnad": lnad}


def shown(path):
    # a path under the project's root, as the project names it
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def write(net, path, comments):
    net = net.copy()
    net.frequency.unit = "GHz"
    net.comments = "\n".join(f" {line}" for line in comments)
    net.write_touchstone(str(path), skrf_comment=False)


def export(product, run, config, out):
    # every corner of the configuration whose run holds the sweeps; a corner without
    # them is named at the end, and fails the whole
    run = Path(run)
    names = corners(config)
    if not names:
        raise ValueError(f"{config} names no corner")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written, missing = [], []
    for corner in names:
        folder = run / "spec" / BENCH / corner
        if not folder.is_dir():
            missing.append(f"{corner}: no folder {folder}")
            continue
        try:
            files = PRODUCTS[product](folder, corner)
        except ValueError as error:
            missing.append(f"{corner}: {error}")
            continue
        for name, net, comments in files:
            write(net, out / name, comments)
            written.append(out / name)
    return written, missing


def main():
    parser = argparse.ArgumentParser(prog="kelvane.touchstone")
    parser.add_argument("product", choices=sorted(PRODUCTS))
    parser.add_argument("--run", help="the signoff run folder (default build/signoff/PRODUCT)")
    parser.add_argument("--config", help="its configuration (default signoff/PRODUCT.toml)")
    parser.add_argument("--out", default=str(ROOT / "build" / "touchstone"))
    parser.add_argument("--if-run", action="store_true",
                        help="skip, with a message, when the run folder does not exist")
    arguments = parser.parse_args()
    product = arguments.product
    run = Path(arguments.run or ROOT / "build" / "signoff" / product)
    config = Path(arguments.config or ROOT / "signoff" / f"{product}.toml")
    program = f"kelvane.touchstone {product}"
    if not run.is_dir():
        message = f"no run folder {shown(run)}: run `signoff run {shown(config)}` first"
        if arguments.if_run:
            print(f"{program}: {message}; skipped, nothing written for {product}")
            return
        print(f"{program}: error: {message}", file=sys.stderr)
        sys.exit(1)
    print(f"{program}: the sp runs of {shown(run)} at the corners of {shown(config)}")
    try:
        written, missing = export(product, run, config, arguments.out)
    except (ValueError, OSError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
    for path in written:
        print(f"{program}: wrote {shown(path)}")
    if missing:
        print(f"{program}: error: {len(missing)} corner run(s) missing or incomplete:\n  "
              + "\n  ".join(missing), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
