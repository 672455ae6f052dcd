import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rails, waves


def main():
    record = waves.load(Path(os.environ["SIGNOFF_DIR"], "cca_rails.dat"))
    figures = rails.final_errors(record)
    for start in rails.STARTS:
        print(f"{start}_out_v = {figures[start + '_out']:.4f}")
        print(f"{start}_error_mv = {1e3 * figures[start + '_error']:.2f}")
        print(f"{start}_input_offset_mv = {1e3 * figures[start + '_input_offset']:.2f}")
        print(f"{start}_input_drift_mv = {1e3 * rails.drift(record, start + '_in'):.2f}")
    print(f"start_difference_mv = {1e3 * figures['start_difference']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
