import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_extracted.py"
CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def merge(source, tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def elements(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "XCR":
            found[words[0]] = words
    return found


def sizes(words):
    return {name: float(text) for name, _, text in (word.partition("=") for word in words if "=" in word)
            if name in ("w", "ng", "m", "ad", "as", "pd", "ps")}


def test_parallel_fingers_become_one_device(tmp_path):
    result, target = merge(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    found = elements(target)
    assert "X2" not in found
    assert found["X1"][1:6] == ["d1", "gp", "s1", "vdd", "sg13_lv_pmos"]
    merged = sizes(found["X1"])
    assert merged["w"] * merged["m"] == pytest.approx(4e-6)
    assert merged["m"] == 2 and merged["ng"] == 1
    assert merged["ad"] * merged["m"] == pytest.approx(6e-12)
    assert merged["as"] * merged["m"] == pytest.approx(5e-12)
    assert merged["pd"] * merged["m"] == pytest.approx(14e-6)
    assert merged["ps"] * merged["m"] == pytest.approx(14e-6)


def test_other_length_or_nets_stay_apart(tmp_path):
    _, target = merge(CASE, tmp_path)
    found = elements(target)
    assert sizes(found["X3"])["w"] == pytest.approx(2e-6) and sizes(found["X3"])["m"] == 1
    assert sizes(found["X4"])["w"] == pytest.approx(2e-6) and sizes(found["X4"])["m"] == 1
    assert "X5" in found and "Rfloat0" in found


def test_small_coupling_goes_to_ground_unless_both_nets_are_kept(tmp_path):
    _, target = merge(CASE, tmp_path)
    found = elements(target)
    assert "Cw0" not in found
    assert found["Cw1"][1:3] == ["d1", "vss"] and float(found["Cw1"][3]) == pytest.approx(2.3e-15)
    assert found["Cg_s2"][1:3] == ["s2", "vss"] and float(found["Cg_s2"][3]) == pytest.approx(0.3e-15)
    assert float(found["Cw2"][3]) == pytest.approx(0.3e-15)
    assert float(found["Cw3"][3]) == pytest.approx(0.6e-15)


@pytest.mark.parametrize("line", ["X9 d1 gp", "Cw9 d1 1f", "X9 d1 gp s1 vdd sg13_lv_nmos w=1u l=x",
                                  "X9 d1 gp s1 vdd sg13_lv_nmos w=1u l=1u m=2", "garbage"])
def test_garbled_line_fails(tmp_path, line):
    text = CASE.read_text().replace(".ends core", line + "\n.ends core")
    source = tmp_path / "garbled.spice"
    source.write_text(text)
    result, target = merge(source, tmp_path)
    assert result.returncode != 0
    assert not target.exists()


def test_missing_or_truncated_input_fails(tmp_path):
    result, target = merge(tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0 and not target.exists()
    source = tmp_path / "truncated.spice"
    source.write_text("\n".join(CASE.read_text().splitlines()[:5]) + "\n")
    result, target = merge(source, tmp_path)
    assert result.returncode != 0 and not target.exists()
