import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rails, waves

RETURN_TIME = 2e-6


def main():
    record = waves.load(Path(os.environ["SIGNOFF_DIR"], "cca_rails.dat"))
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    windows = rails.pull_windows(record, level)
    figures = rails.return_errors(record, windows, RETURN_TIME)
    for pull in rails.PULLS:
        print(f"{pull}_reached_v = {figures[pull + '_reached']:.4f}")
        print(f"{pull}_settled_cm_mv = {1e3 * figures[pull + '_cm_settled']:.2f}")
        print(f"{pull}_settled_drift_mv = {1e3 * figures[pull + '_cm_drift']:.3f}")
        print(f"{pull}_cm_error_mv = {1e3 * figures[pull + '_cm_error']:.3f}")
        print(f"{pull}_dm_error_mv = {1e3 * figures[pull + '_dm_error']:.3f}")
    print(f"return_error_mv = {1e3 * figures['worst_error']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
