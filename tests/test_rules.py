import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import klayout.db as db  # noqa: E402
import rules_layouts as cases  # noqa: E402
from layout import rules  # noqa: E402

TOLERANCE = rules.LU_TOLERANCE_UM


def load_bench():
    spec = importlib.util.spec_from_file_location("rules_bench", ROOT / "benches" / "rules.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def measure(tmp_path, sketch, name="case"):
    return rules.measure(sketch.write(tmp_path / f"{name}.gds"), cases.TOP)


def printed(figures):
    values = {}
    for line in figures.lines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def wide_count(tmp_path, sketch, layer):
    return measure(tmp_path, sketch).wide_space[layer]


# latch-up distance

@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_tie_beside(tmp_path, distance):
    figures = measure(tmp_path, cases.tie_beside(distance))
    values = printed(figures)
    assert abs(values["lu_max_um"] - distance) <= TOLERANCE
    assert values["lu_nplus_areas"] == 1
    assert values["lu_ties"] == 1
    assert values["lu_areas_over_limit"] == (1 if distance > rules.LU_B_UM else 0)
    assert abs(values["lu_worst_x_um"]) <= TOLERANCE


def test_tie_diagonal_is_euclidean(tmp_path):
    # a square grown tie would read 13.435
    figures = measure(tmp_path, cases.tie_diagonal(13.435))
    assert abs(figures.latchup.max_um - math.hypot(13.435, 13.435)) <= TOLERANCE


@pytest.mark.parametrize("span", [40.0, 45.0])
def test_worst_point_between_two_ties(tmp_path, span):
    # every vertex is 5 um or less from a tie
    latchup = measure(tmp_path, cases.two_ties(span)).latchup
    assert abs(latchup.max_um - math.hypot(span / 2 - 1.0, 5.0)) <= TOLERANCE
    assert abs(latchup.worst_um[0] - span / 2) < 0.05
    assert latchup.worst_um[1] < 0.05
    assert latchup.areas_over_limit == (1 if span > 42.0 else 0)


def test_worst_point_inside_area(tmp_path):
    latchup = measure(tmp_path, cases.four_ties(30.0)).latchup
    assert abs(latchup.max_um - math.hypot(15.5, 15.5)) <= TOLERANCE
    assert math.dist(latchup.worst_um, (15.0, 15.0)) < 0.05


@pytest.mark.parametrize("far_first", [True, False])
def test_far_area_in_either_order(tmp_path, far_first):
    latchup = measure(tmp_path, cases.two_areas(far_first)).latchup
    assert abs(latchup.max_um - 13.0) <= TOLERANCE
    assert latchup.nplus_areas == 2


@pytest.mark.parametrize("near_first", [True, False])
def test_near_tie_in_either_order(tmp_path, near_first):
    latchup = measure(tmp_path, cases.two_distances(near_first)).latchup
    assert abs(latchup.max_um - 4.0) <= TOLERANCE
    assert latchup.ties == 2


def test_wells_and_blocks(tmp_path):
    # P+ in an NWell 2 um away is no tie, the tie placed in a subcell is
    latchup = measure(tmp_path, cases.wells(19.0)).latchup
    assert abs(latchup.max_um - 19.0) <= TOLERANCE
    assert latchup.nplus_areas == 1
    assert latchup.ties == 1


def test_no_tie_fails(tmp_path, capsys):
    path = cases.no_tie().write(tmp_path / "no_tie.gds")
    figures = rules.measure(path, cases.TOP)
    assert figures.latchup.max_um == math.inf
    assert figures.latchup.nplus_areas == 1
    assert not any(line.startswith("lu_max_um") for line in figures.lines())

    assert bench.main([str(path)]) != 0
    assert "no substrate tie" in capsys.readouterr().err


# wide-metal spacing

@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.22, 0), (0.23, 0)])
def test_metal1_gap(tmp_path, gap, count):
    assert wide_count(tmp_path, cases.wide_gap("metal1", 0.4, gap, 2.0), "metal1") == count


@pytest.mark.parametrize("width, count", [(0.30, 0), (0.31, 1)])
def test_metal1_width(tmp_path, width, count):
    assert wide_count(tmp_path, cases.wide_gap("metal1", width, 0.21, 2.0), "metal1") == count


@pytest.mark.parametrize("run, count", [(0.98, 0), (1.0, 0), (1.02, 1)])
def test_metal1_run(tmp_path, run, count):
    assert wide_count(tmp_path, cases.wide_gap("metal1", 0.4, 0.21, run), "metal1") == count


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.25, 0)])
def test_metal3_gap_either_side(tmp_path, side, gap, count):
    assert wide_count(tmp_path, cases.wide_gap("metal3", 0.5, gap, 2.0, side=side), "metal3") == count


@pytest.mark.parametrize("width, count", [(0.39, 0), (0.40, 1)])
def test_metal3_width(tmp_path, width, count):
    assert wide_count(tmp_path, cases.wide_gap("metal3", width, 0.23, 2.0), "metal3") == count


@pytest.mark.parametrize("width, gap, run, count", [
    (10.5, 0.59, 10.5, 1),
    (10.5, 0.61, 10.5, 0),
    (10.5, 0.59, 9.9, 0),
    (9.9, 0.59, 10.5, 0),
])
def test_metal2_beside_10um_line(tmp_path, width, gap, run, count):
    assert wide_count(tmp_path, cases.wide_gap("metal2", width, gap, run), "metal2") == count


