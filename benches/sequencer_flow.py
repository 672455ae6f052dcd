import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import flow

PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        lines = Path(log).read_text().splitlines()
        sys.stderr.write("\n".join(lines[-40:]) + "\n")
        raise SystemExit(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not hold OpenROAD-flow-scripts")
    platform = Path(flow_home, "platforms", PLATFORM)

    # A fresh work folder each run, outside the sources
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build/sequencer_flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # STOCK FLOW, synthesis to the final layout
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/sequencer.mk",
         f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}", "NUM_CORES=1"], work / "make.log")
    results = work / "results" / PLATFORM / "sequencer" / "base"
    logs = work / "logs" / PLATFORM / "sequencer" / "base"

    violations = flow.route_violations((logs / "5_2_route.log").read_text())

    # SIGN-OFF TIMING, one corner a session
    slacks = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, SEQUENCER_RESULTS=str(results),
                   SEQUENCER_LIBERTY=str(platform / "lib" / liberty), SEQUENCER_CORNER=corner)
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/sequencer_sta.tcl")],
                   work / f"sta_{corner}.log", env)
        slacks[corner] = flow.worst_slacks(text, corner)

    # RESET TEST ON THE FINAL NETLIST
    gates = subprocess.run([sys.executable, str(ROOT / "benches/sequencer_reset.py"),
                            "--netlist", str(results / "6_final.v"), "--prefix", "gate_"],
                           capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(work)))
    sys.stderr.write(gates.stderr)
    if gates.returncode != 0:
        raise SystemExit(f"reset test on the final netlist exited with {gates.returncode}")

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"{corner}_setup_slack_ns = {setup:.4f}")
        print(f"{corner}_hold_slack_ns = {hold:.4f}")
    print(gates.stdout, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
