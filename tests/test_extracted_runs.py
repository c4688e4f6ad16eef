import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import extracted_runs  # noqa: E402

EXTRACTED = "* core, extracted by Magic\n.subckt core A B\nX0 A B sg13_hv_nmos\n.ends\n"
SCHEMATIC = "* the core\n.subckt core A B\nxin A B input_stage\n.ends\n"
OTHER = ".subckt bias A B\n.ends\n"


def run(tmp_path, bench, corner, text):
    folder = tmp_path / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_counts_extracted_and_schematic_runs_per_bench(tmp_path):
    run(tmp_path, "psrr", "typical", EXTRACTED)
    run(tmp_path, "psrr", "slow", EXTRACTED)
    run(tmp_path, "loop", "typical", SCHEMATIC)
    run(tmp_path, "cmbuf", "typical", OTHER)
    counts = extracted_runs.survey(tmp_path, "core")
    assert counts == {"loop": {"extracted": 0, "schematic": 1},
                      "psrr": {"extracted": 2, "schematic": 0}}


def test_passes_when_every_core_is_extracted(tmp_path, capsys):
    run(tmp_path, "thd", "fast", EXTRACTED)
    run(tmp_path, "cmbuf", "fast", OTHER)
    assert extracted_runs.main([str(tmp_path)]) == 0
    assert "thd: core extracted in 1 runs, schematic in 0" in capsys.readouterr().out


def test_fails_on_one_schematic_core_in_either_order(tmp_path):
    run(tmp_path, "a", "typical", SCHEMATIC)
    run(tmp_path, "b", "typical", EXTRACTED)
    assert extracted_runs.main([str(tmp_path)]) == 1
    other = tmp_path / "other"
    run(other, "a", "typical", EXTRACTED)
    run(other, "b", "typical", SCHEMATIC)
    assert extracted_runs.main([str(other)]) == 1


def test_the_mark_must_stand_just_above_the_subcircuit(tmp_path):
    run(tmp_path, "a", "typical", "* core, extracted by Magic\n.subckt bias A\n.ends\n" + SCHEMATIC)
    assert extracted_runs.main([str(tmp_path)]) == 1


def test_fails_without_runs_or_folder(tmp_path):
    run(tmp_path, "cmbuf", "typical", OTHER)
    assert extracted_runs.main([str(tmp_path)]) == 1
    assert extracted_runs.main([str(tmp_path / "missing")]) == 1
