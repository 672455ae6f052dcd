import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import convert, sinc, waves  # noqa: E402

GAIN = 10.0
REFERENCE_V = 0.8
DECIMATION = 64
INTEGRATOR_GAINS = (0.2, 0.4)  # Cs1/Ci1, Cs2/Ci2
SECOND_STATE = ("v(xdut.xmod.x2p)", "v(xdut.xmod.x2n)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder that holds conversion.txt")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args()
    level = args.vdd / 2
    record = waves.load(Path(args.folder) / "conversion.txt")
    t = waves.column(record, "time")
    bits, _, _ = convert.strobe_bits(
        t, waves.column(record, "v(bs)"), waves.column(record, "v(ph2)"),
        waves.column(record, "v(valid)"), level, 2 * DECIMATION)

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
    print(f"decoded_mv = {sinc.sinc2(bits, DECIMATION) * REFERENCE_V / GAIN * 1e3:.4f}")
    print(f"cca_sampled_mv = {convert.sinc2_mean(held['cca'][:2 * DECIMATION], DECIMATION) / GAIN * 1e3:.4f}")
    if states:
        state = convert.state_decode(bits[1:], held["second"][1:], INTEGRATOR_GAINS, REFERENCE_V, DECIMATION)
        print(f"state_decoded_mv = {state / GAIN * 1e3:.4f}")
    else:
        print("state decode not made: the record holds no INT2 output")


if __name__ == "__main__":
    main()
