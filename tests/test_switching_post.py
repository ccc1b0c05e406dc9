import subprocess
import sys

import numpy as np
import pytest

from averingtune import ngspice
from averingtune.ngspice import PROJECT

switching = ngspice.load_bench("switching_post")

SLOT = 70e-9
SETTLE = 40e-9
VDD = 1.2


def write_run(folder, first, frequencies, swings, lead=1):
    # the deck's two files: its printed timing and a wrdata table of out and
    # the ring node, lead slots of a stopped ring and then one slot a code
    (folder / "switching_timing.txt").write_text(
        f"slot = {SLOT:.10e}\nsettle = {SETTLE:.10e}\nlead = {lead:.10e}\n"
        f"first_code = {first:.10e}\nlast_code = {first + len(frequencies) - 1:.10e}\n")
    t = np.arange(0.0, (lead + len(frequencies)) * SLOT + 1e-15, 5e-12)
    index = np.clip((t // SLOT).astype(int) - lead, -1, len(frequencies) - 1)
    out = np.zeros_like(t)
    ring = np.full_like(t, 0.9)
    for code, (frequency, swing) in enumerate(zip(frequencies, swings)):
        inside = index == code
        out[inside] = VDD / 2 * (1 + np.sin(2 * np.pi * frequency * t[inside]))
        ring[inside] = 0.9 + swing / 2 * np.sin(2 * np.pi * frequency * t[inside])
    rows = "".join(f" {a: .8e} {b: .8e} {a: .8e} {c: .8e}\n" for a, b, c in zip(t, out, ring))
    (folder / "switching").write_text(rows)


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    switching.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed.setdefault(name, []).append(float(value))
    return printed


def test_post_prints_the_least_of_its_codes(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 15, [400e6, 410e6, 418e6, 430e6], [0.50, 0.47, 0.52, 0.55])
    printed = run(tmp_path, monkeypatch, capsys)
    assert printed["first_code"] == [15]
    assert printed["last_code"] == [18]
    assert printed["least_swing_mv"] == [pytest.approx(470, abs=2)]
    assert printed["least_step_mhz"] == [pytest.approx(8, abs=0.05)]
    assert printed["code_freq_mhz"] == pytest.approx([400, 410, 418, 430], abs=0.05)
    assert len(printed["code_swing_mv"]) == 4


@pytest.mark.parametrize("frequencies, swings, swing, step", [
    ([400e6, 403e6, 420e6], [0.55, 0.48, 0.52], 480, 3),
    ([420e6, 417e6, 400e6], [0.52, 0.48, 0.55], 480, -17),
])
def test_post_picks_the_worst_both_orders(tmp_path, monkeypatch, capsys, frequencies, swings, swing, step):
    write_run(tmp_path, 0, frequencies, swings)
    printed = run(tmp_path, monkeypatch, capsys)
    assert printed["least_swing_mv"] == [pytest.approx(swing, abs=2)]
    assert printed["least_step_mhz"] == [pytest.approx(step, abs=0.05)]


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "switching").unlink(), "does not exist"),
    (lambda folder: (folder / "switching_timing.txt").unlink(), "switching_timing"),
    (lambda folder: (folder / "switching").write_text(" 0.0 1.0 0.0 2.0 3.0 4.0 5.0\n"), "do not fit"),
    (lambda folder: (folder / "switching").write_text(
        "".join((folder / "switching").read_text().splitlines(True)[:20000])), "before the last slot"),
    (lambda folder: (folder / "switching_timing.txt").write_text(
        (folder / "switching_timing.txt").read_text().replace("first_code = 1.5", "first_code = 1.55")), "not a range"),
    (lambda folder: (folder / "switching_timing.txt").write_text(
        (folder / "switching_timing.txt").read_text().replace("slot = 7", "slot = nan 7", 1)), "finite"),
])
def test_post_fails_on_missing_or_garbled_input(tmp_path, damage, message):
    write_run(tmp_path, 15, [400e6, 410e6], [0.50, 0.47])
    damage(tmp_path)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(PROJECT / "benches" / "switching_post.py")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "switching failed" in done.stderr and message in done.stderr
    assert "least_swing_mv" not in done.stdout


def test_post_fails_a_code_without_oscillation(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 15, [400e6, 410e6, 0.1], [0.50, 0.47, 0.0])
    printed = run(tmp_path, monkeypatch, capsys)
    assert printed["least_swing_mv"] == [0.0]
    assert printed["least_step_mhz"] == [-100.0]
