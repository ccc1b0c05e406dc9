"""Phase-noise estimate at 500 kHz offset from the white current noise of
one ring stage, with Hajimiri's impulse sensitivity function.

The noise comes from .noise at the operating point where every stage is
balanced. A 1 nF capacitor on each of the eight ring nodes shorts them at
the analysis frequencies, so the loop is open and each node's voltage is
its own devices' short-circuit noise current over j w C. The differential
output of one stage rejects the tail's common-mode noise. The charge
swing C_node V_swing equals I_stage / (2 N f), from the stage current at
that point (see metered_vco) and the frequency of a short transient. Flicker noise
and the cyclostationary bias of the switching pair are left out, so the
figure is an estimate, printed as one.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from averingtune import measure  # noqa: E402
from averingtune import ngspice  # noqa: E402
from averingtune.ngspice import PROJECT, Runner, SimulationError, corner, nominal_code, read_printed, vco_deck  # noqa: E402

STAGES = 4
OFFSET = 500e3
PERIODS = 16
VCM = 0.7
BOLTZMANN = 1.380649e-23

SHORT = 1e-9
RING_NODES = ("xcore.a1p", "xcore.a1n", "xcore.a2p", "xcore.a2n",
              "xcore.a3p", "xcore.a3n", "ringp", "ringn")
WHITE_BAND = (100e6, 1e9)
CORE = PROJECT / "cells" / "vco_core.spice"

# kit poly resistor as a check that .noise sees its thermal noise
CHECK_CURRENT = 1e-6
CHECK_BAND = (10e3, 100e3)

HARNESS = PROJECT / "benches" / "vco_harness.inc"

DRIVE = f"""
.param code={nominal_code()} vd=0 vcm={VCM} dvdd=0
.include {HARNESS}

