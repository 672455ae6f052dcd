import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import convert, sinc, waves  # noqa: E402

GAIN = 10.0
REFERENCE_V = 0.8
DECIMATION = 64


def main():
    vin_mv = float(os.environ["SIGNOFF_VIN_MV"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    record = waves.load(Path(os.environ["SIGNOFF_DIR"]) / "conversion.txt")
    t = waves.column(record, "time")

    # DECODE
    bits, start, stop = convert.strobe_bits(
        t, waves.column(record, "v(bs)"), waves.column(record, "v(ph2)"),
        waves.column(record, "v(valid)"), level, 2 * DECIMATION)
    decoded_mv = sinc.sinc2(bits, DECIMATION) * REFERENCE_V / GAIN * 1e3

    # SUPPLY AND LEVELS OVER THE CONVERSION
    idd_ua = -convert.window_mean(t, waves.column(record, "vdd#branch"), start, stop) * 1e6
    window = (t >= start) & (t <= stop)
    figures = convert.side_extremes({
        "cca_outp": waves.column(record, "v(xdut.cca_outp)")[window],
        "cca_outn": waves.column(record, "v(xdut.cca_outn)")[window],
    })
    ota1_cm = (waves.column(record, "v(xdut.xmod.xint1.aip)") + waves.column(record, "v(xdut.xmod.xint1.ain)")) / 2
    figures["ota1_cm_min_v"] = float(ota1_cm[window].min())
    figures["ota1_cm_max_v"] = float(ota1_cm[window].max())

    print(f"decoded_mv = {decoded_mv:.4f}")
    print(f"error_pct = {convert.error_pct(decoded_mv, vin_mv):.4f}")
    print(f"idd_ua = {idd_ua:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
