import numpy as np
import pytest

from measure.table import MeasureError
from model import fit
from model.bench import BenchError, echoed

FREQUENCY = np.logspace(1, 8, 141)


# GAIN AND POLES
def test_poles_come_back():
    f2, f3 = np.logspace(5, 8, 61)[30], np.logspace(5, 9, 81)[40]
    gain = fit.three_poles(FREQUENCY, 5e7, 0.02, f2, f3)
    a0, f1, found2, found3 = fit.fit_poles(FREQUENCY, gain)
    assert a0 * f1 == pytest.approx(5e7 * 0.02, rel=1e-3)
    assert (found2, found3) == pytest.approx((f2, f3), rel=1e-6)


def test_poles_need_an_integrator_at_the_bottom():
    gain = fit.three_poles(FREQUENCY, 1e3, 1e6, 3e6, 1e7)
    with pytest.raises(MeasureError, match="-90 degrees"):
        fit.fit_poles(FREQUENCY, gain)


# OUTPUT STAGE
@pytest.mark.parametrize("g0", [2.0, 20.0])
def test_output_conductance_from_the_two_loads(g0):
    cable = fit.three_poles(FREQUENCY, 5e7, 0.02, 3e6, 3e6)
    headphone = cable * fit.follower(FREQUENCY, g0)
    assert fit.output_conductance(headphone, cable, FREQUENCY) == pytest.approx(g0, rel=0.01)


def test_output_conductance_needs_a_loss_into_the_headphone():
    cable = fit.three_poles(FREQUENCY, 5e7, 0.02, 3e6, 3e6)
    with pytest.raises(MeasureError, match="not below"):
        fit.output_conductance(cable * 1.001, cable, FREQUENCY)


# SUPPLY PATHS
def test_derivative_series_keeps_size_and_sign():
    s = 2j * np.pi * FREQUENCY
    transfer = -2.7e-5 - 1.6e-10 * s - 8.8e-17 * s ** 2
    assert fit.derivative_series(FREQUENCY, transfer, 3) == pytest.approx([-2.7e-5, -1.6e-10, -8.8e-17], rel=1e-6)


def test_input_referred_ripple():
    loop = np.array([1000.0 + 0j])
    gain = loop / fit.feedback_factor()
    assert fit.input_referred(np.array([2e-3 + 0j]), loop, gain)[0] == pytest.approx(2e-3 * 1001 / 1000 * fit.feedback_factor())


# CLASS-AB LAW
def synthetic_transfer(iq, floors, xp, xn):
    level = np.linspace(-12, 12, 801)
    source, sink = fit.pair_currents(level, iq, floors, xp, xn)
    return source - sink, source


@pytest.mark.parametrize("reverse", [False, True])
def test_class_ab_law_comes_back_in_either_order(reverse):
    current, source = synthetic_transfer(480e-6, (30e-6, 90e-6), 0.4, 1.5)
    if reverse:
        current, source = current[::-1], source[::-1]
    iq, floors, xp, xn = fit.fit_class_ab(current, source)
    assert iq == pytest.approx(480e-6, rel=1e-3)
    assert floors == pytest.approx((30e-6, 90e-6), rel=0.02)
    assert (xp, xn) == pytest.approx((0.4, 1.5), abs=0.11)


def test_class_ab_law_needs_both_ways():
    current, source = synthetic_transfer(480e-6, (30e-6, 90e-6), 0.4, 1.5)
    keep = current > -2e-3
    with pytest.raises(MeasureError, match="both ways"):
        fit.fit_class_ab(current[keep], source[keep])


def test_drive_scale_gives_the_idle_transconductance():
    iq, floors, xp, xn = 480e-6, (30e-6, 90e-6), 0.4, 1.5
    vk = fit.drive_scale(iq, floors, xp, xn, 20.0)
    step = 1e-6
    source, sink = fit.pair_currents(np.array([-step, step]), iq, floors, xp, xn)
    assert np.diff(source - sink)[0] / (2 * step) / vk == pytest.approx(20.0, rel=1e-4)


# RAIL CLIPPING
def test_clipping_comes_back():
    desired = np.linspace(-0.2, 3.3, 701)
    output = fit.clip(desired, 3.3, 0.37, 0.24, 0.01)
    vtop, vbottom, knee = fit.fit_clipping(desired, output, 3.3)
    assert (vtop, vbottom) == pytest.approx((0.37, 0.24), abs=1e-3)
    assert knee == pytest.approx(0.01, rel=0.1)


def test_clipping_needs_both_rails():
    desired = np.linspace(0.5, 3.3, 301)
    with pytest.raises(MeasureError, match="both rails"):
        fit.fit_clipping(desired, fit.clip(desired, 3.3, 0.37, 0.24, 0.01), 3.3)


# READING THE RUNS
def test_bias_current_read_and_missing(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text("ibias_ua = 9.6174\nidle_load_mv = 0\n")
    assert fit.bias_current(log) == pytest.approx(9.6174e-6)
    log.write_text("idle_load_mv = 0\n")
    with pytest.raises(MeasureError, match="ibias_ua"):
        fit.bias_current(log)


def test_fit_fails_on_a_folder_without_runs(tmp_path):
    assert fit.main([str(tmp_path), "--vdd", "3.3", "--log", str(tmp_path / "none.log"),
                     "--card", str(tmp_path / "card.inc")]) == 1


def test_echoed_value_must_be_there_once(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("vn_uvrms = 19.96\n")
    assert echoed(log, "vn_uvrms") == 19.96
    log.write_text("vn_uvrms = 19.96\nvn_uvrms = 20.1\n")
    with pytest.raises(BenchError):
        echoed(log, "vn_uvrms")


# SWEEP TABLES
def test_transistor_thd_from_a_run_log(tmp_path):
    from model.sweep_tables import transistor_thd
    (tmp_path / "sweep-1m-1000-slow.log").write_text(
        "thd slow level=0.001, tone=1000.0, vdd=3.0: ibias_ua=6.1, thd_db=-85.93, thdn_db=-85.01\n")
    assert transistor_thd(tmp_path, "sweep-1m-1000-slow") == -85.93
    (tmp_path / "sweep-1m-1000-fast.log").write_text("thd fast: the deck failed\n")
    assert transistor_thd(tmp_path, "sweep-1m-1000-fast") is None
    assert transistor_thd(tmp_path, "sweep-1m-1000-typical") is None


def test_model_table_needs_exactly_one_file(tmp_path):
    from model.sweep_tables import TableError, model_table
    folder = tmp_path / "sweep-model-thd-typical" / "spec" / "model_thd_sweeps" / "typical_vdd_3.0"
    folder.mkdir(parents=True)
    with pytest.raises(TableError):
        model_table(tmp_path, "sweep-model-thd-typical", "thd_power.csv")
    (folder / "thd_power.csv").write_text("power_mw,model_thd_db\n0.1,-92.00\n")
    assert model_table(tmp_path, "sweep-model-thd-typical", "thd_power.csv") == (["power_mw", "model_thd_db"], [["0.1", "-92.00"]])


def test_input_offset_sign():
    assert fit.input_offset(1.4999) == pytest.approx(5e-5)
    assert fit.input_offset(1.5002) == pytest.approx(-1e-4)
