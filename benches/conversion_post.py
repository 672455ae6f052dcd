import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import convert, sinc, waves  # noqa: E402

GAIN = 10.0
REFERENCE_V = 0.8
DECIMATION = 64
INTEGRATOR_GAINS = (0.2, 0.4)  # Cs1/Ci1, Cs2/Ci2
SECOND_STATE = ("v(xdut.xmod.x2p)", "v(xdut.xmod.x2n)")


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

    # DIAGNOSTIC DECODES
    # The CCA output that INT1 sampled, and the input that the bits and INT2's
    # states imply, both in the sinc2's weights. Neither is the row's figure.
    cca = waves.column(record, "v(xdut.cca_outp)") - waves.column(record, "v(xdut.cca_outn)")
    waveforms = {"cca": cca}
    states = all(name in record for name in SECOND_STATE)
    if states:
        waveforms["second"] = waves.column(record, SECOND_STATE[0]) - waves.column(record, SECOND_STATE[1])
    held = convert.held_before_bits(
        t, waveforms, waves.column(record, "v(ph2)"), waves.column(record, "v(valid)"),
        level, 2 * DECIMATION, extra=2 if states else 0)
    diagnostics = {"cca_sampled_mv": convert.sinc2_mean(held["cca"][:2 * DECIMATION], DECIMATION) / GAIN * 1e3}
    if states:
        diagnostics["state_decoded_mv"] = convert.state_decode(
            bits[1:], held["second"][1:], INTEGRATOR_GAINS, REFERENCE_V, DECIMATION) / GAIN * 1e3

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
    for name, value in diagnostics.items():
        print(f"{name} = {value:.4f}")
    if not states:
        print("state decode not made: the record holds no INT2 output")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
