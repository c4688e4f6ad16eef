"""The model bench: transistor runs at the corner, the model's fit, and the model in the closed loop.

Run by signoff in the run folder's environment (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_VDD). Every figure printed under a name is the model's, and says so.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.run_decks import flatten, simulate  # noqa: E402
from measure.fourier import amplitude, thd_db  # noqa: E402
from measure.psrr import psrr_db  # noqa: E402
from measure.table import MeasureError, figure, read  # noqa: E402
from model import fit  # noqa: E402

SETTLED = ["--settle-us", "50", "--preset", "v(out)=1.5 v(load)=0"]


class BenchError(Exception):
    pass


# TRANSISTOR RUNS
def transistors(deck, folder):
    """One of the project's decks on the corner's cells, its log kept apart from the bench's output."""
    log = folder / f"{Path(deck).stem}.bench.log"
    with log.open("w") as output:
        done = subprocess.run([sys.executable, str(ROOT / "benches/run_decks.py"), *SETTLED, str(ROOT / deck)],
                              stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode != 0:
        raise BenchError(f"{deck} failed at the corner; see {log}")
    return log


def echoed(log, name):
    """The value a deck echoed as name = value."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", Path(log).read_text())
    if len(found) != 1:
        raise BenchError(f"{log}: {len(found)} lines '{name} = ...', not one")
    return float(found[0])


# MODEL RUNS
def compile_model(folder):
    done = subprocess.run(["openvaf", str(ROOT / "model/mikora.va"), "-o", str(folder / "mikora.osdi")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"openvaf failed:\n{done.stdout}{done.stderr}")


def model_run(deck, folder, name, parameters):
    """A model deck after the corner's header, for the kit's gain resistors and switches, with its parameters last."""
    lines = flatten(ROOT / deck)
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text = [f"* {deck}, model", header, *body, *(f".param {key}={value}" for key, value in parameters.items())]
    if not simulate(text, name, folder, echo=False):
        raise BenchError(f"{name}.sp failed; see {folder / (name + '.log')}")


def model_psrr(folder, vdd):
    model_run("model/psrr_model.sp", folder, "psrr_model", {"vdd": vdd})
    data = read(folder / "psrr_model.txt", ["v(vdd)", "v(load)"], complex_values=True)
    return data["frequency"], data["v(vdd)"], data["v(load)"]


def model_thd(folder, vdd, level, tone=1e3):
    """THD and fundamental at the load over two periods.

    The coupling capacitor is preset to mid-rail, which is far from a low tone's steady
    state, so below 1 kHz the window waits 60 ms, eight times the 220 uF's time constant
    into 32 ohm.
    """
    name = f"thd_model_{level:g}_{tone:g}"
    start = 20e-6 if tone >= 1e3 else 60e-3
    model_run("model/thd_model.sp", folder, name, {"vdd": vdd, "level": level, "tone": tone, "start": start})
    source = folder / "thd_model.txt"
    data = read(source.rename(folder / f"{name}.txt"), ["v(load)"])
    window = (data["time"], data["v(load)"], tone, start, 2)
    return thd_db(*window), amplitude(*window)


def transistor_psrr(folder):
    """The psrr deck's table at the corner; the deck writes none when its bias or idle point is void."""
    transistors("benches/psrr.sp", folder)
    data = read(folder / "psrr.txt", ["v(vdd)", "v(load)"], complex_values=True)
    return data["frequency"], data["v(vdd)"], data["v(load)"]


def fitted(folder, vdd):
    log = transistors("model/blocks.sp", folder)
    parameters = fit.fit(folder, vdd, log)
    (folder / "mikora_card.inc").write_text(fit.model_card(parameters))
    compile_model(folder)
    return parameters


# FIGURES
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/bench.py")
    parser.add_argument("--level", type=float, default=1e-3, help="output power of the THD+N figure, W")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        parameters = fitted(folder, vdd)

        transistor_1k = psrr_db(*transistor_psrr(folder), 1e3)

        noise_log = transistors("benches/noise.sp", folder)
        noise_uvrms = echoed(noise_log, "vn_uvrms")

        frequency, supply, load = model_psrr(folder, vdd)
        model_1k = psrr_db(frequency, supply, load, 1e3)
        distortion, fundamental = model_thd(folder, vdd, args.level)
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # THD+N adds the transistors' .noise estimate to the model's harmonics, in power.
    noise_db = 20 * math.log10(noise_uvrms * 1e-6 / (fundamental / math.sqrt(2)))
    thdn = 10 * math.log10(10 ** (distortion / 10) + 10 ** (noise_db / 10))

    print("model fit: " + ", ".join(f"{name} {value:.4g}" for name, value in parameters.items()))
    print(f"from the transistors at this corner (not figures): PSRR at 1 kHz {transistor_1k:.2f} dB, "
          f"noise {noise_uvrms:.2f} uVrms in 20 Hz to 20 kHz (.noise)")
    print("figures from the Verilog-A model (model/mikora.va), fitted at this corner:")
    print(figure("model_psrr_1k_db", model_1k))
    print(figure("psrr_1k_err_db", abs(model_1k - transistor_1k)))
    print(figure("model_thd_1mw_db", distortion))
    print(figure("thdn_1mw_db", thdn))
    return 0


if __name__ == "__main__":
    sys.exit(main())
