import pytest

from averingtune import ngspice
from averingtune.ngspice import SimulationError

BLOCK = """.subckt pair vdd vss inp inn out w=1u
* loads
xa mid mid vdd vdd sg13_lv_pmos w=2u l=1u ; diode
xb out mid vdd vdd sg13_lv_pmos w=2u l=1u
xamp vdd vss inp inn mid out ota
xw out vss cparasitic c=1f
.ends pair
"""


def test_ports_and_instances():
    assert ngspice.ports(BLOCK) == ["vdd", "vss", "inp", "inn", "out"]
    assert ngspice.instance("xa mid mid vdd vdd sg13_lv_pmos w=2u l=1u ; diode") == (
        "xa", ["mid", "mid", "vdd", "vdd"], "sg13_lv_pmos", ["w=2u", "l=1u"])
    assert [line.split()[0] for line in ngspice.instances_of(BLOCK, "SG13_LV_PMOS")] == ["xa", "xb"]
    assert [line.split()[0] for line in ngspice.element_lines(BLOCK)] == ["xa", "xb", "xamp", "xw"]
    with pytest.raises(SimulationError, match="not a subcircuit instance"):
        ngspice.instance("r1 a b 1k")
    with pytest.raises(SimulationError, match=".subckt"):
        ngspice.ports("xa a b c")


def test_rename_node_at_one_instance():
    text = ngspice.rename_node(BLOCK, "xa", 0, "cut")
    assert "xa cut mid vdd vdd sg13_lv_pmos w=2u l=1u ; diode\n" in text
    assert "xb out mid vdd vdd" in text
    assert ngspice.rename_node(BLOCK, "XAMP", 5, "vbo").count(" vbo ") == 1
    with pytest.raises(SimulationError, match="position"):
        ngspice.rename_node(BLOCK, "xa", 4, "cut")
    with pytest.raises(SimulationError, match="found 0"):
        ngspice.rename_node(BLOCK, "xc", 0, "cut")
    with pytest.raises(SimulationError, match="found 2"):
        ngspice.rename_node(BLOCK + "xa a b c d sg13_lv_pmos\n", "xa", 0, "cut")


def test_extend_instance_and_add_ports():
    text = ngspice.extend_instance(BLOCK, "xamp", "ota_open", ["vbo", "out"])
    assert "xamp vdd vss inp inn mid out vbo out ota_open\n" in text
    opened = ngspice.add_ports(text, "pair_open", ["vbo"])
    assert opened.splitlines()[0] == ".subckt pair_open vdd vss inp inn out vbo w=1u"
    assert opened.splitlines()[-1] == ".ends pair_open"
    with pytest.raises(SimulationError, match="no .ends"):
        ngspice.add_ports(BLOCK.replace(".ends pair", ""), "pair_open", ["vbo"])


def test_included_files(tmp_path):
    (tmp_path / "top.spice").write_text(".include a.spice\n.INC 'sub/b.spice'\n.lib x.lib tt\nxa 1 2 a\n")
    assert ngspice.included_files(tmp_path / "top.spice") == [
        (tmp_path / "a.spice").resolve(), (tmp_path / "sub" / "b.spice").resolve()]


def test_read_printed(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("* header\nistage = 7.150177e-05\nrcheck = 1.0e5\n")
    assert ngspice.read_printed(path) == {"istage": pytest.approx(7.150177e-05), "rcheck": 1e5}
    for garbled in ("istage = 7.1e-05 A\n", "istage = nan\n"):
        path.write_text(garbled)
        with pytest.raises(SimulationError, match="no finite number"):
            ngspice.read_printed(path)
