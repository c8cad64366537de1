import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy

from kelvane import deck, noise, post, tone

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
RESISTANCE = 50.0
CODES = 4

# each block's signal nets in the extracted core, as its deck names them, and the
# other extracted nets its deck has; the blocks are schematic, so each takes the
# extracted wiring capacitance of its own nets
NETS = {
    "input": {"xin_g": "xin.g", "xin_x": "xin.x", "rfin": "rfin", "src": "src"},
    "tank": {"tank": "tank", "xtk_n0": "xtk.n0", "xtk_n1": "xtk.n1"},
    "buffer": {"rf_out": "out", "xbf_g": "xbf.g"},
}
OTHERS = {
    "input": {"tank": "d", "vb": "vb", "vc": "vc", "vdd": "vdd", "vss": "0"},
    "tank": {"b0": "b0", "b1": "b1", "vdd": "vdd", "vss": "0"},
    "buffer": {"tank": "in", "vbsf": "vbsf", "vdd": "vdd", "vss": "0"},
}
NODES = {block: {**NETS[block], **OTHERS[block]} for block in NETS}
OWNER = {net: block for block, nets in NETS.items() for net in nets}
CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class ModelError(ValueError):
    pass


# ---- EXTRACTED WIRING -------------------------------------------------------

def wiring(text, cell="lna_core", owner=OWNER, required=("xin_g", "tank", "rf_out")):
    # the capacitors of the extracted cell that touch a block's signal net
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise ModelError(f"the netlist defines {cell} {len(starts)} times")
    found = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        if not line[:1].lower() == "c":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ModelError(f"unread capacitor line in {cell}: {line!r}")
        a, b = match.group(2).lower(), match.group(3).lower()
        if a in owner or b in owner:
            found.append((a, b, float(match.group(4))))
    else:
        raise ModelError(f"{cell} has no .ends")
    missing = [net for net in required
               if not any(net in pair[:2] for pair in found)]
    if missing:
        raise ModelError(f"the extracted {cell} has no wiring capacitance at "
                         f"{', '.join(missing)}: is it extracted?")
    return found


def place(capacitors, blocks=NODES, owner=OWNER):
    # each capacitor goes to a block whose deck has both its nets, the owner first,
    # else to its owner with the far end at AC ground
    lines = {block: [] for block in blocks}
    for index, (a, b, farads) in enumerate(capacitors):
        owners = [owner[net] for net in (a, b) if net in owner]
        order = owners + [block for block in blocks if block not in owners]
        block = next((block for block in order if a in blocks[block] and b in blocks[block]),
                     owners[0])
        nodes = blocks[block]
        lines[block].append(f"cwire{index} {nodes.get(a, '0')} {nodes.get(b, '0')} {farads:.6g}")
    return lines


# ---- BLOCK FIGURES ----------------------------------------------------------

def single(plot, name):
    values = numpy.asarray(plot.vector(name))
    if values.shape != (1,):
        raise ModelError(f"{name} has {values.size} points, one was asked")
    value = complex(values[0])
    if not numpy.isfinite(value) or value == 0:
        raise ModelError(f"{name} is {value}")
    return value


def drain_impedance(z_tank, y_out, y_in):
    # the tank with the input stage's output and the follower's input across it
    return 1 / (1 / z_tank + y_out + y_in)


def gain(gm, z_drain, a_buffer):
    # EMF to the 50 ohm port; the stage draws gm per volt out of the tank
    return -gm * z_drain * a_buffer


def noise_density(gm, z_drain, a_buffer, drain_noise, tank_noise, z_tank, buffer_noise):
    # EMF-referred, V^2/Hz: the stage's and the tank's noise currents through the
    # drain impedance and the follower, plus the follower's own at its output
    current = drain_noise + tank_noise / abs(z_tank) ** 2
    output = current * abs(z_drain * a_buffer) ** 2 + buffer_noise
    return output / abs(gain(gm, z_drain, a_buffer)) ** 2


def noise_figure_db(en2, resistance=RESISTANCE):
    return 10 * numpy.log10(1 + en2 / (4 * noise.BOLTZMANN * noise.T0 * resistance))


