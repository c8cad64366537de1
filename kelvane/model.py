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
# the bank codes {B1, B0}
CODES = 4
# the gain trim: T4..T0 steer code k of M2's 50 cascode units off the tank
GAIN_CODES = 32
UNITS = 50
TRIM_BITS = 5
# the blocks whose instances make a core its schematic rather than its extracted netlist
BLOCKS = ("lna_input", "lna_bias", "lna_tank", "lna_buffer")

# each block's signal nets in the extracted core, as its deck names them, and the
# other extracted nets its deck has; the blocks are schematic, so each takes the
# extracted wiring capacitance of its own nets
NETS = {
    "input": {"xin_g": "xin.g", "xin_x": "xin.x", "rfin": "rfin", "src": "src"},
    "tank": {"tank": "tank", "xtk_n0": "xtk.n0", "xtk_n1": "xtk.n1"},
    "buffer": {"rf_out": "out", "xbf_g": "xbf.g"},
}
# the input stage's trim bits and, inside it, each group's tank and dump gate lines (TGn,
# DGn) and each bit's inverted line (TBn)
TRIM_LINES = {f"xin_{line}{n}": f"xin.{line}{n}" for line in ("tg", "dg", "tb")
              for n in range(TRIM_BITS)}
# VDD is the core's own node: the input deck holds the stage's VDD pin on a source of its
# own, and the tank deck has the node behind the supply route
OTHERS = {
    "input": {"tank": "d", "vb": "vb", "vc": "vc", "vdd": "vddin", "vss": "0",
              **{f"t{n}": f"t{n}" for n in range(TRIM_BITS)}, **TRIM_LINES},
    "tank": {"b0": "b0", "b1": "b1", "vdd": "vddc", "vss": "0"},
    "buffer": {"tank": "in", "vbsf": "vbsf", "vdd": "vdd", "vss": "0"},
}
NODES = {block: {**NETS[block], **OTHERS[block]} for block in NETS}
OWNER = {net: block for block, nets in NETS.items() for net in nets}
CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class ModelError(ValueError):
    pass


# ---- EXTRACTED WIRING -------------------------------------------------------

def definition(text, cell):
    # the lines of the one .subckt cell ... .ends in a netlist
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise ModelError(f"the netlist defines {cell} {len(starts)} times")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise ModelError(f"{cell} has no .ends")


def schematic(text, cell="lna_core", blocks=BLOCKS):
    # whether the netlist's cell is its schematic: signoff hands over the schematic, with
    # the blocks as instances, on a schematic run, and one flat extracted cell otherwise
    return any(line[:1].lower() == "x" and line.split()[-1].lower() in blocks
               for line in definition(text, cell))


def wiring(text, cell="lna_core", owner=OWNER, required=("xin_g", "tank", "rf_out")):
    # the capacitors of the extracted cell that touch a block's signal net
    found = []
    for line in definition(text, cell):
        if not line[:1].lower() == "c":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ModelError(f"unread capacitor line in {cell}: {line!r}")
        a, b = match.group(2).lower(), match.group(3).lower()
        if a in owner or b in owner:
            found.append((a, b, float(match.group(4))))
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


def loading(z_tank, z_cross, y_out, y_in, y_dump=0, y_drain=0):
    # TANK's voltage against the tank's own, with the stage's output and the follower's
    # input across TANK and the currents they draw from the core's VDD node per volt at
    # TANK (the dumped units', the follower's drain), which reach TANK through z_cross
    return 1 / (1 + z_tank * (y_out + y_in) + z_cross * (y_dump + y_drain))


def supply_drain_impedance(z_tank, z_cross, y_out, y_in, dump=0, y_dump=0, y_drain=0):
    # TANK's voltage per ampere the stage draws from it, when it draws dump times that
    # from the core's VDD node as well: v = -(z_tank + z_cross dump) i times the loading.
    # z_tank is TANK's voltage per ampere into TANK and z_cross per ampere into VDD; with
    # z_cross = 0 this is drain_impedance
    return (z_tank + z_cross * dump) * loading(z_tank, z_cross, y_out, y_in, y_dump, y_drain)


def gain(gm, z_drain, a_buffer):
    # EMF to the 50 ohm port; the stage draws gm per volt out of the tank
    return -gm * z_drain * a_buffer


def noise_density(gm, z_drain, a_buffer, drain_noise, tank_noise, z_tank, buffer_noise,
                  tank_loading=None):
    # EMF-referred, V^2/Hz: the stage's noise current through the drain impedance, the
    # tank's own noise voltage at TANK through the loading of it (z_drain / z_tank when
    # the stage draws from TANK alone), both through the follower, plus the follower's own
    # at its output
    if tank_loading is None:
        tank_loading = z_drain / z_tank
    output = (drain_noise * abs(z_drain) ** 2 + tank_noise * abs(tank_loading) ** 2) \
        * abs(a_buffer) ** 2 + buffer_noise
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


