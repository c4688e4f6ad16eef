"""Parameters of model/mikora.va from the transistor runs of model/blocks.sp at one corner."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.table import MeasureError, read  # noqa: E402

RF = RIN = 10e3          # nominal gain resistors; only their ratio enters
SOURCE_OHM = 50          # the DAC's output resistance in the benches
BRANCHES = 4             # 10 uA replica and bias branches on the output stage's pin


# LOAD
def headphone(frequency):
    """The board's headphone behind its coupling capacitor, in parallel with Rf and Rin."""
    s = 2j * np.pi * frequency
    coil = 32 + 1 / (1 / (s * 50e-6) + 1 / 0.63)
    speaker = 1 / (s * 220e-6) + 1 / (s * 200e-12 + 1 / coil)
    return 1 / (1 / speaker + 1 / (RF + RIN + SOURCE_OHM))


def feedback_factor():
    return (RIN + SOURCE_OHM) / (RIN + RF + SOURCE_OHM)


# OUTPUT STAGE'S TRANSCONDUCTANCE
def output_conductance(loop_headphone, loop_cable, frequency, at=1e3):
    """g0 of the output pair from the loop gain's loss into the headphone against 200 pF.

    The model's output follows its drive through g0, so the loop gain into a load Z is
    scaled by g0 Z / (1 + g0 Z), and 200 pF alone loses nothing in the audio band.
    """
    index = int(np.argmin(abs(np.log(frequency / at))))
    ratio = abs(loop_headphone[index] / loop_cable[index])
    if not 0 < ratio < 1:
        raise MeasureError(f"the loop gain into the headphone is not below the one into 200 pF at {at:g} Hz ({ratio:.6f})")
    return ratio / ((1 - ratio) * abs(headphone(frequency[index])))


def follower(frequency, g0):
    load = headphone(frequency)
    return g0 * load / (1 + g0 * load)


# GAIN AND POLES
def three_poles(frequency, a0, f1, f2, f3):
    s = 1j * frequency
    return a0 / ((1 + s / f1) * (1 + s / f2) * (1 + s / f3))


def fit_poles(frequency, gain, band=(1e3, 3e6)):
    """a0, f1, f2, f3 of the open-loop gain.

    f1 comes from the phase at the lowest frequency, and f2 and f3 from a search for the
    least complex log error over the band, with the gain-bandwidth scaled to fit.
    """
    lowest = gain[0]
    shortfall = np.angle(lowest) + np.pi / 2
    if not 0 < shortfall < np.pi / 4:
        raise MeasureError(f"the open-loop phase at {frequency[0]:g} Hz is not just above -90 degrees ({np.degrees(np.angle(lowest)):.3f})")
    f1 = frequency[0] * math.tan(shortfall)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than ten points of the open-loop gain in the fitting band")
    f, measured = frequency[inside], gain[inside]
    best = None
    for f2 in np.logspace(5, 8, 61):
        for f3 in np.logspace(5, 9, 81):
            if f3 < f2:
                continue
            shape = three_poles(f, 1.0, f1, f2, f3)
            scale = np.exp(np.mean(np.log(np.abs(measured / shape))))
            error = np.sum(np.abs(np.log(measured / (scale * shape))) ** 2)
            if best is None or error < best[0]:
                best = (error, scale, f2, f3)
    _, a0, f2, f3 = best
    return a0, f1, f2, f3


# SUPPLY PATHS
def input_referred(output, loop, gain):
    """The ripple at the amplifier's input that gives this closed-loop output: v (1 + T) / A."""
    return output * (1 + loop) / gain


