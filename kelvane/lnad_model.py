import argparse
import os
from pathlib import Path

import numpy

from kelvane import lnad_func, model, noise, post, tone

CELL = "lnad_core"
SETTINGS = (3, 2, 1, 0)
CODES = 4
# the differential source and the test port: two 50 ohm sides in series
RESISTANCE = tone.DIFFERENTIAL_RESISTANCE
STEP_DB = 20 * numpy.log10(2)

# each block's signal nets in the extracted core, as its deck names them, and the
# other extracted nets its deck has; the blocks are schematic, so each takes the
# extracted wiring capacitance of its own nets
NETS = {
    "input": {"rfinp": "rfinp", "rfinn": "rfinn", "srcp": "srcp", "srcn": "srcn",
              "xin_xhp_g": "xin.xhp.g", "xin_xhn_g": "xin.xhn.g",
              "xin_xhp_x": "xin.xhp.x", "xin_xhn_x": "xin.xhn.x"},
    "tank": {"tankp": "tankp", "tankn": "tankn", "xtk_n0p": "xtk.n0p", "xtk_n0n": "xtk.n0n",
             "xtk_n1p": "xtk.n1p", "xtk_n1n": "xtk.n1n"},
    "buffer": {"rf_outp": "outp", "rf_outn": "outn",
               "xbf_xbp_g": "xbf.xbp.g", "xbf_xbn_g": "xbf.xbn.g"},
}
LINES = ("ta", "da", "tb", "db", "tc", "dc")
OTHERS = {
    "input": {"tankp": "dp", "tankn": "dn", "vb": "vb", "vc": "vc", "g0": "g0", "g1": "g1",
              "vdd": "vdd", "vss": "0", **{f"xin_{line}": f"xin.{line}" for line in LINES}},
    "tank": {"b0": "b0", "b1": "b1", "vdd": "vdd", "vss": "0"},
    "buffer": {"tankp": "inp", "tankn": "inn", "vbsf": "vbsf", "vdd": "vdd", "vss": "0"},
}
NODES = {block: {**NETS[block], **OTHERS[block]} for block in NETS}
OWNER = {net: block for block, nets in NETS.items() for net in nets}
REQUIRED = ("xin_xhp_g", "xin_xhn_g", "tankp", "tankn", "rf_outp", "rf_outn")
FIGURES = ("s21_g3_db", "s21_g2_db", "s21_g1_db", "s21_g0_db", "step_err_db",
           "iip3_high_dbm", "iip3_low_dbm")


# ---- DIFFERENTIAL QUANTITIES -------------------------------------------------
# A differential voltage is v(P) - v(N); a differential current is (i(P) - i(N))/2,
# the current of a floating element across P and N, so differential admittances add
# in parallel as single-ended ones do.

def drawn(plot, positive, negative):
    # the current a block draws from two held nodes; ngspice's source current flows
    # into its + node, so the block draws -i
    return -(model.single(plot, positive) - model.single(plot, negative)) / 2


def across(plot, positive, negative):
    return model.single(plot, positive) - model.single(plot, negative)


def fraction(gm):
    # the steered share of M1's signal current in each setting against the highest,
    # where all eight unit pairs take it to the tank
    return {setting: gm[setting] / gm[3] for setting in gm}


def trimmed(a1):
    # the bank code with the most gain in the highest setting, as the fixture trims
    return int(numpy.argmax([abs(a1[3][code]) for code in range(CODES)]))


def steps_db(s21_db):
    # each step from a setting down to the next, in the order 3-2, 2-1, 1-0
    return [s21_db[setting] - s21_db[setting - 1] for setting in (3, 2, 1)]


def step_error(s21_db):
    return max(abs(step - STEP_DB) for step in steps_db(s21_db))


def s21_db(a1):
    return float(20 * numpy.log10(2 * abs(a1)))


def parameters(code, a1, a3, en2):
    # the model's file: the trimmed bank code, then one line a setting and code
    lines = [f"trim {code}\n"]
    for setting in SETTINGS:
        for bank in range(CODES):
            values = (a1[setting][bank].real, a1[setting][bank].imag,
                      a3[setting][bank].real, a3[setting][bank].imag, en2[setting][bank])
            if not all(numpy.isfinite(values)):
                raise model.ModelError(f"a model parameter of setting {setting}, code {bank} "
                                       f"is not finite: {values}")
            lines.append(f"{setting} {bank} " + " ".join(f"{value:.9e}" for value in values) + "\n")
    return "".join(lines)


# the amplitude-dependent gain between ladder steps, as lna's model bench reads it
describing = model.describing


