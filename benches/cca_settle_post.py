import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import chop, edges, settle, waves

DEMOD_TOLERANCE = 0.005


def main():
    record = waves.load(os.path.join(os.environ["SIGNOFF_DIR"], "cca_settle.dat"))
    time = record["time"]
    demodulated = record["v(outp)"] - record["v(outn)"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    enabled_at = edges.crossings(time, record["v(enable)"], vdd / 2, "rise")[0]
    ends, means = chop.period_means(time, demodulated, record["v(chop)"], vdd / 2)
    record_us = float(os.environ.get("SIGNOFF_RECORD_US", "32"))
    final, early_error = settle.record_final(ends, means, record_us)
    if early_error is not None:
        print(f"early_final_error_pct = {early_error:.4f}")
    settled_at = settle.settle_time(ends, means, DEMOD_TOLERANCE, final=final)
    print(f"settle_us = {(settled_at - enabled_at) * 1e6:.3f}")
    print(f"settled_mv = {final * 1e3:.4f}")

    # The virtual grounds against the outputs just before the reset opens.
    # cca_reset falls about 1.6 ns after ph1 rises, and the load's sampling
    # capacitors pull the outputs from that edge on, so the gap is read 3 ns
    # before the crossing, ahead of the kick.
    released_at = edges.crossings(time, record["v(cca_reset)"], vdd / 2, "fall")[0]
    gap = settle.common_mode_gap(time, record["v(xdut.vgp)"], record["v(xdut.vgn)"],
                                 record["v(xdut.ap)"], record["v(xdut.an)"],
                                 released_at - 3e-9)
    print(f"vg_minus_out_cm_mv = {gap * 1e3:.2f}")


if __name__ == "__main__":
    sys.exit(main())
