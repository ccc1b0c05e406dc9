"""Datasheet plots from the trim, startup and loop benches' run folders."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MultipleLocator  # noqa: E402
import numpy as np  # noqa: E402

PROJECT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(PROJECT), str(PROJECT / "benches")]

import post  # noqa: E402
import trim  # noqa: E402
from averingtune import measure  # noqa: E402
from averingtune.ngspice import nominal_code  # noqa: E402

DOC = PROJECT / "doc"
BENCHES = ("trim", "startup", "loop")
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")
LOOP_CODES = (0, nominal_code(), 31)
STARTUP_CODES = (0, 31)
# the startup bench's settling figure, 1 % of the mean of the last 20 periods
TOLERANCE = 0.01
FINAL_PERIODS = 20


# run folders

def bench_folders(runs):
    """Each bench's RUN/spec/BENCH folder, from exactly one of the runs."""
    for run in runs:
        if not run.is_dir():
            raise ValueError(f"run folder {run} does not exist")
    folders = {}
    for bench in BENCHES:
        found = [run / "spec" / bench for run in runs if (run / "spec" / bench).is_dir()]
        if not found:
            raise ValueError(f"no {bench} bench in {' or '.join(map(str, runs))} "
                             f"(expected RUN/spec/{bench}/CORNER)")
        if len(found) > 1:
            raise ValueError(f"the {bench} bench is in more than one run: {', '.join(map(str, found))}")
        folders[bench] = found[0]
    return folders


def corners(folder):
    found = sorted((path for path in folder.iterdir() if path.is_dir()),
                   key=lambda path: (CORNER_ORDER.index(path.name) if path.name in CORNER_ORDER
                                     else len(CORNER_ORDER), path.name))
    if not found:
        raise ValueError(f"no corner folders in {folder}")
    return found


def supply(folder):
    # command benches get the corner in header.spice, deck benches in run.sp
    for name in ("header.spice", "run.sp"):
        if (folder / name).is_file():
            match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", (folder / name).read_text(), re.MULTILINE)
            if match:
                return float(match.group(1))
    raise ValueError(f"no .param vdd in {folder}/header.spice or run.sp")


def shown(path):
    path = path.resolve()
    return str(path.relative_to(PROJECT)) if path.is_relative_to(PROJECT) else str(path)


def figure():
    return plt.subplots(figsize=(6.4, 4.0), dpi=100, layout="constrained")


def finish(axes, xlabel, ylabel, title, legend_size=8):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=legend_size)


# plots

def fine_gain(folder):
    fig, axes = figure()
    drawn = []
    for corner in corners(folder):
        log = corner / "command.log"
        if not log.is_file():
            raise ValueError(f"{log} does not exist")
        match = re.search(r"^code = (\d+)$", log.read_text(), re.MULTILINE)
        if not match:
            raise ValueError(f"{log} gives no trimmed code (did the trim bench finish?)")
        code = int(match.group(1))

        frequencies = []
        for vd in trim.STAIRCASE:
            sign = "m" if vd < 0 else "p" if vd > 0 else ""
            name = f"f_{sign}{round(abs(vd) * 1000):03d}_mhz"
            found = re.search(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)
            if not found:
                raise ValueError(f"{log} gives no {name}")
            frequencies.append(float(found.group(1)) * 1e6)
        axes.plot(trim.STAIRCASE, np.array(frequencies) / 1e6, marker="o", label=f"{corner.name}, code {code}")
        drawn.append(f"{corner.name} (code {code})")

    axes.axhline(trim.TARGET / 1e6, color="grey", linestyle=":", linewidth=1, label=f"{trim.TARGET / 1e6:g} MHz")
    finish(axes, "fine control v_d (V)", "frequency (MHz)", "Fine tuning at the trimmed code")
    return fig, drawn


