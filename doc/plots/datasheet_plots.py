# Writes the datasheet's curves, doc/datasheet_settle.png, doc/datasheet_ac.png
# and doc/datasheet_noise.png, from the tt records that `make datasheet-plots`
# leaves under build/plots.
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from meas import chop, edges, settle, waves

SETTLE_LIMIT_US = 20.0
SETTLE_BAND = 0.005
BANDWIDTH_LIMIT_MHZ = 6.0
NOISE_LIMIT_NV = 30.0
CHOP_HZ = 1.28e6
VDD_TT = 1.2
DPI = 100
SIZE = (6.0, 3.4)
METADATA = {"Software": None, "Description": "written by doc/plots/datasheet_plots.py"}


def record(runs, bench, name):
    return waves.load(Path(runs, bench, "spec", bench, "tt", name))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size} bytes)")


# SETTLING AFTER ENABLE
def settle_plot(runs, out):
    data = record(runs, "cca_settle", "cca_settle.dat")
    time = data["time"]
    demodulated = waves.column(data, "v(outp)") - waves.column(data, "v(outn)")
    enabled_at = edges.crossings(time, waves.column(data, "v(enable)"), VDD_TT / 2, "rise")[0]
    ends, means = chop.period_means(time, demodulated, waves.column(data, "v(chop)"), VDD_TT / 2)

    # The settled value and time as cca_settle_post.py takes them from a 32 us record
    final, _ = settle.record_final(ends, means, 32)
    settled_at = settle.settle_time(ends, means, SETTLE_BAND, final=final)

    after = (time - enabled_at) * 1e6
    period_after = (ends - enabled_at) * 1e6
    settled_after = (settled_at - enabled_at) * 1e6
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    whole.plot(after, demodulated * 1e3, color="0.75", linewidth=0.4, label="outp - outn")
    whole.plot(period_after, means * 1e3, ".", color="C0", markersize=2.5, label="chop-period mean")
    whole.set_ylim(-0.2 * final * 1e3, 1.6 * final * 1e3)
    whole.set_ylabel("output (mV)")
    whole.set_title("CCA output at +50 mV input from enable, tt, extracted core", fontsize=10)

    # Error of each chop-period mean against the settled value
    error = (means / final - 1) * 100
    zoom.plot(period_after, error, ".-", color="C0", markersize=3, linewidth=0.6)
    zoom.axhspan(-SETTLE_BAND * 100, SETTLE_BAND * 100, color="C2", alpha=0.3, label="±0.5% band")
    zoom.set_ylim(-2, 2)
    zoom.set_ylabel("period mean error (%)")
    zoom.set_xlabel("time after enable (us)")

    for axis in (whole, zoom):
        axis.axvline(SETTLE_LIMIT_US, color="C3", linestyle="--", linewidth=1, label="20 us limit")
        axis.axvline(settled_after, color="C0", linestyle=":", linewidth=1,
                     label=f"settled, {settled_after:.3f} us")
        axis.set_xlim(0, after[-1])
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=7, loc="lower right")
    save(figure, out / "datasheet_settle.png")


# CLOSED-LOOP RESPONSE
def ac_plot(runs, out):
    data = record(runs, "cca_ac_curve", "cca_ac_curve.dat")
    frequency = waves.column(data, "freq")
    gain_db = waves.column(data, "gain_db")
    band_db = float(np.interp(np.log10(1e6), np.log10(frequency), gain_db))

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency, gain_db, color="C0", linewidth=1.2, label="|outp - outn| / input")
    axis.axhline(band_db - 3, color="0.5", linestyle=":", linewidth=1, label="3 dB below the 1 MHz gain")
    axis.axvline(BANDWIDTH_LIMIT_MHZ * 1e6, color="C3", linestyle="--", linewidth=1,
                 label="6 MHz limit")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("CCA closed-loop response, DC path closed, tt, extracted core", fontsize=10)
    axis.legend(fontsize=7, loc="lower center")
    axis.grid(which="both", linewidth=0.3)
    save(figure, out / "datasheet_ac.png")


# INPUT NOISE DENSITY
def noise_plot(runs, out):
    data = record(runs, "cca_noise_curve", "cca_noise_curve.dat")
    frequency = waves.column(data, "freq")
    density = waves.column(data, "density_nv")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, density, color="C0", linewidth=1.2, label="input-referred density")
    axis.axhline(NOISE_LIMIT_NV, color="C3", linestyle="--", linewidth=1, label="30 nV/rtHz limit")
    axis.axvline(CHOP_HZ, color="0.5", linestyle=":", linewidth=1, label="1.28 MHz (chop frequency)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise (nV/rtHz)")
    axis.set_title("CCA input noise, unchopped, DC path closed, tt, extracted core", fontsize=10)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(which="both", linewidth=0.3)
    save(figure, out / "datasheet_noise.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/plots", help="folder of the signoff sim runs")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    args = parser.parse_args()
    out = Path(args.out)
    settle_plot(args.runs, out)
    ac_plot(args.runs, out)
    noise_plot(args.runs, out)


if __name__ == "__main__":
    main()
