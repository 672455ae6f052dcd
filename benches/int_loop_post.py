import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import loop, waves  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
data = waves.load(run / "loop.txt")
for mode in ("dm", "cm"):
    margin, unity = loop.phase_margin(data["frequency"], data[f"t_{mode}_re"], data[f"t_{mode}_im"])
    print(f"{mode}_margin_deg = {margin:.2f}")
    print(f"{mode}_unity_mhz = {unity / 1e6:.2f}")