def envelope(amplitudes, t0, cycles, f0, edge=1e-12):
    # PWL of the follower's drive: each step's amplitude from its first zero crossing
    points = [(0.0, 0.0), (t0 - edge, 0.0)]
    for step, amplitude in enumerate(amplitudes):
        start = t0 + step * cycles / f0
        points += [(start, amplitude), (start + cycles / f0 - edge, amplitude)]
    return "venv env 0 pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def emf_amplitude(powers_dbm, resistance=RESISTANCE):
    return numpy.sqrt(8 * resistance * 1e-3 * 10 ** (numpy.asarray(powers_dbm) / 10))


def cascade(powers_dbm, stage, z_drain, follower):
    # describing functions in series: each step's stage gain, the drain impedance and
    # the follower's gain at the tank amplitude of that step, then the tone fit
    composed = gain(numpy.asarray(stage), z_drain, numpy.asarray(follower))
    return composed, tone.intercept(powers_dbm, composed)


def cubic(a1, c):
    # y = a1 x + (3/4) a3 |x|^2 x holds G = a1 (1 + c A^2), so a3 = (4/3) c a1
    return 4 / 3 * c * a1


def parameters(code, a1, a3, en2):
    values = [("code", code), ("a1_re", a1.real), ("a1_im", a1.imag),
              ("a3_re", a3.real), ("a3_im", a3.imag), ("en2", en2)]
    for name, value in values:
        if not numpy.isfinite(value):
            raise ModelError(f"model parameter {name} is {value}")
    return "".join(f"{name} {value}\n" if name == "code" else f"{name} {value:.9e}\n"
                   for name, value in values)


def errors(model_s21_db, circuit_s21_db, model_iip3_dbm, circuit_iip3_dbm):
    return abs(model_s21_db - circuit_s21_db), abs(model_iip3_dbm - circuit_iip3_dbm)


# ---- RUNS -------------------------------------------------------------------

class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist

    def run(self, name, extra=()):
        text = deck.compose(BENCHES / f"{name}.sp", self.header, self.netlist, extra)
        return deck.run(text, self.folder, name)

    def load(self, filename, *names):
        return post.load(self.folder, filename, *names)


def echoed(log, name):
    values = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(values) != 1:
        raise ModelError(f"the run printed {name} {len(values)} times")
    return float(values[0])