@pytest.mark.parametrize("width, gap, run, count", [
    (6.0, 4.9, 51.0, 1),
    (6.0, 5.1, 51.0, 0),
    (6.0, 4.9, 49.0, 0),
    (5.0, 4.9, 51.0, 0),
])
def test_topmetal2(tmp_path, width, gap, run, count):
    sketch = cases.wide_gap("topmetal2", width, gap, run, narrow=2.0)
    assert wide_count(tmp_path, sketch, "topmetal2") == count


def test_topmetal2_under_inductor(tmp_path):
    assert wide_count(tmp_path, cases.wide_inductor(4.9), "topmetal2") == 0


@pytest.mark.parametrize("layer, width, gap, run, count", [
    ("metal5", 1.0, 0.23, 5.0, 1),
    ("metal5", 1.0, 0.25, 5.0, 0),
    ("metal2", 15.0, 0.21, 15.0, 1),
    ("metal2", 15.0, 0.59, 15.0, 1),
    ("metal2", 15.0, 0.61, 15.0, 0),
])
def test_two_wide_lines_are_one_place(tmp_path, layer, width, gap, run, count):
    assert wide_count(tmp_path, cases.wide_pair(layer, width, gap, run), layer) == count


def test_count_per_layer(tmp_path):
    figures = measure(tmp_path, cases.wide_mixed())
    assert figures.wide_space == {
        "metal1": 1, "metal2": 0, "metal3": 0, "metal4": 2, "metal5": 0, "topmetal2": 1,
    }
    values = printed(figures)
    assert values["wide_space_errors"] == 4
    assert values["wide_space_metal4"] == 2


# inputs

def test_missing_file(tmp_path):
    with pytest.raises(rules.LayoutError, match="no such file"):
        rules.measure(tmp_path / "absent.gds", cases.TOP)
    assert bench.main([str(tmp_path / "absent.gds")]) != 0


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    with pytest.raises(rules.LayoutError, match="not a readable layout"):
        rules.measure(path, cases.TOP)
    assert bench.main([str(path)]) != 0


def test_missing_top_cell(tmp_path):
    path = cases.Sketch(top="other").write(tmp_path / "other.gds")
    with pytest.raises(rules.LayoutError, match="no cell named vco_core"):
        rules.measure(path, cases.TOP)
    assert bench.main([str(path)]) != 0


def test_bench_without_nplus_fails(tmp_path):
    path = cases.wide_mixed().write(tmp_path / "metal_only.gds")
    assert bench.main([str(path)]) != 0


def test_bench_command(tmp_path):
    good = cases.tie_beside(19.0).write(tmp_path / "good.gds")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "rules.py"), str(good)],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0
    assert "lu_max_um = 19.000" in run.stdout.splitlines()
    assert "wide_space_errors = 0" in run.stdout.splitlines()

    run = subprocess.run([sys.executable, str(ROOT / "benches" / "rules.py"), str(tmp_path / "absent.gds")],
                         capture_output=True, text=True, check=False)
    assert run.returncode != 0
    assert "lu_max_um" not in run.stdout


def test_generator_writes_every_case(tmp_path):
    cases.main([str(tmp_path)])
    assert sorted(path.stem for path in tmp_path.glob("*.gds")) == sorted(cases.CASES)


# port labels against the extracted netlist

def labelled(tmp_path, names):
    sketch = cases.tie_beside(10.0)
    index = sketch.layout.layer(*cases.METAL1_PIN)
    for offset, name in enumerate(names):
        sketch.top.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(offset, 0.0))))
    return sketch.write(tmp_path / "labelled.gds")


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_ports_match_labels(tmp_path, capsys):
    gds = labelled(tmp_path, ["vdd", "vss", "outp"])
    spice = netlist(tmp_path, "* extracted\n.subckt vco_core vdd vss\n+ outp\nX0 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert rules.netlist_ports(spice, cases.TOP) == ["vdd", "vss", "outp"]
    assert rules.port_labels(gds, cases.TOP) == {"vdd", "vss", "outp"}
    assert bench.main([str(gds), cases.TOP, str(spice)]) == 0
    assert "ports_matched = 3" in capsys.readouterr().out


@pytest.mark.parametrize("labels, ports", [(["vdd", "vss"], "vdd vss outp"), (["vdd", "vss", "outp"], "vdd vss")])
def test_ports_differ_either_way(tmp_path, capsys, labels, ports):
    gds = labelled(tmp_path, labels)
    spice = netlist(tmp_path, f".subckt vco_core {ports}\n.ends\n")
    assert bench.main([str(gds), cases.TOP, str(spice)]) != 0
    assert "differ from the ports" in capsys.readouterr().err


def test_netlist_missing_or_without_cell(tmp_path):
    gds = labelled(tmp_path, ["vdd"])
    assert bench.main([str(gds), cases.TOP, str(tmp_path / "none.spice")]) != 0
    spice = netlist(tmp_path, ".subckt other vdd\n.ends\n")
    assert bench.main([str(gds), cases.TOP, str(spice)]) != 0