def tone_fit(plot, ladder, fit=tone.intercept):
    emf, output = lnad_func.differential(plot)
    powers_dbm, gains = tone.steps_from_waveform(plot.vector("time"), emf, output, *ladder,
                                                 resistance=RESISTANCE)
    return fit(powers_dbm, gains, resistance=RESISTANCE)


# ---- RUNS -------------------------------------------------------------------

def compute(arguments):
    folder = post.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise model.ModelError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    bench = model.Bench(folder, header, netlist)
    placed = model.place(model.wiring(Path(netlist).read_text(), CELL, OWNER, REQUIRED),
                         NODES, OWNER)
    ladder = (arguments.f0, arguments.t0, arguments.steps, arguments.cycles, arguments.settle)

    # INPUT PAIR, SMALL SIGNAL: Gm, its steered fraction, the output admittance and the
    # drain noise current in each setting
    bench.run("lnad_model_input", placed["input"])
    gm, y_out, drain_noise = {}, {}, {}
    for setting in SETTINGS:
        gm[setting] = drawn(bench.load(f"input_gm_g{setting}.raw", "frequency", "i(vdp)",
                                       "i(vdn)"), "i(vdp)", "i(vdn)")
        y_out[setting] = drawn(bench.load(f"input_yout_g{setting}.raw", "frequency",
                                          "i(vdp)", "i(vdn)"), "i(vdp)", "i(vdn)")
        drain_noise[setting] = noise.power_density(
            bench.load(f"input_noise_g{setting}.raw", "frequency", "onoise_spectrum"),
            "onoise_spectrum")[0]
    share = fraction(gm)

    # TANK at each bank code
    bench.run("lnad_model_tank", placed["tank"])
    z_tank, tank_noise = [], []
    for code in range(CODES):
        z_tank.append(across(bench.load(f"tank_z{code}.raw", "frequency", "v(tankp)",
                                        "v(tankn)"), "v(tankp)", "v(tankn)"))
        tank_noise.append(noise.power_density(
            bench.load(f"tank_noise{code}.raw", "frequency", "onoise_spectrum"),
            "onoise_spectrum")[0])

    # FOLLOWERS
    bench.run("lnad_model_buffer", placed["buffer"])
    plot = bench.load("buffer_ac.raw", "frequency", "v(port3)", "v(port4)", "i(vinp)", "i(vinn)")
    a_buffer = across(plot, "v(port3)", "v(port4)")
    y_in = drawn(plot, "i(vinp)", "i(vinn)")
    buffer_noise = noise.power_density(
        bench.load("buffer_noise.raw", "frequency", "onoise_spectrum"), "onoise_spectrum")[0]

    # COMPOSED: every setting at every bank code, and the trim on the blocks
    z_drain = {setting: [model.drain_impedance(z_tank[code], y_out[setting], y_in)
                         for code in range(CODES)] for setting in SETTINGS}
    a1 = {setting: [model.gain(gm[setting], z_drain[setting][code], a_buffer)
                    for code in range(CODES)] for setting in SETTINGS}
    en2 = {setting: [model.noise_density(gm[setting], z_drain[setting][code], a_buffer,
                                         drain_noise[setting], tank_noise[code], z_tank[code],
                                         buffer_noise)
                     for code in range(CODES)] for setting in SETTINGS}
    code = trimmed(a1)

    # STEPPED TONES: the pair's in the highest setting, scaled by each setting's steered
    # fraction; the followers once, at the tank amplitudes of the highest setting, which
    # span those of the lower settings but for their smallest, where the followers are
    # linear
    plot = bench.load("input_tone.raw", "time", "v(emfp)", "v(emfn)", "i(vdp)", "i(vdn)")
    powers_dbm, stage = tone.steps_from_waveform(
        plot.vector("time"), plot.vector("v(emfp)") - plot.vector("v(emfn)"),
        -(plot.vector("i(vdp)") - plot.vector("i(vdn)")) / 2, *ladder, resistance=RESISTANCE)
    emf = model.emf_amplitude(powers_dbm, RESISTANCE)
    reached = {setting: numpy.abs(share[setting] * stage * z_drain[setting][code]) * emf
               for setting in SETTINGS}
    bench.run("lnad_model_buffer_tone",
              placed["buffer"] + [model.envelope(reached[3], arguments.t0, arguments.cycles,
                                                 arguments.f0)])
    plot = bench.load("buffer_tone.raw", "time", "v(inp)", "v(inn)", "v(port3)", "v(port4)")
    _, follower = tone.steps_from_waveform(
        plot.vector("time"), plot.vector("v(inp)") - plot.vector("v(inn)"),
        plot.vector("v(port3)") - plot.vector("v(port4)"), *ladder)
    fitted, a3 = {}, {}
    for setting in SETTINGS:
        composed = model.gain(share[setting] * stage, z_drain[setting][code],
                              describing(reached[setting], reached[3], follower))
        fitted[setting] = tone.intercept(powers_dbm, composed, resistance=RESISTANCE)
        a3[setting] = [model.cubic(a1[setting][bank], fitted[setting]["c"])
                       for bank in range(CODES)]

    # THE MODEL in Icarus, at the trimmed code
    params = folder / "lnad_model.params"
    params.write_text(parameters(code, a1, a3, en2))
    figures = model.icarus(params, folder, "lnad", FIGURES, [("BANK", code)])
    model_s21 = {setting: figures[f"s21_g{setting}_db"] for setting in SETTINGS}

    # REFERENCE: the whole extracted circuit, Sdd21 in each setting and the stepped
    # tones of the highest and the lowest setting on their rows' ladders, the decks of
    # the tone_high and tone_low benches fitted as kelvane.tone fits them; their IIP3 and
    # P1dB are the linearity rows' figures, so the tones are simulated once a corner
    log = bench.run("lnad_model_whole")
    circuit_code = int(model.echoed(log, "code"))
    circuit_s21 = {setting: float(20 * numpy.log10(2 * abs(across(
        bench.load(f"whole_g{setting}.raw", "frequency", "v(port3)", "v(port4)"),
        "v(port3)", "v(port4)")))) for setting in SETTINGS}
    circuit = {}
    for name, steps in (("high", arguments.high_steps), ("low", arguments.low_steps)):
        bench.run(f"lnad_tone_{name}")
        (folder / "tone.raw").replace(folder / f"tone_{name}.raw")
        plot = bench.load(f"tone_{name}.raw", "time", "v(emfp)", "v(emfn)", "v(port3)", "v(port4)")
        circuit[name] = tone_fit(plot, (arguments.f0, arguments.t0, steps, arguments.cycles,
                                        arguments.settle), fit=tone.fit)

    s21_err = max(abs(model_s21[setting] - circuit_s21[setting]) for setting in SETTINGS)
    iip3_err = max(abs(figures["iip3_high_dbm"] - circuit["high"]["iip3_dbm"]),
                   abs(figures["iip3_low_dbm"] - circuit["low"]["iip3_dbm"]))
    out = [
        ("sdd21_err_db", float(s21_err)),
        ("iip3_err_db", float(iip3_err)),
        ("step_err_db", figures["step_err_db"]),
        ("circuit_step_err_db", float(step_error(circuit_s21))),
    ]
    for setting in SETTINGS:
        out += [(f"sdd21_g{setting}_db", model_s21[setting]),
                (f"circuit_sdd21_g{setting}_db", circuit_s21[setting])]
    out += [
        ("iip3_high_dbm", figures["iip3_high_dbm"]),
        ("circuit_iip3_high_dbm", circuit["high"]["iip3_dbm"]),
        ("circuit_p1db_high_dbm", circuit["high"]["p1db_dbm"]),
        ("blocks_iip3_high_dbm", fitted[3]["iip3_dbm"]),
        ("iip3_low_dbm", figures["iip3_low_dbm"]),
        ("circuit_iip3_low_dbm", circuit["low"]["iip3_dbm"]),
        ("circuit_p1db_low_dbm", circuit["low"]["p1db_dbm"]),
        ("blocks_iip3_low_dbm", fitted[0]["iip3_dbm"]),
        ("code", code),
        ("circuit_code", circuit_code),
        ("gm_ms", float(abs(gm[3]) * 1e3)),
        ("z_drain_ohm", float(abs(z_drain[3][code]))),
        ("a_buffer", float(abs(a_buffer))),
    ]
    for setting in SETTINGS:
        out += [(f"fraction_g{setting}", float(abs(share[setting]))),
                (f"blocks_iip3_g{setting}_dbm", fitted[setting]["iip3_dbm"]),
                (f"model_nf_g{setting}_db",
                 float(model.noise_figure_db(en2[setting][code], RESISTANCE))),
                (f"en_g{setting}_nv", float(numpy.sqrt(en2[setting][code]) * 1e9))]
    return out


if __name__ == "__main__":
    parser = tone.ladder_options(argparse.ArgumentParser(prog="kelvane.lnad_model"))
    parser.add_argument("--high-steps", type=int, required=True,
                        help="steps of the tone_high bench's ladder")
    parser.add_argument("--low-steps", type=int, required=True,
                        help="steps of the tone_low bench's ladder")
    arguments = parser.parse_args()
    post.main("kelvane.lnad_model", lambda: compute(arguments))