def icarus(params, folder, product="lna", names=("s21_db", "iip3_2tone_dbm"), overrides=()):
    # the model's own two-tone bench on this corner's parameter file; overrides are
    # more of the bench's parameters as (name, value)
    top = f"{product}_model_twotone_tb"
    binary = Path(folder) / f"{top}.vvp"
    compile_line = ["iverilog", "-g2012", "-o", str(binary), "-s", top,
                    f'-P{top}.PARAMS="{Path(params).resolve()}"',
                    *(f"-P{top}.{name}={value}" for name, value in overrides),
                    str(MODEL / f"{product}_model.sv"), str(MODEL / f"{top}.sv")]
    for command in (compile_line, ["vvp", "-n", str(binary)]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"{command[0]} failed (exit {result.returncode}): "
                             f"{(result.stdout + result.stderr).strip()[-600:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in names:
        if name not in figures or not numpy.isfinite(figures[name]):
            raise ModelError(f"the model's two-tone bench printed no {name}")
    return figures


def compute(arguments):
    folder = post.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    bench = Bench(folder, header, netlist)
    ladder = (arguments.f0, arguments.t0, arguments.steps, arguments.cycles, arguments.settle)
    placed = place(wiring(Path(netlist).read_text()))

    # BLOCKS, SMALL SIGNAL
    bench.run("model_input", placed["input"])
    gm = -single(bench.load("input_gm.raw", "frequency", "i(vd)"), "i(vd)")
    y_out = -single(bench.load("input_yout.raw", "frequency", "i(vd)"), "i(vd)")
    drain_noise = noise.power_density(
        bench.load("input_noise.raw", "frequency", "onoise_spectrum"), "onoise_spectrum")[0]

    bench.run("model_tank", placed["tank"])
    z_tank = [single(bench.load(f"tank_z{code}.raw", "frequency", "v(tank)"), "v(tank)")
              for code in range(CODES)]
    tank_noise = [noise.power_density(bench.load(f"tank_noise{code}.raw", "frequency",
                                                 "onoise_spectrum"), "onoise_spectrum")[0]
                  for code in range(CODES)]

    bench.run("model_buffer", placed["buffer"])
    plot = bench.load("buffer_ac.raw", "frequency", "v(port2)", "i(vin)")
    a_buffer = single(plot, "v(port2)")
    y_in = -single(plot, "i(vin)")
    buffer_noise = noise.power_density(
        bench.load("buffer_noise.raw", "frequency", "onoise_spectrum"), "onoise_spectrum")[0]

    # TRIM on the blocks: the code with the most gain
    z_drain = [drain_impedance(z, y_out, y_in) for z in z_tank]
    gains = [abs(gain(gm, z, a_buffer)) for z in z_drain]
    code = int(numpy.argmax(gains))
    a1 = gain(gm, z_drain[code], a_buffer)
    en2 = noise_density(gm, z_drain[code], a_buffer, drain_noise, tank_noise[code],
                        z_tank[code], buffer_noise)

    # BLOCKS, STEPPED TONES: the stage on the tone bench's ladder, then the follower
    # at the tank amplitude each step reaches
    plot = bench.load("input_tone.raw", "time", "v(emf)", "i(vd)")
    powers_dbm, stage = tone.steps_from_waveform(
        plot.vector("time"), plot.vector("v(emf)"), -plot.vector("i(vd)"), *ladder)
    amplitudes = numpy.abs(stage * z_drain[code]) * emf_amplitude(powers_dbm)
    bench.run("model_buffer_tone",
              placed["buffer"] + [envelope(amplitudes, arguments.t0, arguments.cycles,
                                           arguments.f0)])
    plot = bench.load("buffer_tone.raw", "time", "v(in)", "v(port2)")
    _, follower = tone.steps_from_waveform(plot.vector("time"), plot.vector("v(in)"),
                                           plot.vector("v(port2)"), *ladder)
    _, fitted = cascade(powers_dbm, stage, z_drain[code], follower)
    a3 = cubic(a1, fitted["c"])

    # THE MODEL in Icarus
    params = folder / "lna_model.params"
    params.write_text(parameters(code, a1, a3, en2))
    model = icarus(params, folder)

    # REFERENCE: the whole extracted circuit
    log = bench.run("model_whole")
    circuit_code = int(echoed(log, "code"))
    circuit_s21_db = 20 * numpy.log10(2 * abs(single(
        bench.load("whole_ac.raw", "frequency", "v(port2)"), "v(port2)")))
    bench.run("tone")
    plot = bench.load("tone.raw", "time", "v(emf)", "v(port2)")
    circuit = tone.intercept(*tone.steps_from_waveform(
        plot.vector("time"), plot.vector("v(emf)"), plot.vector("v(port2)"), *ladder))

    s21_err, iip3_err = errors(model["s21_db"], circuit_s21_db, model["iip3_2tone_dbm"],
                               circuit["iip3_dbm"])
    return [
        ("s21_db", model["s21_db"]),
        ("s21_err_db", float(s21_err)),
        ("iip3_err_db", float(iip3_err)),
        ("circuit_s21_db", float(circuit_s21_db)),
        ("model_iip3_dbm", model["iip3_2tone_dbm"]),
        ("circuit_iip3_dbm", circuit["iip3_dbm"]),
        ("blocks_iip3_dbm", fitted["iip3_dbm"]),
        ("model_nf_db", float(noise_figure_db(en2))),
        ("code", code),
        ("circuit_code", circuit_code),
        ("gm_ms", float(abs(gm) * 1e3)),
        ("z_drain_ohm", float(abs(z_drain[code]))),
        ("a_buffer", float(abs(a_buffer))),
        ("a3_phase_deg", float(numpy.degrees(numpy.angle(a3 / a1)))),
        ("a3_abs", float(abs(a3))),
        ("en_nv", float(numpy.sqrt(en2) * 1e9)),
    ]


if __name__ == "__main__":
    arguments = tone.ladder_options(argparse.ArgumentParser(prog="kelvane.model")).parse_args()
    post.main("kelvane.model", lambda: compute(arguments))
