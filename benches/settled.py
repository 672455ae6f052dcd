import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import spiceinit
import steady_cm
from meas import settled

ROOT = os.path.abspath(os.getcwd())

# The enable rises 20 ns in (cca_levels), because a start from uic with the
# bias already on does not converge. The DC path settles the virtual grounds
# with a time constant of 30 to 50 us.
SETTLE = """.control
tran 1n {stop}u 0 1u uic
set filetype=ascii
write settled.raw
.endc
.end
"""

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run(folder, name, text):
    path = Path(folder, name)
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    Path(folder, name).with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice stopped on {name} with status {result.returncode}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--settle-us", type=float, default=400.0)
    parser.add_argument("--post", help="post script to run on the records")
    parser.add_argument("--steady-cm", action="store_true",
                        help="set steady_current and cm_shift_v from the leak run at the corner")
    parser.add_argument("--no-fallback", action="store_true",
                        help="fail when an operating point of the deck needs ngspice's transient fallback")
    parser.add_argument("--watch", default=r"(^|[._])[cd]?(vgp|vgn|ap|an|tail)$",
                        help="nodes whose operating point is printed beside the transient's")
    args = parser.parse_args()

    folder = os.environ["SIGNOFF_DIR"]
    header = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    spiceinit.write(folder, ROOT)
    title, circuit, analysis = settled.split_deck(Path(args.deck).read_text())

    # STEADY COMMON MODE
    # The DC-path charge sets the virtual grounds' common mode apart from the
    # outputs' in steady state. With the path held closed, a current of
    # shift / R into each virtual ground puts them there.
    if args.steady_cm:
        paths = steady_cm.shift(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        current = paths["shift"] / paths["dc_path_ohm"]
        print(f"cm_shift_mv = {paths['shift'] * 1e3:.2f}")
        print(f"dc_path_mohm = {paths['dc_path_ohm'] * 1e-6:.3f}")
        header += f".param cm_shift_v={paths['shift']:.6e} steady_current={current:.6e}\n"
    else:
        header += ".param cm_shift_v=0 steady_current=0\n"
    body = title + "\n" + header + "\n".join(circuit) + "\n"

    # SETTLING TRANSIENT
    run(folder, "settle.sp", body + SETTLE.format(stop=args.settle_us))
    final = settled.last_point(Path(folder, "settled.raw"))
    Path(folder, "settled.inc").write_text(settled.nodesets(final))

    # SMALL-SIGNAL DECK FROM THAT STATE
    control = "\n".join(analysis)
    control = re.sub(r"(?im)^\.control\s*$", ".control\nop\nprint all > settled_op.txt", control, count=1)
    output = run(folder, "deck.sp", body + ".include settled.inc\n" + control + "\n.end\n")
    if args.no_fallback and "Transient op" in Path(folder, "deck.log").read_text():
        sys.exit("an operating point converged only through ngspice's transient fallback")
    point = settled.read_print(Path(folder, "settled_op.txt"))

    for line in output.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    watched = re.compile(args.watch)
    worst = 0.0
    for node, value in sorted(final.items()):
        if node in point and watched.search(node[2:-1]):
            label = re.sub(r"\W+", "_", node[2:-1]).strip("_")
            print(f"op_{label}_v = {point[node]:.4f}")
            print(f"tran_{label}_v = {value:.4f}")
            worst = max(worst, abs(point[node] - value))
    if worst == 0.0 and not any(watched.search(node[2:-1]) for node in final):
        sys.exit("no virtual ground, output or tail node in the settled state")
    print(f"op_tran_max_mv = {1e3 * worst:.2f}")
    if worst > 0.010:
        sys.exit(f"operating point {1e3 * worst:.1f} mV from the settled transient")

    if args.post:
        sys.stdout.flush()
        return subprocess.run([sys.executable, args.post]).returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
