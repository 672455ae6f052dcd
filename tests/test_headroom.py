import pytest

from meas import headroom


def write_table(path, rows):
    path.write_text("device margin\n" + "".join(f"{name} {value}\n" for name, value in rows))
    return path


def test_least_finds_the_worst_device_in_either_order(tmp_path):
    first = headroom.load_margins(write_table(tmp_path / "a.txt", [("xmt", 0.12), ("xmon1", 0.031)]))
    second = headroom.load_margins(write_table(tmp_path / "b.txt", [("xmon1", 0.2), ("xmp2", 0.062)]))
    assert headroom.least({"pos": first, "neg": second}) == (pytest.approx(0.031), "xmon1", "pos")
    assert headroom.least({"neg": second, "pos": first}) == (pytest.approx(0.031), "xmon1", "pos")


def test_least_keeps_the_sign_of_a_device_in_triode(tmp_path):
    table = headroom.load_margins(write_table(tmp_path / "a.txt", [("xmt", 0.05), ("xmpc2", -0.275)]))
    assert headroom.least({"pos": table})[:2] == (pytest.approx(-0.275), "xmpc2")


@pytest.mark.parametrize("text", [
    "device margin\n",                       # no devices
    "device margin\nxmt\n",                  # no value
    "device margin\nxmt abc\n",              # not a number
    "device margin\nxmt nan\n",              # not finite
    "device margin\nxmt 0.1\nxmt 0.2\n",     # repeated
])
def test_load_margins_fails_on_garbled_table(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        headroom.load_margins(path)


def test_load_margins_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError):
        headroom.load_margins(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        headroom.least({})