def bits(code, count=TRIM_BITS):
    # code's bits, the lowest first, as T0..T4 take them
    if not 0 <= code < 2 ** count:
        raise ModelError(f"gain code {code} is not 0..{2 ** count - 1}")
    return [(code >> n) & 1 for n in range(count)]


def code_bits(code):
    # the input deck's static bit sources at code, as one .param line
    return ".param " + " ".join(f"tbit{n}={bit}" for n, bit in enumerate(bits(code)))


def fraction(gm):
    # the share of M1's signal current that each code leaves on the tank, against code 0,
    # where all 50 units take it
    return [value / gm[0] for value in gm]


def ideal_fraction(code, units=UNITS):
    # code k steers k of the 50 equal units off the tank
    return (units - code) / units


def describing(amplitudes, measured, gains):
    # a block's complex gain at each amplitude, read off its stepped tone at the measured
    # amplitudes by interpolation on log amplitude; below the lowest step it holds that
    # step's gain (the block is linear there), above the highest it is not known
    amplitudes = numpy.asarray(amplitudes, dtype=float)
    measured = numpy.asarray(measured, dtype=float)
    gains = numpy.asarray(gains, dtype=complex)
    if numpy.any(numpy.diff(measured) <= 0):
        raise ModelError("the measured amplitudes do not rise step by step")
    if numpy.any(amplitudes > measured[-1] * (1 + 1e-9)):
        raise ModelError(f"an amplitude of {amplitudes.max():.4g} V lies above the "
                         f"stepped tone's highest, {measured[-1]:.4g} V")
    where = numpy.log(numpy.maximum(amplitudes, measured[0]))
    grid = numpy.log(measured)
    return numpy.interp(where, grid, gains.real) + 1j * numpy.interp(where, grid, gains.imag)


def parameters(code, trim, a1, a3, en2):
    # the model's file: the bank code, the trimmed gain code, then one line a gain code
    if not 0 <= code < CODES:
        raise ModelError(f"bank code {code} is not 0..{CODES - 1}")
    if not 0 <= trim < GAIN_CODES:
        raise ModelError(f"gain code {trim} is not 0..{GAIN_CODES - 1}")
    if not len(a1) == len(a3) == len(en2) == GAIN_CODES:
        raise ModelError(f"the model takes {GAIN_CODES} entries, given {len(a1)}, {len(a3)} "
                         f"and {len(en2)}")
    lines = [f"code {code}\n", f"trim {trim}\n"]
    for k in range(GAIN_CODES):
        values = (("a1_re", a1[k].real), ("a1_im", a1[k].imag), ("a3_re", a3[k].real),
                  ("a3_im", a3[k].imag), ("en2", en2[k]))
        for name, value in values:
            if not numpy.isfinite(value):
                raise ModelError(f"model parameter {name} of code {k} is {value}")
        lines.append(f"{k} " + " ".join(f"{value:.9e}" for _, value in values) + "\n")
    return "".join(lines)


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


def db(value):
    return float(20 * numpy.log10(abs(value)))


def agree(name, value, reference, tolerance=1e-3):
    # a figure read twice, by two runs, must agree
    if not abs(value - reference) <= tolerance * abs(reference):
        raise ModelError(f"{name} reads {value:.6g} against {reference:.6g}")


def input_stage(bench, suffix):
    # the input deck's figures of one code's runs: Gm, the output admittance and the drain
    # noise current, and the dumped units' current from VDD against the drain's (per volt
    # of EMF) and per volt at the drain
    plot = bench.load(f"input_gm{suffix}.raw", "frequency", "i(vd)", "i(vdin)")
    gm = -single(plot, "i(vd)")
    dump = complex(numpy.asarray(plot.vector("i(vdin)"))[0]) / single(plot, "i(vd)")
    plot = bench.load(f"input_yout{suffix}.raw", "frequency", "i(vd)", "i(vdin)")
    y_out = -single(plot, "i(vd)")
    y_dump = -complex(numpy.asarray(plot.vector("i(vdin)"))[0])
    drain_noise = noise.power_density(bench.load(f"input_noise{suffix}.raw", "frequency",
                                                 "onoise_spectrum"), "onoise_spectrum")[0]
    return gm, y_out, drain_noise, dump, y_dump


