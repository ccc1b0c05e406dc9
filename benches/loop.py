"""Replica loop gain by Tian's method at every code, from one ngspice run.

The loop is opened at the output of the ota instance in a copy of the
schematic vco_core. The rest of the core, the vco around it and the drive are
the project's files as they are. The loop_pm row is judged on the schematic,
so this bench keeps the schematic core once the core is drawn.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from averingtune import measure  # noqa: E402
from averingtune import ngspice  # noqa: E402
from averingtune.ngspice import PROJECT, SimulationError  # noqa: E402

CODES = range(32)
CORE = PROJECT / "cells" / "vco_core.spice"
HARNESS = PROJECT / "benches" / "vco_harness.inc"

# the ota side of the cut; the load side keeps the core's own net name
OTA_SIDE = "vbo"

CONTROL = """
ven ens 0 {{vdd}}
ren ens en 1k

* tian probe, {ota} to {load}
vtest {load} {ota} dc 0 ac 0
itest 0 {ota} dc 0 ac 0

.control
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let vbp_dc = v({load})
  echo "vbp_v = $&vbp_dc"
  alter @vtest[acmag] = 1
  alter @itest[acmag] = 0
  ac dec 20 1k 10g
  wrdata voltage_run_$&code v({ota}) i(vtest)
  alter @vtest[acmag] = 0
  alter @itest[acmag] = 1
  ac dec 20 1k 10g
  wrdata current_run_$&code v({ota}) i(vtest)
  alter @itest[acmag] = 0
  let code = code + 1
end
.endc
.end
"""


def opened_core(core_path=CORE):
    """vco_core_open and the net that was cut.

    The ota instance's output node is renamed, and both ends of the cut are
    added as ports, so the probe is the only element between them.
    """
    core = ngspice.subcircuit(Path(core_path).read_text(), "vco_core")
    amplifiers = ngspice.instances_of(core, "ota")
    if len(amplifiers) != 1:
        raise SimulationError(f"vco_core holds {len(amplifiers)} ota instances, one expected")
    ota = next((path for path in ngspice.included_files(core_path) if path.name == "ota.spice"), None)
    if ota is None:
        raise SimulationError(f"{core_path} does not include ota.spice")
    output = ngspice.ports(ngspice.subcircuit(ota.read_text(), "ota")).index("out")

    name, nodes, _, _ = ngspice.instance(amplifiers[0])
    net = nodes[output]
    core = ngspice.rename_node(core, name, output, OTA_SIDE)
    return ngspice.add_ports(core, "vco_core_open", [OTA_SIDE, net]), net


def deck(header, netlist, core_path=CORE):
    core, net = opened_core(core_path)
    ends = [OTA_SIDE, net]

    vco = ngspice.vco_subcircuit()
    taken = {node for line in ngspice.element_lines(vco) for node in line.split()[1:]}
    if taken & set(ends):
        raise SimulationError(f"the vco subcircuit already has a net named {' or '.join(sorted(taken & set(ends)))}")
    for line in ngspice.instances_of(vco, "vco_core"):
        vco = ngspice.extend_instance(vco, ngspice.instance(line)[0], "vco_core_open", ends)
    vco = ngspice.add_ports(vco, "vco_open", ends)

    harness = HARNESS.read_text()
    for line in ngspice.instances_of(harness, "vco"):
        harness = ngspice.extend_instance(harness, ngspice.instance(line)[0], "vco_open", ends)

    leaves = "".join(f".include {path}\n" for path in ngspice.included_files(core_path))
    return (f"loop: replica loop gain at {net}\n"
            f".include {header}\n{leaves}.include {netlist}\n\n"
            "* vco_core from its schematic, opened at the ota output\n"
            f"{core}\n{vco}\n"
            ".param code=0 vd=0 vcm=0.7 dvdd=0\n"
            f"{harness}"
            + CONTROL.format(ota=OTA_SIDE, load=net))


def main():
    setup = ngspice.corner()
    folder = setup["folder"]
    outputs = [f"{run}_run_{code}" for code in CODES for run in ("voltage", "current")]
    log = ngspice.Runner(folder, limit=1).run("loop", deck(setup["header"], setup["netlist"]), outputs=outputs)

    vbp = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("vbp_v =")]
    if len(vbp) != len(CODES):
        raise SimulationError(f"expected {len(CODES)} operating points, found {len(vbp)}")

    for code in CODES:
        freq, voltage_run = measure.read_wrdata(folder / f"voltage_run_{code}", ["vx", "ix"], complex_values=True)
        _, current_run = measure.read_wrdata(folder / f"current_run_{code}", ["vx", "ix"], complex_values=True)
        loop_gain = measure.tian_loop_gain(voltage_run["vx"], voltage_run["ix"], current_run["vx"], current_run["ix"])
        try:
            margin, unity, dc_gain = measure.phase_margin(freq.real, loop_gain)
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from None
        print(f"pm_deg = {margin:.2f}")
        print(f"loop_gain_db = {20 * math.log10(dc_gain):.1f}")
        print(f"unity_mhz = {unity / 1e6:.3f}")
        print(f"vbp_v = {vbp[code]:.4f}")
    # one operating point and two ac runs a code
    print(f"simulations = {3 * len(CODES)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
