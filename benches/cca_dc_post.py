import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import headroom


def read_values(path):
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", Path(path).read_text()))
    return {name: float(value) for name, value in values.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    point = read_values(folder / "cca_dc_op.txt")
    gain = read_values(folder / "cca_dc_gain.txt")
    print(f"output_cm_v = {point['output_cm']:.4f}")
    print(f"input_cm_v = {point['input_cm']:.4f}")
    print(f"tail_v = {point['tail']:.4f}")
    print(f"amp_supply_ua = {point['amp_supply_ua']:.1f}")
    print(f"a0_db = {gain['a0_db']:.2f}")

    tables = {}
    failures = []
    for side in ("pos", "neg"):
        swing = read_values(folder / f"cca_dc_swing_{side}.txt")["swing"]
        print(f"swing_{side}_v = {swing:.4f}")
        # A swing short of 0.5 V means the operating point is not the
        # full-scale one, and its margins describe a different circuit.
        if abs(abs(swing) - 0.5) > 0.01:
            failures.append(f"full-scale output not reached on the {side} side: {swing:.4f} V")
            continue
        tables[side] = headroom.load_margins(folder / f"cca_dc_margin_{side}.txt")

    if tables:
        value, device, side = headroom.least(tables)
        label = "sat_margin_mv" if not failures else f"sat_margin_{side}_mv"
        print(f"{label} = {1e3 * value:.1f}")
        print(f"least margin in {device} on the {side} side", file=sys.stderr)
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