def enable_settling(folder):
    fig, axes = figure()
    drawn = []
    shown_until = 0.0
    for corner in corners(folder):
        level = supply(corner) / 2
        for code in STARTUP_CODES:
            time, waves = measure.read_wrdata(corner / f"startup_{code}", ["out"])
            rises = measure.crossings(time, waves["out"], level, "rise")
            rises = rises[rises >= post.ENABLE_EDGE]
            periods = np.diff(rises)
            if periods.size <= FINAL_PERIODS:
                raise ValueError(f"{corner}/startup_{code}: {periods.size} periods after the enable edge")
            final = 1 / periods[-FINAL_PERIODS:].mean()
            try:
                settle = measure.settling_time(time, waves["out"], level, post.ENABLE_EDGE,
                                               tolerance=TOLERANCE, final_periods=FINAL_PERIODS)
                note = f"settles in {settle * 1e9:.0f} ns"
                shown_until = max(shown_until, 4 * settle)
            except ValueError:
                note = "not settled"
                shown_until = time[-1]
            axes.plot((rises[1:] - post.ENABLE_EDGE) * 1e9, 100 * (1 / periods - final) / final,
                      label=f"{corner.name}, code {code}, {final / 1e6:.0f} MHz, {note}")
        drawn.append(corner.name)

    for bound in (-100 * TOLERANCE, 100 * TOLERANCE):
        axes.axhline(bound, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(0, min(shown_until, time[-1]) * 1e9)
    axes.set_ylim(-10, 10)
    finish(axes, "time after en rises (ns)", "period frequency off final (%)", "Frequency settling after enable")
    return fig, drawn


def replica_loop(folder):
    fig, gain_axes = figure()
    phase_axes = gain_axes.twinx()
    drawn = []
    for corner in corners(folder):
        for code in LOOP_CODES:
            freq, voltage_run = measure.read_wrdata(corner / f"voltage_run_{code}", ["vx", "ix"], complex_values=True)
            _, current_run = measure.read_wrdata(corner / f"current_run_{code}", ["vx", "ix"], complex_values=True)
            loop_gain = measure.tian_loop_gain(voltage_run["vx"], voltage_run["ix"],
                                               current_run["vx"], current_run["ix"])
            margin, _, _ = measure.phase_margin(freq.real, loop_gain)
            line, = gain_axes.semilogx(freq.real, 20 * np.log10(np.abs(loop_gain)),
                                       label=f"{corner.name}, code {code}, PM {margin:.0f} deg")
            phase_axes.semilogx(freq.real, np.degrees(np.unwrap(np.angle(loop_gain))),
                                color=line.get_color(), linestyle="--")
        drawn.append(corner.name)

    gain_axes.axhline(0, color="grey", linestyle=":", linewidth=1)
    gain_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_ylabel("loop gain (dB), solid")
    phase_axes.set_ylabel("loop phase (deg), dashed")
    phase_axes.yaxis.set_major_locator(MultipleLocator(90))
    gain_axes.set_title("Replica loop gain")
    gain_axes.grid(True, alpha=0.3)
    gain_axes.legend(fontsize=7, loc="lower left")
    return fig, drawn


PLOTS = (("fine_gain.png", "trim", fine_gain),
         ("enable_settling.png", "startup", enable_settling),
         ("replica_loop.png", "loop", replica_loop))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, metavar="RUN",
                        help="run folder holding spec/BENCH/CORNER, one or more")
    runs = parser.parse_args().runs

    try:
        folders = bench_folders(runs)
    except ValueError as error:
        sys.exit(f"datasheet plots: {error}")

    # draw everything before writing, so a bad run leaves the old plots in place
    figures = []
    for name, bench, function in PLOTS:
        try:
            figures.append((name, bench, function(folders[bench])))
        except ValueError as error:
            sys.exit(f"datasheet plots: {name} from {folders[bench]}: {error}")

    record = ["Generated by doc/plots.py from the benches' run folders (make datasheet-plots).", ""]
    for name, bench, (fig, drawn) in figures:
        fig.savefig(DOC / name, metadata={
            "Software": "doc/plots.py",
            "Description": f"generated by doc/plots.py from {shown(folders[bench])}, corners {', '.join(drawn)}",
        })
        plt.close(fig)
        record.append(f"{name} from {shown(folders[bench])}, corners {', '.join(drawn)}")
    (DOC / "plots.txt").write_text("\n".join(record) + "\n")


if __name__ == "__main__":
    main()