def compute(arguments):
    folder = post.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    bench = Bench(folder, header, netlist)
    ladder = (arguments.f0, arguments.t0, arguments.steps, arguments.cycles, arguments.settle)
    # on a schematic run the core has no wiring, and the blocks take none
    text = Path(netlist).read_text()
    drawn = not schematic(text)
    found = wiring(text) if drawn else []
    placed = place(found)

    # REFERENCE: the whole circuit through the fixture, which trims the bank code and
    # then the gain code; S21 at the trims and at every gain code
    log = bench.run("model_whole")
    circuit_code = int(echoed(log, "code"))
    trim = int(echoed(log, "trim"))
    circuit_s21 = 2 * abs(single(bench.load("whole_ac.raw", "frequency", "v(port2)"), "v(port2)"))
    circuit_codes = [2 * abs(single(bench.load(f"whole_t{k}.raw", "frequency", "v(port2)"),
                                    "v(port2)")) for k in range(GAIN_CODES)]
    agree(f"the circuit's S21 at code {trim} in the code loop", circuit_codes[trim], circuit_s21)
    circuit_s21_db = db(circuit_s21)
    circuit_codes_db = [db(value) for value in circuit_codes]

    # INPUT STAGE at the trimmed gain code, then at every code: Gm, the output
    # admittance, the drain noise current and the dumped units' currents
    bench.run("model_input", placed["input"] + [code_bits(trim)])
    stage_runs = [input_stage(bench, k) for k in range(GAIN_CODES)]
    # the code loop's entry at the trimmed code repeats the trimmed runs, if the bits
    # decode alike; the trimmed runs' stand
    trimmed = input_stage(bench, "")
    agree(f"Gm at code {trim} in the code loop", abs(stage_runs[trim][0]), abs(trimmed[0]))
    stage_runs[trim] = trimmed
    gm, y_out, drain_noise, dump, y_dump = (list(values) for values in zip(*stage_runs))
    share = fraction(gm)

    # TANK at each bank code, behind the supply route: TANK's voltage per ampere into
    # TANK and per ampere into the core's VDD node
    bench.run("model_tank", placed["tank"])
    z_tank = [single(bench.load(f"tank_z{code}.raw", "frequency", "v(tank)"), "v(tank)")
              for code in range(CODES)]
    z_cross = [single(bench.load(f"tank_s{code}.raw", "frequency", "v(tank)"), "v(tank)")
               for code in range(CODES)]
    tank_noise = [noise.power_density(bench.load(f"tank_noise{code}.raw", "frequency",
                                                 "onoise_spectrum"), "onoise_spectrum")[0]
                  for code in range(CODES)]

    # FOLLOWER: its gain, its input admittance and its drain's current per volt of drive
    bench.run("model_buffer", placed["buffer"])
    plot = bench.load("buffer_ac.raw", "frequency", "v(port2)", "i(vin)", "i(vdd)")
    a_buffer = single(plot, "v(port2)")
    y_in = -single(plot, "i(vin)")
    y_drain = -single(plot, "i(vdd)")
    buffer_noise = noise.power_density(
        bench.load("buffer_noise.raw", "frequency", "onoise_spectrum"), "onoise_spectrum")[0]

    # COMPOSED at every gain and bank code
    def drain(k, bank):
        return supply_drain_impedance(z_tank[bank], z_cross[bank], y_out[k], y_in, dump[k],
                                      y_dump[k], y_drain)

    # BANK TRIM on the blocks at gain code 0, as the fixture trims: the most gain
    code = int(numpy.argmax([abs(gain(gm[0], drain(0, bank), a_buffer)) for bank in range(CODES)]))
    z_drain = [drain(k, code) for k in range(GAIN_CODES)]
    a1 = [gain(gm[k], z_drain[k], a_buffer) for k in range(GAIN_CODES)]
    en2 = [noise_density(gm[k], z_drain[k], a_buffer, drain_noise[k], tank_noise[code],
                         z_tank[code], buffer_noise,
                         loading(z_tank[code], z_cross[code], y_out[k], y_in, y_dump[k], y_drain))
           for k in range(GAIN_CODES)]

    # STEPPED TONES: the stage's at the trimmed code, each code's the same times its
    # Gm against the trimmed one's (the steering divides M1's current, nonlinear parts
    # and all); the follower once, at the tank amplitude of the code that reaches the
    # most at each step, and read at each code's own by interpolation
    plot = bench.load("input_tone.raw", "time", "v(emf)", "i(vd)")
    powers_dbm, trimmed_stage = tone.steps_from_waveform(
        plot.vector("time"), plot.vector("v(emf)"), -plot.vector("i(vd)"), *ladder)
    emf = emf_amplitude(powers_dbm)
    stages = [gm[k] / gm[trim] * trimmed_stage for k in range(GAIN_CODES)]
    reached = [numpy.abs(stages[k] * z_drain[k]) * emf for k in range(GAIN_CODES)]
    highest = numpy.max(reached, axis=0)
    bench.run("model_buffer_tone",
              placed["buffer"] + [envelope(highest, arguments.t0, arguments.cycles, arguments.f0)])
    plot = bench.load("buffer_tone.raw", "time", "v(in)", "v(port2)")
    _, follower = tone.steps_from_waveform(plot.vector("time"), plot.vector("v(in)"),
                                           plot.vector("v(port2)"), *ladder)
    fitted = [cascade(powers_dbm, stages[k], z_drain[k],
                      describing(reached[k], highest, follower))[1] for k in range(GAIN_CODES)]
    a3 = [cubic(a1[k], fitted[k]["c"]) for k in range(GAIN_CODES)]

    # THE MODEL in Icarus, driven at the trimmed code
    params = folder / "lna_model.params"
    params.write_text(parameters(code, trim, a1, a3, en2))
    model = icarus(params, folder, names=("code", "s21_db", "iip3_2tone_dbm",
                                          *(f"s21_t{k}_db" for k in range(GAIN_CODES))))
    if int(model["code"]) != trim:
        raise ModelError(f"the model's bench drove code {int(model['code'])}, not the trim {trim}")
    model_codes_db = [model[f"s21_t{k}_db"] for k in range(GAIN_CODES)]

    # REFERENCE: the whole circuit's stepped tone, trimmed alike
    log = bench.run("tone")
    if (int(echoed(log, "code")), int(echoed(log, "trim"))) != (circuit_code, trim):
        raise ModelError("the tone bench trimmed to other codes than the reference run")
    plot = bench.load("tone.raw", "time", "v(emf)", "v(port2)")
    circuit = tone.intercept(*tone.steps_from_waveform(
        plot.vector("time"), plot.vector("v(emf)"), plot.vector("v(port2)"), *ladder))

    s21_err, iip3_err = errors(model["s21_db"], circuit_s21_db, model["iip3_2tone_dbm"],
                               circuit["iip3_dbm"])
    codes_err = max(abs(m - c) for m, c in zip(model_codes_db, circuit_codes_db))
    steps_err = max(abs((m - model_codes_db[trim]) - (c - circuit_codes_db[trim]))
                    for m, c in zip(model_codes_db, circuit_codes_db))
    fraction_err = max(abs(db(share[k]) - db(ideal_fraction(k))) for k in range(GAIN_CODES))
    last = GAIN_CODES - 1
    return [
        ("s21_db", model["s21_db"]),
        ("s21_err_db", float(s21_err)),
        ("iip3_err_db", float(iip3_err)),
        ("circuit_s21_db", circuit_s21_db),
        ("model_iip3_dbm", model["iip3_2tone_dbm"]),
        ("circuit_iip3_dbm", circuit["iip3_dbm"]),
        ("blocks_iip3_dbm", fitted[trim]["iip3_dbm"]),
        ("model_nf_db", float(noise_figure_db(en2[trim]))),
        ("code", code),
        ("circuit_code", circuit_code),
        ("trim", trim),
        ("codes_err_db", float(codes_err)),
        ("codes_steps_err_db", float(steps_err)),
        ("s21_t0_db", model_codes_db[0]),
        ("circuit_s21_t0_db", circuit_codes_db[0]),
        (f"s21_t{last}_db", model_codes_db[last]),
        (f"circuit_s21_t{last}_db", circuit_codes_db[last]),
        ("blocks_iip3_t0_dbm", fitted[0]["iip3_dbm"]),
        (f"blocks_iip3_t{last}_dbm", fitted[last]["iip3_dbm"]),
        ("model_nf_t0_db", float(noise_figure_db(en2[0]))),
        (f"model_nf_t{last}_db", float(noise_figure_db(en2[last]))),
        ("fraction", float(abs(share[trim]))),
        ("fraction_err_db", float(fraction_err)),
        ("gm_ms", float(abs(gm[0]) * 1e3)),
        ("z_drain_ohm", float(abs(z_drain[trim]))),
        ("a_buffer", float(abs(a_buffer))),
        ("a3_phase_deg", float(numpy.degrees(numpy.angle(a3[trim] / a1[trim])))),
        ("a3_abs", float(abs(a3[trim]))),
        ("en_nv", float(numpy.sqrt(en2[trim]) * 1e9)),
        ("wiring_ff", float(sum(farads for _, _, farads in found) * 1e15)),
    ]


if __name__ == "__main__":
    arguments = tone.ladder_options(argparse.ArgumentParser(prog="kelvane.model")).parse_args()
    post.main("kelvane.model", lambda: compute(arguments))
