import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from icarus import run
from meas import logic

TESTBENCH = ROOT / "benches/sequencer_reset_tb.sv"
CELL_MODELS = ["libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v",
               "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"]


def sources(netlist):
    if netlist is None:
        return [ROOT / "rtl/sequencer.sv"]
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    return [Path(netlist)] + [kit / model for model in CELL_MODELS]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", help="gate-level netlist of the sequencer, in place of the RTL")
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/sequencer_reset"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{arguments.prefix}sequencer_reset.vvp"

    run(["iverilog", "-g2012", "-gspecify", "-s", "sequencer_reset_tb", "-o", str(image),
         str(TESTBENCH)] + [str(path) for path in sources(arguments.netlist)],
        folder / f"{arguments.prefix}iverilog.log")
    text = run(["vvp", "-n", str(image)], folder / f"{arguments.prefix}sequencer_reset.log")

    try:
        counts = logic.reset_summary(text)
    except ValueError as error:
        sys.stderr.write(text)
        raise SystemExit(f"reset test: {error}")

    for line in text.splitlines():
        if line.startswith(("unknown at", "not in power-down at")):
            print(line)
    print(f"{arguments.prefix}unknown_outputs = {counts['unknown']}")
    print(f"{arguments.prefix}powerdown_errors = {counts['powerdown']}")
    print(f"{arguments.prefix}full_wakeups = {counts['wakeups']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
