from pathlib import Path

import pytest

from meas import settled

CASES = Path(__file__).parent / "cases"


def test_last_point_keeps_circuit_nodes_at_the_end():
    final = settled.last_point(CASES / "settled_raw.txt")
    assert final == {"v(xdut.vgp)": pytest.approx(0.399), "v(tail)": pytest.approx(0.86)}


def test_nodesets_write_one_line_a_node():
    text = settled.nodesets({"v(b)": 0.5, "v(a)": 0.25})
    assert text.splitlines() == [".nodeset v(a)=2.500000000e-01", ".nodeset v(b)=5.000000000e-01"]


def test_last_point_fails_on_truncated_or_missing_raw(tmp_path):
    text = (CASES / "settled_raw.txt").read_text().splitlines()
    short = tmp_path / "short.raw"
    short.write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(ValueError):
        settled.last_point(short)
    with pytest.raises(ValueError):
        settled.last_point(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Points: 1\n")
    with pytest.raises(ValueError):
        settled.last_point(garbled)


def test_read_print_names_nodes_like_the_raw_file(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("xdut.vgp = 3.993e-01\nvdd#branch = -5e-04\n@n.x[gm] = 1e-3\ntail = 8.679e-01\n")
    point = settled.read_print(path)
    assert point == {"v(xdut.vgp)": pytest.approx(0.3993), "v(tail)": pytest.approx(0.8679)}
    path.write_text("nothing here\n")
    with pytest.raises(ValueError):
        settled.read_print(path)


def test_split_deck_moves_analyses_and_control_apart():
    deck = "Title\n.include a.sp\nR1 a 0 1k\n.ac dec 10 1 1k\n.control\nrun\n.endc\n.end\n"
    title, circuit, analysis = settled.split_deck(deck)
    assert title == "Title"
    assert circuit == [".include a.sp", "R1 a 0 1k"]
    assert analysis == [".ac dec 10 1 1k", ".control", "run", ".endc"]
    with pytest.raises(ValueError):
        settled.split_deck("Title\nR1 a 0 1k\n.end\n")
