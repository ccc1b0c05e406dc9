import shutil
import subprocess
import sys

import numpy as np
import pytest

from averingtune import meters, ngspice
from averingtune.ngspice import PROJECT, SimulationError

VDD = 1.2
FREQUENCY = 430e6


# the metered vco

def squeeze(line):
    return " ".join(line.split())


def test_metered_vco_moves_each_block_supply_onto_its_meter():
    vco = ngspice.vco_subcircuit()
    metered = meters.metered_vco()
    lines = [squeeze(line) for line in ngspice.element_lines(metered)]
    assert ngspice.ports(metered) == ngspice.ports(vco)
    blocks = {ngspice.instances_of(vco, cell)[0].split()[0]: cell for cell in meters.BLOCKS}
    for line in ngspice.element_lines(vco):
        name, *nodes = line.split()
        if name in blocks:
            # the block's supply is its first port in every cell here
            assert nodes[0] == "vdd"
            expected = " ".join([name, f"vdd_{blocks[name]}", *nodes[1:]])
        else:
            expected = line
        assert squeeze(expected) in lines
    for cell in meters.BLOCKS:
        assert f"vmeter_{cell} vdd vdd_{cell} 0" in lines
    assert len(lines) == len(ngspice.element_lines(vco)) + len(meters.BLOCKS)
    # nothing but the meters is left on the vco's supply
    assert [line for line in lines if "vdd" in line.split()[1:]] == [
        f"vmeter_{cell} vdd vdd_{cell} 0" for cell in meters.BLOCKS]


def test_written_file_includes_the_cells_from_where_it_lies(tmp_path):
    path = tmp_path / "deep" / "vco_metered.spice"
    meters.write(path)
    included = ngspice.included_files(path)
    assert [file.name for file in included] == [file.name for file in ngspice.included_files(PROJECT / "cells" / "vco.spice")]
    assert all(file.is_file() for file in included)
    assert ngspice.subcircuit(path.read_text(), "vco").count("vmeter_") == len(meters.BLOCKS)


def copy_cells(tmp_path):
    shutil.copytree(PROJECT / "cells", tmp_path / "cells")
    return tmp_path


def test_metered_vco_fails_on_a_doubled_or_portless_block(tmp_path):
    project = copy_cells(tmp_path)
    vco = project / "cells" / "vco.spice"
    text = vco.read_text()
    vco.write_text(text.replace("xbuf ", "xbuf2 vdd vss en ringp ringn out2 out_buffer\nxbuf ", 1))
    with pytest.raises(SimulationError, match="2 out_buffer instances"):
        meters.metered_vco(project)
    vco.write_text(text)
    fine = project / "cells" / "fine_tune.spice"
    fine_text = fine.read_text()
    fine.write_text(fine_text.replace(".subckt fine_tune vdd ", ".subckt fine_tune vpwr ", 1))
    with pytest.raises(SimulationError, match="fine_tune has no port vdd"):
        meters.metered_vco(project)
    fine.write_text(fine_text)
    (project / "cells" / "out_buffer.spice").unlink()
    with pytest.raises(OSError):
        meters.metered_vco(project)


# the post

post = ngspice.load_bench("post")


def write_run(folder, blocks, unmetered=0.0, stop=140e-9):
    # out a 430 MHz sine, each block a constant plus a ripple at the output
    # frequency, which whole periods average out, and the supply source
    # carrying their sum (negative, as ngspice gives a source's current)
    t = np.arange(0.0, stop, 5e-12)
    ripple = np.sin(2 * np.pi * FREQUENCY * t)
    out = VDD / 2 * (1 + ripple)
    currents = [mean + 0.5 * mean * ripple for mean in blocks]
    supply = -(np.sum(currents, axis=0) + unmetered)
    columns = [out, supply, *currents]
    rows = "".join(" ".join(f"{a: .10e} {b: .10e}" for b in row) + "\n"
                   for a, row in zip(t, zip(*columns)))
    (folder / "currents").write_text(rows)


def printed(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(sys, "argv", ["post.py", "currents"])
    post.main()
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def test_currents_prints_each_block_and_the_total(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [200e-6, 12e-6, 25e-6, 90e-6])
    values = printed(tmp_path, monkeypatch, capsys)
    assert values["vco_core_ua"] == pytest.approx(200, abs=0.02)
    assert values["coarse_dac_ua"] == pytest.approx(12, abs=0.02)
    assert values["fine_tune_ua"] == pytest.approx(25, abs=0.02)
    assert values["out_buffer_ua"] == pytest.approx(90, abs=0.02)
    assert values["sum_ua"] == pytest.approx(327, abs=0.05)
    assert values["total_ua"] == pytest.approx(327, abs=0.05)
    assert values["current_freq_mhz"] == pytest.approx(430, abs=0.01)


@pytest.mark.parametrize("blocks", [[300e-6, 10e-6, 20e-6, 40e-6], [40e-6, 20e-6, 10e-6, 300e-6]])
def test_currents_keeps_each_block_apart_both_orders(tmp_path, monkeypatch, capsys, blocks):
    write_run(tmp_path, blocks)
    values = printed(tmp_path, monkeypatch, capsys)
    found = [values[f"{block}_ua"] for block in post.BLOCKS]
    assert found == pytest.approx([block * 1e6 for block in blocks], abs=0.02)


def run_post(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(PROJECT / "benches" / "post.py"), "currents"],
                          env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "currents").unlink(), "does not exist"),
    (lambda folder: (folder / "currents").write_text(
        (folder / "currents").read_text().replace("e-", "x-", 1)), "non-numeric"),
    (lambda folder: write_run(folder, [200e-6, 12e-6, 25e-6, 90e-6], unmetered=5e-6), "the supply gives"),
    (lambda folder: write_run(folder, [200e-6, 12e-6, 25e-6, 90e-6], stop=40e-9), "rising crossings"),
])
def test_currents_fails_on_missing_or_garbled_input(tmp_path, damage, message):
    write_run(tmp_path, [200e-6, 12e-6, 25e-6, 90e-6])
    damage(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "total_ua" not in done.stdout
