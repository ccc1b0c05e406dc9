"""Model bench: block runs at the corner, the model's parameters fitted from
them, and the Verilog-A model against transistor runs at points that the fit
did not use."""

import concurrent.futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from averingtune import measure, model, ngspice  # noqa: E402
from averingtune.ngspice import PROJECT, Runner, SimulationError  # noqa: E402

VCM = 0.7
CODES = range(0, 32)
DIODE_STOP = 30e-6
DIODE_STEP = 0.5e-6
DROP_CODES = (0, 16, 31)
# code 0 and each coded bit alone, so that every diode finger's width is fitted
DIODE_CODES = (0, 4, 8, 16)

STAIRCASE = (-0.25, -0.125, 0.0, 0.125, 0.25)
# code 0, each bit alone and one code with every bit, so each bit weight and v_f are determined
FINE_CODES = (0, 1, 2, 4, 8, 16, 31)
FINE_CONTROLS = STAIRCASE
# the fit codes sit two codes inside the held-out ends, where the fine gain bends most at ff_hot
FIT_CODES = (2, 16, 29)
FIT_CONTROLS = (-0.25, 0.0, 0.25)
HELD_OUT_CODES = (0, 10, 22, 31)
EDGE = 1e-9
SETTLE = 20e-9
WINDOW = 36e-9
STEP = EDGE + SETTLE + WINDOW
# the first level is held for one unmeasured step, because 21 ns after the kick the ring still reads
# about 1 MHz low at ff_hot code 0, as in the trim bench
LEAD_STEPS = 1
LEVELS = (STAIRCASE[0],) * LEAD_STEPS + STAIRCASE
PERIODS = 8
WORKERS = 2

MODEL_STOP = 80e-9
MODEL_PERIODS = 16

HARNESS = PROJECT / "benches" / "vco_harness.inc"
OSDI = PROJECT / "build" / "vco.osdi"
RING_SCALE = 4
DIODE_RANGE = (4e-6, 100e-6)
PARAMETERS = "model.parameters"

BITS = "".join(f".param bit{bit}='floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})'\n" for bit in range(5))

BLOCKS = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
""" + "".join(f"vb{bit} b{bit} 0 {{vdd*bit{bit}}}\n" for bit in range(5)) + """
vcp vctrlp 0 {vcm+vd/2}
vcn vctrln 0 {vcm-vd/2}

xdac vdd 0 en iref b0 b1 b2 b3 b4 vbn vbc vbh cut2 cut3 cut4 coarse_dac
xfine vdd 0 b0 b1 b2 b3 b4 vctrlp vctrln vbn vbf fine_tune

* copies of one ring stage's coarse and fine tails, drains held at mid supply
xtc dc vbn 0 0 sg13_lv_nmos w=16u l=1u ng=8
xtf df vbf 0 0 sg13_lv_nmos w=8u l=1u ng=4
vtc dc 0 {vdd/2}
vtf df 0 {vdd/2}
"""

TRANSIENT = """
ven ens 0 {vdd}
ren ens en 1k

