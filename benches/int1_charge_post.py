import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import convert, edges, waves  # noqa: E402


def main():
    # record name and the first ph1 fall to read, in us, after int_reset opens
    name, start = sys.argv[1], float(sys.argv[2]) * 1e-6
    record = waves.load(Path(os.environ["SIGNOFF_DIR"]) / name)
    t = waves.column(record, "time")
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    def difference(node):
        return (waves.column(record, f"v(xmod.{node}p)") - waves.column(record, f"v(xmod.{node}n)"))

    plate = difference("xint1.l")
    state = difference("x1")
    charge = difference("xint1.g") - state

    # Each cycle is read 3 ns before ph1 falls, ahead of the sampling edge and
    # the comparator, and the sample 2.3 ns before it, just before ph1e falls.
    # The bit is the one read late in the next ph2, which the DAC applies.
    falls = edges.crossings(t, waves.column(record, "v(ph1)"), level, "fall")
    falls = falls[(falls > start) & (falls < t[-1] - 400e-9)]
    ends = edges.crossings(t, waves.column(record, "v(ph2)"), level, "fall")
    after = ends[np.searchsorted(ends, falls)] - 10e-9
    bits = np.where(edges.sample_at(t, waves.column(record, "v(bs)"), after) > level, 1.0, -1.0)
    chop = np.resize([1.0, -1.0], falls.size)

    read = falls - 3e-9
    ratio, leak = convert.charge_ratio(
        edges.sample_at(t, plate, falls - 2.3e-9)[:-1], bits[:-1],
        edges.sample_at(t, state, read)[:-1], edges.sample_at(t, charge, read), chop[:-1])
    print(f"int1_charge_ratio = {ratio:.5f}")
    print(f"int1_leak = {leak:.4f}")


if __name__ == "__main__":
    main()