def derivative_series(frequency, transfer, terms, band=(100, 1e6)):
    """Real k0, k1, ... with k0 + k1 s + k2 s^2 ... nearest to the transfer in relative error."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2 * terms:
        raise MeasureError("too few points of a supply transfer in its fitting band")
    s = 2j * np.pi * frequency[inside]
    weight = 1 / np.abs(transfer[inside])
    columns = np.stack([s ** power for power in range(terms)], axis=1) * weight[:, None]
    target = transfer[inside] * weight
    # Each column is scaled to unit size first, so the powers of s stay well conditioned.
    norm = np.linalg.norm(columns, axis=0)
    system = np.concatenate([columns.real, columns.imag]) / norm
    coefficients, *_ = np.linalg.lstsq(system, np.concatenate([target.real, target.imag]), rcond=None)
    return coefficients / norm


# CLASS-AB LAW
def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def pair_currents(level, iq, floors, xp, xn):
    source = floors[0] + (iq - floors[0]) * (softplus(xp + level) / softplus(xp)) ** 2
    sink = floors[1] + (iq - floors[1]) * (softplus(xn - level) / softplus(xn)) ** 2
    return source, sink


def fit_class_ab(output_current, source_current, span=30e-3):
    """iq, the two floors, xp and xn of the output pair from its PMOS current against the output current.

    iq is the PMOS current where the output current crosses zero, and each floor the median
    current of a device while the other drives 10 to 30 mA. xp and xn are found by a search
    for the least log error in the current of each device while it is not the one that
    drives the load.
    """
    order = np.argsort(output_current)
    output_current, source_current = output_current[order], source_current[order]
    if output_current[0] > -span / 3 or output_current[-1] < span / 3:
        raise MeasureError("the DC transfer does not reach 10 mA both ways")
    iq = float(np.interp(0.0, output_current, source_current))
    sink_current = source_current - output_current
    used = (np.abs(output_current) <= span) & (source_current > 0) & (sink_current > 0)
    if iq <= 0 or np.count_nonzero(used) < 10:
        raise MeasureError("no quiescent current, or too few points with both output devices conducting")
    current, source, sink = output_current[used], source_current[used], sink_current[used]
    sinking, sourcing = current <= -span / 3, current >= span / 3
    if np.count_nonzero(sinking) < 3 or np.count_nonzero(sourcing) < 3:
        raise MeasureError("too few points beyond 10 mA for the least currents")
    floors = (float(np.median(source[sinking])), float(np.median(sink[sourcing])))
    if not (0 < floors[0] < iq and 0 < floors[1] < iq):
        raise MeasureError(f"least currents {floors[0]:.3g} and {floors[1]:.3g} A do not lie below the quiescent current")
    level = np.linspace(-60, 60, 4001)
    best = None
    for xp in np.arange(-4, 12.01, 0.1):
        for xn in np.arange(-4, 12.01, 0.1):
            model_source, model_sink = pair_currents(level, iq, floors, xp, xn)
            model_current = model_source - model_sink
            if np.any(np.diff(model_current) <= 0):
                continue
            predicted_source = np.interp(current, model_current, model_source)
            predicted_sink = predicted_source - current
            if np.any(predicted_sink <= 0):
                continue
            idle = np.where(current < 0, np.log(predicted_source / source), np.log(predicted_sink / sink))
            error = np.sum(idle ** 2)
            if best is None or error < best[0]:
                best = (error, xp, xn)
    if best is None:
        raise MeasureError("no class-AB law fits the DC transfer")
    return iq, floors, round(float(best[1]), 1), round(float(best[2]), 1)


def drive_scale(iq, floors, xp, xn, g0):
    """vk that gives the pair its measured transconductance at idle."""
    slope = lambda x: 2 / softplus(x) / (1 + math.exp(-x))
    return ((iq - floors[0]) * slope(xp) + (iq - floors[1]) * slope(xn)) / g0


def level_limit(iq, floors, xp, xn, largest):
    """The inversion level at which the driving device carries 1.5 times the largest DC current measured.

    The model's drive saturates there, as the driver's own swing does, which keeps its
    currents finite while Newton searches.
    """
    level = np.linspace(0, 200, 20001)
    source, _ = pair_currents(level, iq, floors, xp, xn)
    _, sink = pair_currents(-level, iq, floors, xp, xn)
    reach = [np.interp(1.5 * largest, current, level, right=np.nan) for current in (source, sink)]
    if not np.all(np.isfinite(reach)):
        raise MeasureError("the class-AB law does not reach 1.5 times the largest DC current")
    return float(max(reach))


# OFFSET
def input_offset(idle_output, reference=1.5):
    """vos of the model from OUT with IN at the reference.

    The model's loop holds V(inp) - V(inn) at vos, and OUT moves by twice what INN does,
    so OUT sits 2 vos below the reference.
    """
    return (reference - idle_output) / 2


# RAIL CLIPPING
def fit_clipping(desired, output, vdd):
    """vtop, vbottom and knee of the soft clip that the static transfer shows."""
    if output.max() < desired.max() - 0.02 and output.min() > desired.min() + 0.02:
        vtop, vbottom = vdd - output.max(), output.min()
    else:
        raise MeasureError("the DC transfer does not clip at both rails")
    best = None
    for knee in np.logspace(-3, -0.5, 101):
        clipped = clip(desired, vdd, vtop, vbottom, knee)
        error = np.sum((clipped - output) ** 2)
        if best is None or error < best[0]:
            best = (error, knee)
    return vtop, vbottom, best[1]


def clip(target, vdd, vtop, vbottom, knee):
    return (target - knee * softplus((target - vdd + vtop) / knee)
            + knee * softplus((vbottom - target) / knee))


# READING THE RUNS
def transfer_table(folder, name, vector):
    data = read(folder / name, [vector], complex_values=True)
    return data["frequency"], data[vector]


def dc_table(folder, name):
    data = read(folder / name, ["v(out)", "i(vout_pin)"])
    return data[next(iter(data))], data["v(out)"], data["i(vout_pin)"]


def bias_current(log):
    for line in Path(log).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[0] == "ibias_ua" and words[1] == "=":
            return float(words[2]) * 1e-6
    raise MeasureError(f"{log}: no ibias_ua line")


def fit(folder, vdd, log):
    frequency, loop_headphone = transfer_table(folder, "model_loop_headphone.txt", "t")
    cable_frequency, loop_cable = transfer_table(folder, "model_loop_cable.txt", "t")
    if len(cable_frequency) != len(frequency) or np.any(cable_frequency != frequency):
        raise MeasureError("the two loop runs do not share their frequencies")

    g0 = output_conductance(loop_headphone, loop_cable, frequency)
    loaded_gain = loop_headphone / feedback_factor()
    a0, f1, f2, f3 = fit_poles(frequency, loaded_gain / follower(frequency, g0))
    gain = three_poles(frequency, a0, f1, f2, f3)

    paths = {}
    for path in ("input", "after", "around"):
        path_frequency, output = transfer_table(folder, f"model_supply_{path}.txt", "v(out)")
        if len(path_frequency) != len(frequency):
            raise MeasureError(f"the {path} supply run does not share the loop run's frequencies")
        paths[path] = input_referred(output, loop_headphone, loaded_gain)
    # The feedback switches and their level shifters act at INN, so their path joins the
    # input stage's. The common-mode buffer's is left out of the model.
    kx = derivative_series(frequency, paths["input"] + paths["around"], 3)
    # The path after X is referred to the drive, behind the whole gain.
    kp = derivative_series(frequency, paths["after"] * gain, 2)

    sink_in, sink_out, sink_pin = dc_table(folder, "model_dc_sink.txt")
    source_in, source_out, source_pin = dc_table(folder, "model_dc_source.txt")
    dac = np.concatenate([source_in, sink_in])
    output = np.concatenate([source_out, sink_out])
    pin = np.concatenate([source_pin, sink_pin])
    load_current = (output - 1.5) / 32 + (output - 1.5) / RF
    iq, floors, xp, xn = fit_class_ab(load_current, pin - BRANCHES * bias_current(log))
    vk = drive_scale(iq, floors, xp, xn, g0)
    levelmax = level_limit(iq, floors, xp, xn, float(np.max(np.abs(load_current))))

    linear = np.abs(load_current) < 10e-3
    slope, offset = np.polyfit(dac[linear], output[linear], 1)
    vos = input_offset(offset + slope * 1.5)
    vtop, vbottom, knee = fit_clipping(offset + slope * dac, output, vdd)

    return {"a0": a0, "f1": f1, "f2": f2, "f3": f3, "vos": vos, "vdd0": vdd,
            "kx0": kx[0], "kx1": kx[1], "kx2": kx[2], "kp0": kp[0], "kp1": kp[1],
            "iq": iq, "ifp": floors[0], "ifn": floors[1], "xp": xp, "xn": xn, "vk": vk, "levelmax": levelmax,
            "vtop": vtop, "vbottom": vbottom, "knee": knee}


def model_card(parameters):
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return f".model mikora mikora_amp {values}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/fit.py")
    parser.add_argument("folder", type=Path, help="run folder of model/blocks.sp")
    parser.add_argument("--vdd", type=float, required=True, help="the corner's supply, V")
    parser.add_argument("--log", type=Path, required=True, help="log of model/blocks.sp, for its bias current")
    parser.add_argument("--card", type=Path, required=True, help="model card to write")
    args = parser.parse_args(argv)
    try:
        parameters = fit(args.folder, args.vdd, args.log)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.card.write_text(model_card(parameters))
    print("model fit: " + ", ".join(f"{name} {value:.4g}" for name, value in parameters.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
