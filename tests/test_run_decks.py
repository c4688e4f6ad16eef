import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run_decks  # noqa: E402


def table(tmp_path, text):
    path = tmp_path / "settle.txt"
    path.write_text(text)
    return path


def test_nodesets_take_the_last_row_of_node_voltages(tmp_path):
    path = table(tmp_path, """time out xdut.x vsupply#branch i(vmid) @n.xm1[ids]
0 0 0 0 0 0
5e-05 1.5 1.05 -0.0008 0.002 1e-05
""")
    assert run_decks.nodesets_from(path) == [".nodeset v(out)=1.5", ".nodeset v(xdut.x)=1.05"]


def test_nodesets_keep_each_value_with_its_own_node(tmp_path):
    path = table(tmp_path, "time a b\n0 0 0\n1e-06 0.25 2.75\n")
    assert run_decks.nodesets_from(path) == [".nodeset v(a)=0.25", ".nodeset v(b)=2.75"]
    path = table(tmp_path, "time b a\n0 0 0\n1e-06 0.25 2.75\n")
    assert run_decks.nodesets_from(path) == [".nodeset v(b)=0.25", ".nodeset v(a)=2.75"]


def test_nodesets_refuse_a_missing_or_garbled_table(tmp_path):
    assert run_decks.nodesets_from(tmp_path / "absent.txt") is None
    assert run_decks.nodesets_from(table(tmp_path, "time out\n")) is None
    assert run_decks.nodesets_from(table(tmp_path, "time out\n0 0\n1e-6 nonsense\n")) is None
    assert run_decks.nodesets_from(table(tmp_path, "time out x\n0 0 0\n1e-6 1.5\n")) is None


def test_split_keeps_control_blocks_and_drops_nodesets():
    lines = ["r1 a 0 1k", ".nodeset v(a)=1", ".control", "op", ".endc", "c1 a 0 1p"]
    circuit, control = run_decks.split(lines)
    assert circuit == ["r1 a 0 1k", "c1 a 0 1p"]
    assert control == [".control", "op", ".endc"]
