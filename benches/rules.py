"""LU.b tie distance and wide-metal spacing of the drawn core, from build/layout/vco_core.gds, whose
port labels are checked against the extracted netlist that signoff hands the bench."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "vco_core.gds"
TOP = "vco_core"

try:
    import klayout.db  # noqa: F401
except ImportError:
    # python3 without the klayout package hands over to the EDA interpreter, which has it
    python = os.environ.get("PYTHON_EXE")
    if __name__ == "__main__" and python and os.path.abspath(python) != os.path.abspath(sys.executable):
        os.execv(python, [python, str(Path(__file__).resolve()), *sys.argv[1:]])
    raise

sys.path.insert(0, str(ROOT))

from layout import rules  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gds = Path(argv[0]) if argv else GDS
    top = argv[1] if len(argv) > 1 else TOP

    netlist = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_NETLIST")

    try:
        figures = rules.measure(gds, top)
        if netlist:
            ports = rules.netlist_ports(netlist, top)
            labels = rules.port_labels(gds, top)
    except rules.LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures.lines()))

    # the measured GDS must be the drawn cell that was extracted, port for port
    if netlist:
        if set(ports) != labels:
            print(f"rules: port labels {sorted(labels)} of {gds} differ from the ports {ports} "
                  f"of {top} in {netlist}", file=sys.stderr)
            return 1
        print(f"ports_matched = {len(ports)}")
    else:
        print("note: no netlist given, so the port labels were not compared with one")

    latchup = figures.latchup
    if latchup.nplus_areas == 0:
        print(f"rules: no N+ Activ outside NWell in {top}, so LU.b was not measured", file=sys.stderr)
        return 1
    if not math.isfinite(latchup.max_um):
        print(f"rules: {latchup.nplus_areas} N+ areas outside NWell and no substrate tie in {top}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