ven ens 0 {{vdd}}
ren ens en 1k
"""


def metered_vco(core_path=CORE):
    """The vco subcircuit with the stage current metered by sources of its own.

    The stage current is the core's supply current, less the supply current
    of a copy of the core's replica and ota instances on the same bias nets,
    over the number of stages. The copy comes from the schematic and sets its
    own vbp, so no device or inner net of vco_core is read. The leakage of
    the off hold and preset devices stays in the figure.
    """
    core = ngspice.subcircuit(Path(core_path).read_text(), "vco_core")
    stages = len(ngspice.instances_of(core, "delay_cell"))
    if stages != STAGES:
        raise SimulationError(f"vco_core holds {stages} delay cells, the estimate is set up for {STAGES}")
    vco = ngspice.vco_subcircuit()
    found = ngspice.instances_of(vco, "vco_core")
    if len(found) != 1:
        raise SimulationError(f"the vco subcircuit holds {len(found)} vco_core instances, one expected")
    name, nodes, _, _ = ngspice.instance(found[0])
    outside = dict(zip(ngspice.ports(core), nodes))
    supply = ngspice.ports(core).index("vdd")
    vco = ngspice.rename_node(vco, name, supply, "vdd_core")

    copies = []
    for cell in ("replica_cell", "ota"):
        for line in ngspice.instances_of(core, cell):
            copy, copy_nodes, _, params = ngspice.instance(line)
            mapped = ["vdd_copy" if node == "vdd" else outside.get(node, f"copy_{node}")
                      for node in copy_nodes]
            copies.append(" ".join([f"{copy}_copy", *mapped, cell, *params]))
    if len(copies) != 2:
        raise SimulationError(f"expected one replica and one ota in vco_core, found {len(copies)} instances")

    meters = ("\n* supply meters\n"
              f"vcore {outside['vdd']} vdd_core 0\n"
              f"vcopy {outside['vdd']} vdd_copy 0\n"
              "* replica and ota copy\n" + "\n".join(copies) + "\n")
    body, ends = vco.rstrip().rsplit("\n", 1)
    return f"{body}\n{meters}{ends}\n"


def noise_deck(setup):
    shorts = "\n".join(f"cshort{index} xdut.{node} 0 {SHORT:g}"
                       for index, node in enumerate(RING_NODES))
    low, high = WHITE_BAND
    check_low, check_high = CHECK_BAND
    # the schematic leaves come first, so the copy has them once the core is extracted
    leaves = "".join(f".include {path}\n" for path in ngspice.included_files(CORE))
    return (f"pnoise stage noise at the balanced point\n"
            f".include {setup['header']}\n{leaves}.include {setup['netlist']}\n\n{metered_vco()}\n"
            + DRIVE
            + "\n* ring nodes shorted for ac\n" + shorts + "\n"
            + "\n* noise input, not connected to the vco\n"
            + "vnoise nin 0 dc 0 ac 1\nrnoise nin 0 1k\n"
            + "\n* resistor check\n"
            + f"icheck 0 rcheck {CHECK_CURRENT:g}\n"
            + "xrcheck rcheck 0 0 rppd w=0.5u l=31u b=9\n"
            + "\n.option method=gear reltol=1e-4\n"
            + ".control\nop\n"
            + f"let istage = (i(v.xdut.vcore) - i(v.xdut.vcopy)) / {STAGES}\n"
            + f"let rcheck = v(rcheck) / {CHECK_CURRENT:g}\n"
            + "print istage rcheck > op.txt\n"
            + f"noise v(xdut.xcore.a2p,xdut.xcore.a2n) vnoise dec 10 {low:g} {high:g}\n"
            + "setplot noise1\nwrdata stage_noise.txt onoise_spectrum\n"
            + f"noise v(rcheck) vnoise dec 10 {check_low:g} {check_high:g}\n"
            + "setplot noise3\nwrdata check_noise.txt onoise_spectrum\n"
            + ".endc\n.end\n")


def transient_deck(setup):
    return (vco_deck("pnoise swing and frequency at the nominal code",
                     setup["header"], setup["netlist"])
            + DRIVE
            + "\n.option method=gear reltol=1e-4\n"
            + ".ic v(xdut.xcore.a1p)={vdd} v(xdut.xcore.a1n)={vdd-0.5}\n"
            + ".tran 10p 80n\n"
            + ".control\nsave v(out) v(xdut.xcore.a2p)\nrun\n"
            + "wrdata ring.txt v(out) v(xdut.xcore.a2p)\n"
            + ".endc\n.end\n")


def main():
    setup = corner()
    runner = Runner(setup["folder"], limit=2)
    analyses = 0
    try:
        # an operating point and two noise runs
        runner.run("noise", noise_deck(setup), ["op.txt", "stage_noise.txt", "check_noise.txt"])
        analyses += 3
        runner.run("ring", transient_deck(setup), ["ring.txt"])
        analyses += 1
    finally:
        print(f"simulations = {analyses}")
    folder = runner.folder

    # thermal noise of the check resistor
    printed = read_printed(folder / "op.txt")
    kelvin = setup["temp"] + 273.15
    frequency, data = measure.read_wrdata(folder / "check_noise.txt", ["onoise"])
    ratio = np.median(data["onoise"] ** 2) / (4 * BOLTZMANN * kelvin * printed["rcheck"])
    if not 0.8 < ratio < 1.25:
        raise SimulationError(f"rppd noise is {ratio:.3g} times 4kTR in .noise, so noise is not trusted")

    # short-circuit noise current of one node
    frequency, data = measure.read_wrdata(folder / "stage_noise.txt", ["onoise"])
    differential = (data["onoise"] * 2 * math.pi * frequency * SHORT) ** 2
    if differential.max() > 1.5 * differential.min():
        raise SimulationError("stage noise is not white between 100 MHz and 1 GHz")
    node_density = float(np.median(differential)) / 2

    # charge swing from the running ring
    t, data = measure.read_wrdata(folder / "ring.txt", ["out", "ring"])
    level = setup["vdd"] / 2
    oscillation = measure.frequency(t, data["out"], level, PERIODS)
    rises = measure.crossings(t, data["out"], level, "rise")[-PERIODS - 1:]
    inside = (t >= rises[0]) & (t <= rises[-1])
    swing = float(np.ptp(data["ring"][inside]))
    current = printed["istage"]
    capacitance = current / (2 * STAGES * oscillation * swing)

    isf = measure.isf_rms_ring(STAGES)
    phase_noise = measure.phase_noise_isf(node_density, isf, capacitance * swing, OFFSET, STAGES)

    print("estimate = 1")
    print(f"l500k_dbc_hz = {phase_noise:.2f}")
    print(f"inoise_pa_rthz = {math.sqrt(node_density) * 1e12:.3f}")
    print(f"i_stage_ua = {current * 1e6:.2f}")
    print(f"freq_mhz = {oscillation / 1e6:.2f}")
    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"c_node_ff = {capacitance * 1e15:.2f}")
    print(f"isf_rms = {isf:.3f}")
    print(f"rppd_noise_ratio = {ratio:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"pnoise failed: {error}", file=sys.stderr)
        sys.exit(1)
