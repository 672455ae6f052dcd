import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import logic

SOURCES = ["benches/sequencer_tb.sv", "rtl/modulator_model.sv", "rtl/sequencer.sv"]
TIME_OUT_S = 300


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_OUT_S, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"{command[0]} timed out after {TIME_OUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"{command[0]} exited with {result.returncode}")
    return result.stdout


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
