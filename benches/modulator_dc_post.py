import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import edges, sinc, waves  # noqa: E402

DECIMATION = 64
SETTLE_S = 5e-6  # int_reset opens at 2.2 us

run = Path(os.environ.get("SIGNOFF_DIR", "."))
data = waves.load(run / "bits.txt")
time = data["time"]
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

# bs is valid while ph2 is high, so it is read 90 ns after each rising ph2 edge
starts = edges.crossings(time, data["v(ph2)"], vdd / 2, "rise")
starts = starts[(starts > SETTLE_S) & (starts + 90e-9 < time[-1])]
levels = edges.sample_at(time, data["v(bs)"], starts + 90e-9)
bits = np.where(levels > vdd / 2, 1.0, -1.0)
print(f"mean = {sinc.sinc2(bits, DECIMATION):.4f}")

after = time > SETTLE_S
for name in ("x1", "x2"):
    swing = data[f"v(xmod.{name}p)"][after] - data[f"v(xmod.{name}n)"][after]
    print(f"{name}_peak_v = {np.max(np.abs(swing)):.3f}")
