import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import startup, waves

# Output current i(vsense) at the end of this bench at ramp_us 0, on the
# extracted bias of a539555 (signoff sim, each corner). A change to the bias
# that moves its current must renew this table from a run of that bias.
EXPECTED_UA = {
    "tt": 9.7141,
    "ss_cold": 6.5281,
    "ss_hot": 10.601,
    "ff_cold": 8.5207,
    "ff_hot": 14.161,
}


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in EXPECTED_UA:
        raise SystemExit(f"no expected bias current for corner {corner!r}")
    expected = EXPECTED_UA[corner] * 1e-6
    ramp_us = float(os.environ["SIGNOFF_RAMP_US"])

    record = waves.load(Path(os.environ["SIGNOFF_DIR"]) / "bias_startup.dat")
    time = waves.column(record, "time")
    current = waves.column(record, "i(vsense)")
    if ramp_us > 0:
        reference = ramp_us * 1e-6
    else:
        reference = startup.enable_time(time, waves.column(record, "v(en)"))

    # A loop that never reaches its corner's current, or ends more than 30%
    # from it, is given the whole record after the reference, which fails
    # the row.
    error = startup.final_error(current, expected)
    start = startup.start_time(time, current, expected, reference)
    settled = start is not None and abs(error) <= startup.GROSS
    if not settled:
        start = time[-1] - reference

    if ramp_us > 0 and settled:
        instant = startup.settle_instant(time, current, expected)
        vdd = float(np.interp(instant, time, waves.column(record, "v(vdd)")))
        print(f"start_vdd_v = {vdd:.4f}")
    print(f"start_us = {start * 1e6:.4f}")
    print(f"settled = {int(settled)}")
    print(f"expected_ua = {expected * 1e6:.4f}")
    print(f"current_error_pct = {round(error * 100, 2) + 0.0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
