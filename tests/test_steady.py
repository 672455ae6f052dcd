from pathlib import Path

import numpy as np
import pytest

from meas import leak


# COMMON-MODE OFFSET
def ramp_sides(time, ground, output):
    return [ground + 0.01, ground - 0.01], [output + 0.2, output - 0.2]


def test_offset_of_known_levels_both_signs():
    time = np.linspace(0, 10e-6, 101)
    for ground, output, answer in ((0.25, 0.40, -0.15), (0.49, 0.40, 0.09)):
        grounds, outputs = ramp_sides(time, np.full_like(time, ground), np.full_like(time, output))
        assert leak.common_mode_offset(time, grounds, outputs, 2e-6, 8e-6) == pytest.approx(answer)


def test_offset_reads_only_its_window():
    time = np.linspace(0, 10e-6, 101)
    ground = np.where(time < 5e-6, 0.1, 0.3)
    grounds, outputs = ramp_sides(time, ground, np.full_like(time, 0.4))
    assert leak.common_mode_offset(time, grounds, outputs, 6e-6, 10e-6) == pytest.approx(-0.1)
    assert leak.common_mode_offset(time, grounds, outputs, 0, 4e-6) == pytest.approx(-0.3)


def test_offset_fails_on_empty_window_or_short_side():
    time = np.linspace(0, 10e-6, 101)
    grounds, outputs = ramp_sides(time, np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(ValueError):
        leak.common_mode_offset(time, grounds, outputs, 20e-6, 30e-6)
    with pytest.raises(ValueError):
        leak.common_mode_offset(time, [grounds[0][:50], grounds[1]], outputs, 0, 10e-6)


# CLOSURE CLOCK
CASES = Path(__file__).parent / "cases"
CLOCKS = Path(__file__).parents[1] / "benches" / "lib" / "clocks.sp"


def test_closure_clock_keeps_only_the_dcp_lines():
    text = leak.closure_clock((CASES / "clocks_dcp.sp").read_text(), "dcpgen")
    lines = text.splitlines()
    assert lines[0] == ".subckt dcpgen vdd vss dcp"
    assert lines[-1] == ".ends dcpgen"
    assert [line.split()[0] for line in lines[1:-1]] == ["Vdcpa", "Vdcpb", "Xdcp"]
    assert "160n" in lines[1] and "1331.875n" in lines[2]
    assert "chop" not in text


def test_closure_clock_reads_the_bench_clocks():
    text = leak.closure_clock(CLOCKS.read_text(), "dcpgen")
    assert "{exact(160n)}" in text and "{exact(1331.875n)}" in text


@pytest.mark.parametrize("old, new", [
    ("Vdcpb dcpb_i", "* Vdcpb dcpb_i"),                  # missing source
    ("Vdcpa dcpa_i vss", "Vdcpa dcpa_i vss\nVdcpa"),      # repeated source
    ("Xdcp dcp dcpa_i dcpb_i", "Xdcp dcp dcpb_i dcpa_i"),  # swapped inputs
])
def test_closure_clock_fails_on_changed_clocks(old, new):
    text = (CASES / "clocks_dcp.sp").read_text().replace(old, new)
    with pytest.raises(ValueError):
        leak.closure_clock(text, "dcpgen")
