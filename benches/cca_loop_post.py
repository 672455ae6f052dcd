import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import loop, waves

RECORDS = {
    "dm_margin_deg": "cca_loop_dm.dat",
    "cm_margin_deg": "cca_loop_cm.dat",
    "dm_margin_reset_deg": "cca_loop_dm_reset.dat",
    "cm_margin_reset_deg": "cca_loop_cm_reset.dat",
}


def output_common_mode(folder):
    with open(os.path.join(folder, "cca_loop_op.txt")) as handle:
        found = re.search(r"output_cm\s*=\s*(\S+)", handle.read())
    if not found:
        raise ValueError("no output common mode in cca_loop_op.txt")
    return float(found.group(1))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # The operating point can settle with the outputs high and the input pair
    # cut off. Loop gains taken there describe a dead amplifier.
    common_mode = output_common_mode(folder)
    if common_mode > vdd / 2:
        sys.exit(f"latched operating point: output common mode {common_mode:.3f} V")

    failures = []
    for figure, name in RECORDS.items():
        record = waves.load(os.path.join(folder, name))
        try:
            margin, unity = loop.phase_margin(record["frequency"], record["loop_re"], record["loop_im"])
        except ValueError as error:
            failures.append(f"{figure}: {error}")
            continue
        print(f"{figure} = {margin:.2f}")
        print(f"{figure.replace('margin_', '')[:-4]}_unity_mhz = {unity / 1e6:.3f}")

    # A loop without a margin leaves its row unmeasured, which fails it,
    # while the other loops keep their figures.
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if len(failures) == len(RECORDS) else 0


if __name__ == "__main__":
    sys.exit(main())
