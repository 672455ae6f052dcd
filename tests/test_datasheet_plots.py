import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots" / "datasheet_plots.py"


def load_script():
    spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_record(runs, bench, name, header, rows):
    folder = Path(runs, bench, "spec", bench, "tt")
    folder.mkdir(parents=True)
    lines = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def test_noise_curve_is_drawn_from_its_record(tmp_path):
    plots = load_script()
    rows = [(10 ** (3 + k / 4), 10 ** (3 + k / 4), 20.0) for k in range(21)]
    write_record(tmp_path / "runs", "cca_noise_curve", "cca_noise_curve.dat",
                 ["frequency", "freq", "density_nv"], rows)
    plots.noise_plot(tmp_path / "runs", tmp_path)
    assert (tmp_path / "datasheet_noise.png").stat().st_size > 1000


def test_missing_or_garbled_record_fails(tmp_path):
    plots = load_script()
    with pytest.raises(ValueError):
        plots.ac_plot(tmp_path / "runs", tmp_path)
    write_record(tmp_path / "runs", "cca_ac_curve", "cca_ac_curve.dat",
                 ["frequency", "freq", "gain"], [(1e4, 1e4, 20.0), (1e5, 1e5, 20.0)])
    with pytest.raises(ValueError):
        plots.ac_plot(tmp_path / "runs", tmp_path)
    assert not (tmp_path / "datasheet_ac.png").exists()
