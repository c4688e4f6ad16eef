"""Long sweeps of the model at one corner, with the transistor curves that come cheap.

THD against output power at 1 kHz and against frequency at 10 mW, or PSRR from 20 Hz to
1 MHz beside the psrr deck's and the loop gain into both loads from model/blocks.sp. The
transistor THD points are separate runs of the thd bench (make sweeps).
"""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.table import MeasureError, read  # noqa: E402
from model.bench import BenchError, fitted, model_psrr, model_thd, transistor_psrr  # noqa: E402

POWERS_MW = [0.1, 0.2, 0.5, 1, 2, 5, 10, 15, 20]
TONES_HZ = [20, 50, 100, 200, 500, 1000, 2000, 5000, 10000]


def write(path, header, rows):
    with path.open("w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(header)
        writer.writerows(rows)


def thd_sweeps(folder, vdd):
    by_power = [(power, model_thd(folder, vdd, power * 1e-3)[0]) for power in POWERS_MW]
    write(folder / "thd_power.csv", ["power_mw", "model_thd_db"], [(p, f"{t:.2f}") for p, t in by_power])
    by_tone = [(tone, model_thd(folder, vdd, 10e-3, tone)[0]) for tone in TONES_HZ]
    write(folder / "thd_frequency.csv", ["frequency_hz", "model_thd_db"], [(f, f"{t:.2f}") for f, t in by_tone])


def psrr_sweep(folder, vdd):
    frequency, supply, load = model_psrr(folder, vdd)
    model = 20 * np.log10(np.abs(supply / load))
    measured_frequency, measured_supply, measured_load = transistor_psrr(folder)
    measured = 20 * np.log10(np.abs(measured_supply / measured_load))
    inside = (measured_frequency >= frequency[0]) & (measured_frequency <= frequency[-1] * (1 + 1e-9))
    # Both on the model's grid, interpolated on a log scale.
    on_grid = np.interp(np.log10(frequency), np.log10(measured_frequency[inside]), measured[inside])
    write(folder / "psrr.csv", ["frequency_hz", "model_psrr_db", "transistor_psrr_db"],
          [(f"{f:.6g}", f"{m:.2f}", f"{t:.2f}") for f, m, t in zip(frequency, model, on_grid)])

    # The loop gain into both loads, from the transistor runs the fit used.
    headphone = read(folder / "model_loop_headphone.txt", ["t"], complex_values=True)
    cable = read(folder / "model_loop_cable.txt", ["t"], complex_values=True)
    rows = [(f"{f:.6g}", f"{20 * np.log10(abs(h)):.3f}", f"{np.degrees(np.angle(h)):.2f}",
             f"{20 * np.log10(abs(c)):.3f}", f"{np.degrees(np.angle(c)):.2f}")
            for f, h, c in zip(headphone["frequency"], headphone["t"], cable["t"])]
    write(folder / "loop.csv", ["frequency_hz", "headphone_db", "headphone_deg", "cable_db", "cable_deg"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/sweeps.py")
    parser.add_argument("sweep", choices=["thd", "psrr"])
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        fitted(folder, vdd)
        (thd_sweeps if args.sweep == "thd" else psrr_sweep)(folder, vdd)
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sweep {args.sweep} from the model at {os.environ.get('SIGNOFF_CORNER')}, {vdd:g} V: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
