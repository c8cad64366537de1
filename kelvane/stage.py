import argparse
import math
from pathlib import Path

import numpy

from kelvane import post, tone

# the configuration's row, as benches/blk_stage.sp writes it with the operating point
ROW = ("iscale", "cexa", "cexb", "sgate", "rfin", "rgs", "sshunt", "lshunt")
REFERENCE_UA = 390.0
# the differential pair's figures: two halves, each driven at half the power
DIFFERENTIAL_DB = 10 * math.log10(2)


class StageError(ValueError):
    pass


def configurations(folder):
    # stage_op_0.raw, stage_op_1.raw, ... with no gap
    count = 0
    while (Path(folder) / f"stage_op_{count}.raw").is_file():
        count += 1
    if count == 0:
        raise StageError(f"{folder} holds no stage_op_0.raw")
    return count


def single(plot, name):
    values = plot.vector(name)
    if len(values) != 1:
        raise StageError(f"plot '{plot.name}' holds {len(values)} points of {name}, not 1")
    return values[0]


def scalar(plot, name):
    # ngspice writes a vector that holds a current as i(name)
    for key in (name, f"i({name})"):
        if key in plot.vectors:
            return float(numpy.real(single(plot, key)))
    raise StageError(f"plot '{plot.name}' has no vector {name}")


def ladder_steps(time, t0, f0, cycles):
    # the whole steps the transient holds; the deck ends each run on a step's end
    steps = math.floor((time[-1] - t0) * f0 / cycles + 1e-6)
    if steps < 1:
        raise StageError(f"the transient ends at {time[-1]:.4g} s, before its first step")
    return steps


def s11_db(v_port1):
    # 1 V of EMF behind 50 ohm: the incident wave is 0.5 V at the port
    return float(20 * numpy.log10(abs(2 * v_port1 - 1)))


def label(row):
    parts = [f"IREF x{row['iscale']:g}"]
    extra = 0.17 * (round(row["cexa"] * row["sgate"]) + round(row["cexb"] * row["sgate"]))
    present = round(row["cexa"]) + round(row["cexb"])
    if present:
        parts.append(f"Cex +{extra:.2f} pF" if extra else f"Cex branches x{present} off")
    for key, where in (("rfin", "RFIN-VSS"), ("rgs", "G-SRC")):
        if round(row[key]):
            state = "on" if round(row["sshunt"]) else "off"
            parts.append(f"shunt {where} L={row['lshunt']:g} um {state}")
    return ", ".join(parts)


def measure(folder, index, f0, t0, cycles, settle):
    op = post.load(folder, f"stage_op_{index}.raw", *[f"k_{name}" for name in ROW])
    row = {name: scalar(op, f"k_{name}") for name in ROW}
    ac = post.load(folder, f"stage_ac_{index}.raw", "frequency", "v(port1)", "i(vd)")
    result = {
        "row": row,
        "label": label(row),
        "iref_ua": REFERENCE_UA * row["iscale"],
        "i_stage_ma": 1e3 * scalar(op, "k_istage"),
        "i_supply_ma": 1e3 * scalar(op, "k_isupply"),
        "vds_m1_v": scalar(op, "k_vds"),
        "gm_ms": 1e3 * float(abs(single(ac, "i(vd)"))),
        "s11_db": s11_db(single(ac, "v(port1)")),
    }
    # a row whose ladder is empty runs no tone: its gain change alone is wanted
    if not (Path(folder) / f"stage_tone_{index}.raw").is_file():
        return result
    plot = post.load(folder, f"stage_tone_{index}.raw", "time", "v(emf)", "i(vd)")
    time = plot.vector("time")
    steps = ladder_steps(time, t0, f0, cycles)
    powers_dbm, gains = tone.steps_from_waveform(time, plot.vector("v(emf)"),
                                                 -plot.vector("i(vd)"), f0, t0, steps,
                                                 cycles, settle)
    try:
        fitted = tone.fit(powers_dbm, gains)
    except tone.FitError as error:
        raise StageError(f"configuration {index} ({label(row)}): {error}") from error
    return {**result, "p1db_dbm": fitted["p1db_dbm"], "iip3_dbm": fitted["iip3_dbm"]}


def cell(result, name, offset=0.0):
    return f"{result[name] + offset:.1f}" if name in result else "-"


def table(results):
    lines = ["| # | configuration | IREF uA | stage mA | supply mA | M1 V_DS V | Gm mS "
             "| Gm change dB | S11 dB | P1dB dBm | IIP3 dBm | pair P1dB dBm | pair IIP3 dBm |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for index, result in enumerate(results):
        lines.append(
            f"| {index} | {result['label']} | {result['iref_ua']:.0f} "
            f"| {result['i_stage_ma']:.2f} | {result['i_supply_ma']:.2f} "
            f"| {result['vds_m1_v']:.3f} | {result['gm_ms']:.1f} "
            f"| {result['gm_change_db']:+.2f} | {result['s11_db']:.1f} "
            f"| {cell(result, 'p1db_dbm')} | {cell(result, 'iip3_dbm')} "
            f"| {cell(result, 'p1db_dbm', DIFFERENTIAL_DB)} "
            f"| {cell(result, 'iip3_dbm', DIFFERENTIAL_DB)} |")
    return "\n".join(lines) + "\n"


def compute(arguments):
    folder = post.run_folder()
    results = [measure(folder, index, arguments.f0, arguments.t0, arguments.cycles,
                       arguments.settle)
               for index in range(configurations(folder))]
    # the base case is the table's first row
    for result in results:
        result["gm_change_db"] = 20 * math.log10(result["gm_ms"] / results[0]["gm_ms"])
    (folder / "stage_table.md").write_text(table(results))
    figures = []
    for index, result in enumerate(results):
        figures += [(f"c{index}_{name}", result[name]) for name in
                    ("iref_ua", "i_stage_ma", "i_supply_ma", "vds_m1_v", "gm_ms",
                     "gm_change_db", "s11_db", "p1db_dbm", "iip3_dbm") if name in result]
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="kelvane.stage")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--t0", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--settle", type=int, required=True)
    arguments = parser.parse_args()
    post.main("kelvane.stage", lambda: compute(arguments))
