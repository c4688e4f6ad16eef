import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "benches" / "record_tables.py"
spec = importlib.util.spec_from_file_location("record_tables", SOURCE)
record_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record_tables)


def write_log(folder, name, body, status=0, command="signoff sim signoff/mikora.toml psrr --corner slow --samples 0"):
    path = folder / f"{name}.log"
    path.write_text(f"folder: .\ncommand: {command}\n{body}\nexit status: {status}\n")
    return path


MET = """psrr slow vdd=3.6: ibias_ua=7.6, psrr_217_db=79.992, pdrv_track_pct=2.0603
row psrr_217, met on the schematic: 79.9921 dB (at least 70) at slow vdd=3.6
row pdrv_follows_vdd, missed on the schematic: 12.5 % (at most 10) at slow vdd=3.6
Not a sign-off. Schematic of bias; runs in build/x/spec"""


def test_rows_keep_their_value_limit_and_status(tmp_path):
    log = record_tables.read_log(write_log(tmp_path, "psrr.ss_cold_3v6", MET))
    assert [row["name"] for row in log["rows"]] == ["psrr_217", "pdrv_follows_vdd"]
    assert log["rows"][0]["value"] == pytest.approx(79.9921)
    assert log["rows"][0]["limit"] == "at least 70"
    assert log["rows"][1]["status"] == "missed on the schematic"
    assert log["runs"][0]["at"] == {"vdd": "3.6"}
    assert log["runs"][0]["figures"]["pdrv_track_pct"] == pytest.approx(2.0603)


def test_a_run_without_its_figure_is_never_a_pass(tmp_path):
    run_log = tmp_path / "run.log"
    run_log.write_text("ibias_ua = 2.1\nbias current outside 5 to 15 uA, or the speaker not idle: no figures\n")
    body = (f"psrr slow vdd=3.6: ibias_ua=2.1, idle_load_mv=40\n"
            f"row psrr_217, not measured: 1 of 1 runs gave no value: at slow vdd=3.6, no line 'psrr_217_db = number' "
            f"was printed; see {run_log}")
    log = record_tables.read_log(write_log(tmp_path, "psrr.ss_cold_3v6", body, status=1))
    lines = record_tables.crossings_table([log])
    assert "psrr_217: no figure" in lines[2]
    assert "met" not in lines[2]
    assert any("bias current outside 5 to 15 uA" in line for line in lines)


def test_figures_table_keeps_each_run_and_names_a_void_one(tmp_path):
    first = write_log(tmp_path, "rail.typical", "rail typical t_ramp=5e-06 v_couple=1.5: ipeak_ma=26.5, load_low=-0.85..-0.84")
    second = write_log(tmp_path, "rail.fast", "rail fast t_ramp=0.001 v_couple=0.0: the measure x found nothing, "
                                              "and other figures rest on it; see run.log", status=1)
    logs = [record_tables.read_log(first), record_tables.read_log(second)]
    lines = record_tables.figures_table(logs, [("Peak (mA)", "ipeak_ma"), ("Low (V)", "load_low")], ["rail"])
    assert "ramp 5 us, capacitor 1.5 V" in lines[0]
    assert lines[2] == "| Peak (mA) | 26.5 |"
    assert lines[3] == "| Low (V) | -0.84 |"
    assert any("t_ramp=0.001" not in line and "found nothing" in line for line in lines)


def test_missing_and_garbled_logs_fail(tmp_path):
    with pytest.raises(record_tables.RecordError):
        record_tables.read_log(tmp_path / "absent.log")
    garbled = tmp_path / "garbled.log"
    garbled.write_text("psrr slow: psrr_217_db=80\n")
    with pytest.raises(record_tables.RecordError):
        record_tables.read_log(garbled)
    with pytest.raises(record_tables.RecordError):
        record_tables.figures_table([], [("Peak (mA)", "ipeak_ma")], ["rail"])


def test_a_document_without_its_markers_fails():
    with pytest.raises(record_tables.RecordError):
        record_tables.replace_block("# Notes\n", "crossings", ["| a |"])
    text = "a\n<!-- begin crossings: written by benches/record_tables.py -->\nold\n<!-- end crossings -->\nb\n"
    assert "new" in record_tables.replace_block(text, "crossings", ["new"])
    assert "old" not in record_tables.replace_block(text, "crossings", ["new"])


def test_figures_beyond_the_summary_come_from_the_run_logs(tmp_path):
    body = "supply_vdd_first slow t_stop=0.004: shift_on_ns=1228.5, load_low=-2.9e-08 and 2 more"
    with pytest.raises(record_tables.RecordError):
        record_tables.read_log(write_log(tmp_path, "supply_vdd_first.slow_4ms", body))
    folder = tmp_path / "supply_vdd_first.slow_4ms" / "spec" / "supply_vdd_first" / "slow_t_stop_0.004"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = -40.0\nload_high           =  6.5e-04 at=  2.6e-06\n"
                                    "ipeak_ma = 0.0203\n")
    log = record_tables.read_log(write_log(tmp_path, "supply_vdd_first.slow_4ms", body))
    assert log["runs"][0]["figures"]["ipeak_ma"] == pytest.approx(0.0203)
    assert log["runs"][0]["figures"]["load_high"] == pytest.approx(6.5e-4)
    assert log["runs"][0]["figures"]["load_low"] == pytest.approx(-2.9e-8)


@pytest.mark.parametrize("first, second", [(73.0, 61.5), (61.5, 73.0)])
def test_an_unread_bench_gives_its_worst_figure_against_the_row(tmp_path, first, second):
    body = (f"dcpeak fast vdd=3.0: pm_idle_load_deg=70, pm_source_load_deg={first}, pm_sink_load_deg={second}, "
            f"pm_idle_cap_deg=75, pm_source_cap_deg=74, pm_sink_cap_deg=76, "
            f"xmtail_idle_margin_v=0.2, xmtail_source_margin_v={first / 500}, xmtail_sink_margin_v={second / 500}")
    log = record_tables.read_log(write_log(tmp_path, "dcpeak.ff_hot_3v0", body, status=0))
    lines = record_tables.crossings_table([log])
    assert "worst of idle, source and sink: 61.5 deg (pm_load, at least 50)" in lines[2]
    assert ": 74 deg (pm_cap, at least 50)" in lines[2]
    assert "worst of idle, source and sink: 0.123 V (the input stage's aim of 0.1 V)" in lines[2]
    assert lines[-1] == "Every run gave its figures."


def test_an_unread_bench_without_a_case_gave_no_figure(tmp_path):
    run_log = tmp_path / "command.log"
    run_log.write_text("Error: no settled, live operating point in the sink case\n")
    body = f"dcpeak slow: pm_idle_load_deg=70, pm_source_load_deg=72\nrow none, not measured: see {run_log}"
    log = record_tables.read_log(write_log(tmp_path, "dcpeak.ss_low_rc", body, status=1))
    lines = record_tables.crossings_table([log])
    assert "worst of idle, source and sink: no figure" in lines[2]
    assert any("no settled, live operating point" in line for line in lines)
