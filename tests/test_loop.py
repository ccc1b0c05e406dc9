
import pytest

from averingtune import ngspice
from averingtune.ngspice import PROJECT, SimulationError

CORE = PROJECT / "cells" / "vco_core.spice"


loop = ngspice.load_bench("loop")


def generated_core():
    return ngspice.subcircuit(loop.deck("header.spice", "cells.spice"), "vco_core_open")


def lost_lines(original, opened, renamed):
    # element lines of the original that the opened block does not hold as they are;
    # the one line named in renamed may differ in exactly that node
    held = [" ".join(line.split()) for line in ngspice.element_lines(opened)]
    lost = []
    for line in ngspice.element_lines(original):
        fields = line.split()
        if fields[0] in renamed:
            position, new = renamed[fields[0]]
            fields[1 + position] = new
        if " ".join(fields) not in held:
            lost.append(line)
    return lost


def ota_cut():
    core = ngspice.subcircuit(CORE.read_text(), "vco_core")
    name, nodes, _, _ = ngspice.instance(ngspice.instances_of(core, "ota")[0])
    ota = ngspice.subcircuit((PROJECT / "cells" / "ota.spice").read_text(), "ota")
    return core, {name: (ngspice.ports(ota).index("out"), loop.OTA_SIDE)}


def test_opened_core_holds_every_line_of_vco_core():
    core, renamed = ota_cut()
    opened = generated_core()
    assert lost_lines(core, opened, renamed) == []
    assert len(ngspice.element_lines(opened)) == len(ngspice.element_lines(core))


def test_a_dropped_line_is_caught():
    core, renamed = ota_cut()
    opened = generated_core().splitlines(keepends=True)
    for name in (ngspice.element_lines(core)[0].split()[0], ngspice.element_lines(core)[-1].split()[0]):
        kept = [line for line in opened if not line.startswith(f"{name} ")]
        lost = lost_lines(core, "".join(kept), renamed)
        assert [line.split()[0] for line in lost] == [name]


def test_an_unrenamed_ota_line_is_caught():
    core, renamed = ota_cut()
    opened = generated_core().replace(f" {loop.OTA_SIDE} ota", " vbp ota")
    assert [line.split()[0] for line in lost_lines(core, opened, renamed)] == ["xamp"]


def test_cut_ends_are_ports_and_only_the_probe_joins_them():
    text = loop.deck("header.spice", "cells.spice")
    assert ngspice.ports(generated_core())[-2:] == [loop.OTA_SIDE, "vbp"]
    top = []
    depth = 0
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        depth += (word == ".subckt") - (word == ".ends")
        if depth == 0 and word[:1] not in "*.+;" and loop.OTA_SIDE in line.split()[1:]:
            top.append(line)
    names = sorted(line.split()[0] for line in top)
    # the vco_open instance in the drive and the two probe sources
    assert names == ["itest", "vtest", "xdut"]


def test_core_without_one_ota_fails(tmp_path):
    text = CORE.read_text()
    amp = next(line for line in text.splitlines() if line.startswith("xamp "))
    twice = tmp_path / "vco_core.spice"
    twice.write_text(text.replace(amp, amp + "\n" + amp.replace("xamp", "xamp2", 1)))
    with pytest.raises(SimulationError, match="2 ota instances"):
        loop.opened_core(twice)
    none = tmp_path / "none.spice"
    none.write_text(text.replace(amp, ""))
    with pytest.raises(SimulationError, match="0 ota instances"):
        loop.opened_core(none)