.option method=gear reltol=1e-4
.ic v(xdut.xcore.a1p)={vdd} v(xdut.xcore.a1n)={vdd-0.5}
"""


def blocks_deck(setup):
    fine_loop = "".join(
        f"alterparam code = {code}\nalterparam vd = {vd:g}\nreset\nop\n"
        f"let it = -i(vtf)\necho \"fine {code} {vd:g} $&it\"\nlet runs = runs + 1\n"
        for code in FINE_CODES for vd in FINE_CONTROLS)
    return (f"model: coarse and fine currents of one ring stage\n"
            f".include {setup['header']}\n.include {setup['netlist']}\n\n"
            f".param code=0 vd=0 vcm={VCM}\n{BITS}{BLOCKS}\n"
            ".control\nlet runs = 0\nlet code = 0\n"
            f"while code < {len(CODES)}\n"
            "  alterparam code = $&code\n  reset\n  op\n"
            "  let ic = -i(vtc)\n  echo \"coarse $&code $&ic\"\n"
            "  let runs = runs + 1\n  let code = code + 1\nend\n"
            f"{fine_loop}"
            "echo \"runs $&runs\"\n.endc\n.end\n")


def diode_deck(setup):
    # the replica's diode half alone: tails off, biased half off at vbp = vdd, rep sunk by a source,
    # with the cut lines of the coded fingers set as the dac sets them at each code
    core = ngspice.subcircuit(Path(setup["netlist"]).read_text(), "vco_core")
    probe = ngspice.add_ports(core, "vco_core_probe", ["rep", "vbp"])
    sweeps = "".join(
        f"alterparam code = {code}\nreset\ndc isink 0 {DIODE_STOP:g} {DIODE_STEP:g}\n"
        f"wrdata diode_{code}.txt v(rep)\n"
        for code in DIODE_CODES)
    return (f"model: diode law of the replica load\n"
            f".include {setup['header']}\n.include {setup['netlist']}\n\n{probe}\n"
            f".param code=0\n{BITS}"
            "vdd vdd 0 {vdd}\n"
            + "".join(f"vcut{bit} cut{bit} 0 {{vdd*(1-bit{bit})}}\n" for bit in model.CODED_BITS)
            + "xcore vdd 0 0 0 0 0 0 0 vsw ringp ringn cut2 cut3 cut4 rep vbp vco_core_probe\n"
            "vsw vsw 0 {vdd-0.45}\nvbp vbp 0 {vdd}\n"
            "isink rep 0 0\n"
            f".control\n{sweeps}.endc\n.end\n")


def drop_deck(setup):
    loop = "".join(
        f"alterparam code = {code}\nreset\nop\n"
        f"let drop = v(vdd) - v(xdut.xcore.rep)\necho \"drop {code} $&drop\"\n"
        for code in DROP_CODES)
    return (ngspice.vco_deck("model: replica drop", setup["header"], setup["netlist"])
            + f".param code=0 vd=0 vcm={VCM} dvdd=0\n.include {HARNESS}\n"
            + "ven ens 0 {vdd}\nren ens en 1k\n"
            + f".control\n{loop}.endc\n.end\n")


def staircase_deck(setup, code, output):
    harness = ngspice.staircase_harness(HARNESS, LEVELS, STEP, EDGE, VCM)
    return (ngspice.vco_deck(f"model: control staircase at code {code}", setup["header"], setup["netlist"])
            + f".param code={code} vd=0 vcm={VCM} dvdd=0\n"
            + harness + TRANSIENT
            + f".tran 10p {len(LEVELS) * STEP:g} 0 20p\n\n"
            + f".control\nsave v(out)\nrun\nwrdata {output} v(out)\n.endc\n.end\n")


def printed(log, tag, fields):
    rows = []
    for line in log.splitlines():
        if line.startswith(tag + " "):
            values = line.split()[1:]
            if len(values) != fields:
                raise SimulationError(f"unparsed line {line.strip()!r}")
            rows.append([float(value) for value in values])
    return np.array(rows)


def block_runs(setup):
    folder = setup["folder"] / "blocks"
    runner = Runner(folder, limit=3)

    log = runner.run("currents", blocks_deck(setup))
    coarse = printed(log, "coarse", 2)
    fine = printed(log, "fine", 3)
    if len(coarse) != len(CODES) or len(fine) != len(FINE_CODES) * len(FINE_CONTROLS):
        raise SimulationError(f"currents: {len(coarse)} coarse and {len(fine)} fine points printed")

    runner.run("diode", diode_deck(setup), [f"diode_{code}.txt" for code in DIODE_CODES])
    diode = {}
    for code in DIODE_CODES:
        current, data = measure.read_wrdata(folder / f"diode_{code}.txt", ["rep"])
        diode[code] = np.column_stack([current * RING_SCALE, setup["vdd"] - data["rep"]])

    log = runner.run("drop", drop_deck(setup))
    drop = printed(log, "drop", 2)
    if len(drop) != len(DROP_CODES):
        raise SimulationError(f"drop: {len(drop)} of {len(DROP_CODES)} points printed")
    return coarse, fine, diode, drop, runner.count


def staircase(setup, code):
    folder = setup["folder"] / f"staircase_{code}"
    output = "staircase.txt"
    Runner(folder, limit=1).run("staircase", staircase_deck(setup, code, output), [output])
    t, data = measure.read_wrdata(folder / output, ["out"])
    try:
        frequencies = measure.staircase_frequencies(t, data["out"], setup["vdd"] / 2, len(LEVELS),
                                                    STEP, EDGE + SETTLE, PERIODS)
    except ValueError as error:
        raise SimulationError(f"code {code}: no steady oscillation ({error})") from None
    return code, frequencies[LEAD_STEPS:]


def transistor_runs(setup, codes):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(lambda code: staircase(setup, code), codes))
    return {(code, vd): frequency for code, row in results.items() for vd, frequency in zip(STAIRCASE, row)}


def fitted(coarse, fine, diode, drop, transistor):
    p = model.fit_dac(coarse[:, 0], coarse[:, 1])
    p.update(model.fit_fine(fine[:, 0], model.coarse_current(p, fine[:, 0]), fine[:, 1], fine[:, 2]))
    base = diode[0]
    inside = (base[:, 0] >= DIODE_RANGE[0]) & (base[:, 0] <= DIODE_RANGE[1])
    p.update(model.fit_diode(base[inside, 0], base[inside, 1]))
    for name, code in zip(model.WIDTH_WEIGHTS, DIODE_CODES[1:]):
        sweep = diode[code]
        inside = (sweep[:, 0] >= DIODE_RANGE[0]) & (sweep[:, 0] <= DIODE_RANGE[1])
        p[name] = model.fit_width(p, sweep[inside, 0], sweep[inside, 1]) - 1
    p["i_d0"] = float(model.diode_current(p, np.mean(drop[:, 1])))
    # levels at the fit controls, fine gain from the chord points
    points = [(code, vd) for code in FIT_CODES for vd in FIT_CONTROLS]
    codes, vds = np.array(points).T
    chords = [(code, *(transistor[(code, vd)] for vd in model.GAIN_CONTROLS)) for code in FIT_CODES]
    p.update(model.fit_capacitance(p, codes, vds, [transistor[point] for point in points], chords))
    used = points + [(code, vd) for code in FIT_CODES for vd in model.GAIN_CONTROLS]
    return p, sorted(set(used))


def capacitance_range(p):
    # the law must stay a positive capacitance over every code and the whole span
    codes, vds = np.meshgrid(CODES, np.linspace(*model.SPAN, 51))
    coarse, fine, _, width = model.operating_point(p, codes.ravel(), vds.ravel())
    values = model.effective_capacitance(p, coarse, fine, width)
    if not np.all(np.isfinite(values)) or values.min() <= 0:
        raise ValueError(f"the fitted C_eff reaches {values.min() * 1e15:.2f} fF inside the span")
    return values.min(), values.max()


def model_card(p):
    values = " ".join(f"{name}={float(value):.9g}" for name, value in p.items())
    return f".model averingtune_vco vco {values}\n"


def model_deck(header, card, points):
    runs = "".join(
        f"alterparam code = {code}\nalterparam vd = {vd:g}\nreset\n"
        f"tran 10p {MODEL_STOP:g} 0 20p\nwrdata model_{index}.txt v(out)\n"
        for index, (code, vd) in enumerate(points))
    return ("model: verilog-a model runs\n"
            f".include {header}\n"
            f".param code=0 vd=0 vcm={VCM}\n{BITS}"
            "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
            + "".join(f"vb{bit} b{bit} 0 {{vdd*bit{bit}}}\n" for bit in range(5))
            + "vcp vctrlp 0 {vcm+vd/2}\nvcn vctrln 0 {vcm-vd/2}\n"
            "nvco vdd 0 en b0 b1 b2 b3 b4 vctrlp vctrln out averingtune_vco\n"
            + card
            + f".control\npre_osdi {OSDI}\n{runs}.endc\n.end\n")


def model_runs(folder, header, card, vdd, points):
    outputs = [f"model_{index}.txt" for index in range(len(points))]
    Runner(folder, limit=1).run("model", model_deck(header, card, points), outputs)
    found = {}
    for index, point in enumerate(points):
        t, data = measure.read_wrdata(folder / outputs[index], ["out"])
        found[point] = measure.frequency(t, data["out"], vdd / 2, MODEL_PERIODS)
    return found


def main():
    setup = ngspice.corner()
    if not OSDI.is_file():
        raise SimulationError(f"no compiled model at {OSDI} (make model)")
    count = 0
    try:
        coarse, fine, diode, drop, count = block_runs(setup)
        codes = sorted(set(FIT_CODES) | set(HELD_OUT_CODES))
        transistor = transistor_runs(setup, codes)
        count += len(codes)

        p, fit_points = fitted(coarse, fine, diode, drop, transistor)
        lowest, highest = capacitance_range(p)
        (setup["folder"] / PARAMETERS).write_text(model_card(p))
        compared = sorted(set(transistor) - set(fit_points))
        found = model_runs(setup["folder"] / "model", setup["header"], model_card(p), setup["vdd"], compared)
        count += 1
    finally:
        print(f"simulations = {count}")

    for name, value in p.items():
        print(f"parameter {name} {value:.6g}")
    for point in fit_points:
        print(f"fitted {point[0]} {point[1]:g} {transistor[point] / 1e6:.3f}")
    for point in compared:
        print(f"point {point[0]} {point[1]:g} {transistor[point] / 1e6:.3f} {found[point] / 1e6:.3f}")
    print(f"C_eff over codes 0 to 31 and the span: {lowest * 1e15:.2f} to {highest * 1e15:.2f} fF")
    for code in HELD_OUT_CODES:
        steps = [(code, vd) for vd in STAIRCASE]
        for name, table in (("transistors", transistor), ("model", found)):
            gains = measure.gain_segments(STAIRCASE, [table[step] for step in steps])
            print(f"gain at code {code}, {name}: " + ", ".join(f"{gain:.1f}" for gain in gains) + " MHz/V")
    error, (code, vd), points = model.compare(found, {point: transistor[point] for point in compared})
    print(f"error_pct = {error:.3f}")
    print(f"points = {points}")
    print(f"worst at code {code}, v_d {vd:g} V")

    for code in HELD_OUT_CODES:
        print(f"fine gain at code {code}: transistors {model.fine_gain(transistor, code) / 1e6:.2f}, "
              f"model {model.fine_gain(found, code) / 1e6:.2f} MHz/V")
    error, code, codes = model.compare_gain(found, transistor, HELD_OUT_CODES)
    print(f"gain_error_pct = {error:.3f}")
    print(f"gain_codes = {codes}")
    print(f"gain worst at code {code}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
