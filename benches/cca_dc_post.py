import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import headroom, openloop

FULL_SCALE_V = 0.5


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

    # INCREMENTAL GAIN AT FULL SCALE
    held = read_values(folder / "cca_dc_full_scale_op.txt")
    inputs = read_values(folder / "cca_dc_full_scale_input.txt")
    failures = []
    gains = {}
    for side, sign in (("pos", 1), ("neg", -1)):
        swing = held[f"swing_{side}"]
        print(f"full_scale_swing_{side}_v = {swing:.4f}")
        print(f"full_scale_ap_{side}_v = {held[f'out_{side}']:.4f}")
        if abs(swing - sign * FULL_SCALE_V) > 0.01:
            failures.append(f"full-scale copy not at full scale on the {side} side: {swing:.4f} V")
            continue
        gains[side] = openloop.gain_db(inputs[f"input_{side}"])
        print(f"afs_{side}_db = {gains[side]:.2f}")
    if gains and not failures:
        value, side = openloop.least(gains)
        print(f"afs_db = {value:.2f}")
        print(f"least full-scale gain on the {side} side", file=sys.stderr)

    tables = {}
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
