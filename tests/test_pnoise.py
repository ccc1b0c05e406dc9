
import pytest

from averingtune import ngspice
from averingtune.ngspice import PROJECT, SimulationError

CORE = PROJECT / "cells" / "vco_core.spice"


pnoise = ngspice.load_bench("pnoise")


def test_metered_vco_meters_the_core_supply_and_copies_the_replica_loop():
    vco = ngspice.vco_subcircuit()
    metered = pnoise.metered_vco()
    lines = [" ".join(line.split()) for line in ngspice.element_lines(metered)]

    # every vco line is kept, the core instance with its supply on the meter
    core_line = ngspice.instances_of(vco, "vco_core")[0]
    assert core_line.split()[1] == "vdd"
    for line in ngspice.element_lines(vco):
        expected = line.replace(" vdd ", " vdd_core ", 1) if line == core_line else line
        assert " ".join(expected.split()) in lines
    assert "vcore vdd vdd_core 0" in lines
    assert "vcopy vdd vdd_copy 0" in lines

    # the copy's ports follow the core instance, its inner nets are its own
    core = ngspice.subcircuit(CORE.read_text(), "vco_core")
    outside = dict(zip(ngspice.ports(core), core_line.split()[1:]))
    for cell in ("replica_cell", "ota"):
        name, nodes, _, _ = ngspice.instance(ngspice.instances_of(core, cell)[0])
        copy = ngspice.instance(next(line for line in lines if line.startswith(f"{name}_copy ")))
        assert copy[2] == cell
        for node, mapped in zip(nodes, copy[1]):
            if node == "vdd":
                assert mapped == "vdd_copy"
            elif node in outside:
                assert mapped == outside[node]
            else:
                assert mapped == f"copy_{node}"
        # no inner net of the core
        assert not any("." in node for node in copy[1])


def test_metered_vco_refuses_another_stage_count(tmp_path):
    text = CORE.read_text()
    dropped = ngspice.instances_of(text, "delay_cell")[-1]
    core = tmp_path / "vco_core.spice"
    core.write_text(text.replace(dropped + "\n", ""))
    with pytest.raises(SimulationError, match=f"{pnoise.STAGES - 1} delay cells"):
        pnoise.metered_vco(core)
