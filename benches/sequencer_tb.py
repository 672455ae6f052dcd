import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from icarus import run
from meas import logic

SOURCES = ["benches/sequencer_tb.sv", "benches/lib/clocks.sv", "rtl/modulator_model.sv", "rtl/sequencer.sv"]


def figure_name(input_mv):
    sign = "minus" if input_mv < 0 else "plus" if input_mv > 0 else ""
    return f"decoded_at_{sign}{abs(input_mv):g}_mv"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/sequencer_tb"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sequencer_tb.vvp"

    run(["iverilog", "-g2012", "-s", "sequencer_tb", "-o", str(image)] + SOURCES,
        folder / "iverilog.log")
    text = run(["vvp", "-n", str(image)], folder / "sequencer_tb.log")

    try:
        figures = logic.testbench_summary(text)
    except ValueError as error:
        sys.stderr.write(text)
        raise SystemExit(f"sequencer testbench: {error}")

    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(line)
    print(f"failures = {figures['failures']}")
    print(f"checks = {figures['checks']}")
    print(f"worst_valid_us = {figures['worst_valid_us']:.4f}")
    print(f"worst_phase_ns = {figures['worst_phase_ns']:.3f}")
    for input_mv, decoded_mv in sorted(figures["decoded"].items()):
        print(f"{figure_name(input_mv)} = {decoded_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
