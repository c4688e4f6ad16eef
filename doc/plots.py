"""Draws the datasheet's curves (doc/*.png) from doc/sweeps/ and a wake run; make datasheet runs it."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.table import MeasureError, read  # noqa: E402

CORNERS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

# PSRR at 1 MHz of the design and of the planted slip (VBP from VSS), extracted core:
# Mikora design review, row 15 (sign-off run and its faults check).
SLIP_1MEG = {"typical": (49.2, 37.4), "slow": (51.2, 54.6), "fast": (45.8, 31.8)}


def table(path):
    """Rows of a doc/sweeps CSV as dictionaries, its generator's note skipped."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def column(rows, corner, name):
    values = [row[name] for row in rows if row["corner"] == corner]
    return np.array([float(value) if value else np.nan for value in values])


def figure_of(size=(6.4, 4.0)):
    fig, axes = plt.subplots(figsize=size, dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


# THD AGAINST OUTPUT POWER
def thd_power(sweeps, out):
    rows = table(sweeps / "thd_power.csv")
    fig, axes = figure_of()
    for corner, colour in CORNERS.items():
        power = column(rows, corner, "power_mw")
        axes.semilogx(power, column(rows, corner, "model_thd_db"), color=colour, label=f"model, {corner}")
        axes.semilogx(power, column(rows, corner, "transistor_thd_db"), "o", color=colour,
                      label=f"transistors, {corner}")
    axes.axhline(-60, color="black", linestyle=":", label="THD at 10 mW, limit")
    axes.set_xlabel("output power into 32 ohm (mW)")
    axes.set_ylabel("THD at 1 kHz (dB)")
    axes.set_title("THD against output power, 3.0 V")
    axes.set_ylim(-110, -55)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    save(fig, out / "datasheet_thd_power.png")


# PSRR AGAINST FREQUENCY
def psrr(sweeps, out):
    rows = table(sweeps / "psrr.csv")
    fig, axes = figure_of()
    for corner, colour in CORNERS.items():
        frequency = column(rows, corner, "frequency_hz")
        axes.semilogx(frequency, column(rows, corner, "transistor_psrr_db"), color=colour,
                      label=f"transistors, {corner}")
        axes.semilogx(frequency, column(rows, corner, "model_psrr_db"), "--", color=colour,
                      label=f"model, {corner}")
        design, slip = SLIP_1MEG[corner]
        axes.plot([1e6], [design], "o", color=colour)
        axes.plot([1e6], [slip], "x", color=colour, markersize=8)
    axes.plot([], [], "ko", label="design at 1 MHz, review table")
    axes.plot([], [], "kx", label="slip (VBP from VSS) at 1 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR at the load (dB)")
    axes.set_title("Supply rejection, VDD to the 32 ohm load")
    axes.legend(fontsize=7, ncol=2)
    save(fig, out / "datasheet_psrr.png")


# LOOP GAIN INTO BOTH LOADS
def loop(sweeps, out):
    rows = table(sweeps / "loop.csv")
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    for corner, colour in CORNERS.items():
        frequency = column(rows, corner, "frequency_hz")
        for load, style in (("headphone", "-"), ("cable", "--")):
            label = f"{corner}, {'32 ohm headphone' if load == 'headphone' else '200 pF alone'}"
            gain.semilogx(frequency, column(rows, corner, f"{load}_db"), style, color=colour, label=label)
            phase.semilogx(frequency, np.unwrap(np.radians(column(rows, corner, f"{load}_deg"))) * 180 / np.pi,
                           style, color=colour)
    gain.axhline(0, color="black", linewidth=0.8)
    gain.set_ylabel("loop gain at Rf (dB)")
    gain.set_ylim(-60, 110)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-270, 0)
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=7, ncol=2)
    gain.set_title("Loop gain at Rf, Tian's probe")
    save(fig, out / "datasheet_loop.png")


# WAKE-UP
def wake(run, out):
    found = sorted(run.glob("spec/wake/*/wake.txt"))
    if len(found) != 1:
        raise MeasureError(f"{run}: {len(found)} wake.txt files, not one")
    data = read(found[0], ["v(out)", "supply"])
    time = data["time"] * 1e6
    # The rail's own ramp charges the coupling capacitor in the first 5 us, which would
    # set the current's scale, so the axes start once the rail is up.
    shown = (time >= 6) & (time <= 200)
    fig, (output, supply) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    output.plot(time[shown], data["v(out)"][shown], color="tab:blue")
    output.set_ylabel("OUT (V)")
    supply.plot(time[shown], data["supply"][shown] * 1e3, color="tab:red")
    supply.set_ylabel("supply current (mA)")
    supply.set_xlabel("time (us)")
    # EN rises at 10 us, and the states follow on the rising clock edges at 0.5 us past
    # each microsecond.
    for edge, name, height in ((10, "EN", 0.1), (11.5, "BIAS", 0.9), (43.5, "SETTLE", 0.9), (107.5, "RUN", 0.9)):
        for axes in (output, supply):
            axes.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
        output.text(edge + 1, height, name, fontsize=7, transform=output.get_xaxis_transform())
    for axes in (output, supply):
        axes.grid(True, alpha=0.3)
    output.set_title("Wake-up at typical, from rest")
    save(fig, out / "datasheet_wake.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("sweeps", type=Path, help="doc/sweeps")
    parser.add_argument("runs", type=Path, help="folder of make datasheet's runs (build/datasheet)")
    parser.add_argument("out", type=Path, help="folder of the pictures (doc)")
    args = parser.parse_args(argv)
    try:
        thd_power(args.sweeps, args.out)
        psrr(args.sweeps, args.out)
        loop(args.sweeps, args.out)
        wake(args.runs / "wake", args.out)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
