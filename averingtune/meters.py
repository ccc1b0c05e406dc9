"""The vco subcircuit with each block's supply on a current meter of its own.

A deck can't split the supply net that the blocks share inside the vco
subcircuit, so this writes a copy of that subcircuit, taken from
cells/vco.spice, in which the supply port of every block instance is moved
to a net of its own, fed from the vco's supply through a 0 V source named
vmeter_<cell>. Every other line is kept as it is, so the copy follows
cells/vco.spice whenever it is written again (make, through the Makefile).

    python3 -m averingtune.meters build/currents/vco_metered.spice
"""

import os
import sys
from pathlib import Path

from averingtune.ngspice import (PROJECT, SimulationError, included_files, instance, instances_of,
                                 ports, rename_node, subcircuit)

BLOCKS = ("vco_core", "coarse_dac", "fine_tune", "out_buffer")
SUPPLY = "vdd"


def metered_vco(project=PROJECT, blocks=BLOCKS, supply=SUPPLY):
    """Text of the vco subcircuit with a meter on the supply of each block.

    Each block must be instantiated once in vco and have a port named
    supply in its own .subckt line in cells/<block>.spice.
    """
    project = Path(project)
    vco = subcircuit((project / "cells" / "vco.spice").read_text(), "vco")
    meters = []
    for cell in blocks:
        found = instances_of(vco, cell)
        if len(found) != 1:
            raise SimulationError(f"the vco subcircuit holds {len(found)} {cell} instances, one expected")
        name, nodes, _, _ = instance(found[0])
        block_ports = ports(subcircuit((project / "cells" / f"{cell}.spice").read_text(), cell))
        if supply not in block_ports:
            raise SimulationError(f"{cell} has no port {supply}")
        position = block_ports.index(supply)
        if position >= len(nodes):
            raise SimulationError(f"{name} has {len(nodes)} nodes, {cell} has its {supply} port at {position + 1}")
        net = nodes[position]
        vco = rename_node(vco, name, position, f"{net}_{cell}")
        meters.append(f"vmeter_{cell} {net} {net}_{cell} 0")
    body, ends = vco.rstrip().rsplit("\n", 1)
    return f"{body}\n\n* supply meters, one a block\n" + "\n".join(meters) + f"\n{ends}\n"


def write(path, project=PROJECT):
    """Write the metered vco to PATH, after the include lines of cells/vco.spice made relative to PATH."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    includes = [f".include {os.path.relpath(file, path.parent.resolve())}"
                for file in included_files(Path(project) / "cells" / "vco.spice")]
    header = (f"* written by python3 -m averingtune.meters from cells/vco.spice; do not edit\n"
              + "\n".join(includes) + "\n\n")
    path.write_text(header + metered_vco(project))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m averingtune.meters OUTPUT")
    try:
        write(sys.argv[1])
    except (SimulationError, OSError) as error:
        sys.exit(f"meters: {error}")
