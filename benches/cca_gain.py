import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import spiceinit
import steady_cm
from meas import edges, leak, waves

ROOT = os.path.abspath(os.getcwd())
INPUT_MV = 40.0
CHOP_PERIOD = 781.25e-9
RELEASE = 2.5 * CHOP_PERIOD + 100e-9
RECORD_US = 8.0
TMAX_NS = 10.0
JOBS = 2
SAMPLE_LEAD = 1e-9

GAIN_DECK = """CCA gain record, {label}
.include {header}
.include {netlist}
.include benches/lib/clocks.sp
.include benches/lib/shunt.sp
.include benches/lib/cca_load.sp
.include benches/lib/cca_static.sp
.include spice/cca_core.spice

Vdd vdd 0 {{vdd}}
Xclk vdd 0 chop ph1 ph1e ph2 ph2d dcp clockgen
Xsh inp inn 0 shunt vin_mv={vin_mv}
Xbias vdd 0 en ib vcm cca_bias
Vrst rst_i 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
Xbrst rst rst_i vdd 0 sg13g2_buf_2
Xben en vdd vdd 0 sg13g2_buf_2
Xdut vdd 0 inp inn outp outn chop {dcp} rst en ib vcm cca_core
{dcp_off}
* STEADY COMMON MODE
* While the reset holds them, the virtual grounds are pulled to the common
* mode that the DC-path charge sets in steady state, shift_v from the
* amplifier outputs', so the record starts where the product runs and not
* 0.8 ms of common-mode settling before it. The pull acts through 20 kOhm
* and ends with the reset.
Bsteadyp 0 xdut.vgp i=((v(xdut.ap) + v(xdut.an)) / 2 + {shift} - v(xdut.vgp)) / 20k * v(rst_i) / {{vdd}}
Bsteadyn 0 xdut.vgn i=((v(xdut.ap) + v(xdut.an)) / 2 + {shift} - v(xdut.vgn)) / 20k * v(rst_i) / {{vdd}}
Vrefp refp 0 0.8
Vvbot vbot 0 0.4
Xload vdd 0 outp outn ph1 ph1e ph2 refp 0 vbot cca_load

.tran 1n {stop} 0 {tmax}n uic
.control
save v(outp) v(outn) v(ph1e) v(xdut.vgp) v(xdut.vgn) v(xdut.ap) v(xdut.an)
run
set wr_singlescale
set wr_vecnames
wrdata {data} v(outp) v(outn) v(ph1e) v(xdut.vgp) v(xdut.vgn) v(xdut.ap) v(xdut.an)
.endc
.end
"""

def typical_header(text):
    """The corner's header with process, devices, temperature and supply at tt."""
    text = re.sub(r"\bmos_(tt|ss|ff|sf|fs)\b", "mos_tt", text)
    text = re.sub(r"\bres_(typ|bcs|wcs)\b", "res_typ", text)
    text = re.sub(r"\bcap_(typ|bcs|wcs)\b", "cap_typ", text)
    text = re.sub(r"\bhbt_(typ|bcs|wcs)\b", "hbt_typ", text)
    text = re.sub(r"\bdio_(tt|ss|ff|sf|fs)\b", "dio_tt", text)
    text = re.sub(r"(?m)^\.temp .*$", ".temp 27", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", ".param vdd=1.2", text)
    return text


def start(folder, name, deck):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = open(os.path.join(folder, name + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)


def run_all(folder, decks, jobs):
    """Runs every deck, at most jobs at a time; any failed run raises."""
    waiting = list(decks.items())
    running = []
    failed = []
    while waiting or running:
        while waiting and len(running) < jobs:
            name, deck = waiting.pop(0)
            running.append((name, start(folder, name, deck)))
        name, process = running.pop(0)
        if process.wait() != 0:
            failed.append(name)
    if failed:
        raise RuntimeError(f"ngspice runs failed: {', '.join(failed)}")


def settled_output(folder, name, vdd, record_us):
    """Mean demodulated output held by Cs1 over the end of a record_us record."""
    record = waves.load(os.path.join(folder, name + ".dat"))
    time = record["time"]
    output = record["v(outp)"] - record["v(outn)"]
    end = RELEASE + record_us * 1e-6
    if time[-1] < end - 5e-9:
        raise RuntimeError(f"{name} stops at {time[-1]:g} s, before {end:g} s")
    average = min(20.0, record_us / 2) * 1e-6
    # Cs1 holds its charge once the bottom-plate switch starts to open, and
    # that opening kicks the top plate, so the output is read just before
    # the ph1e edge rather than at its midpoint.
    inside = time <= end + 5e-9
    return edges.mean_before_edges(time[inside], output[inside], record["v(ph1e)"][inside],
                                   vdd / 2, "fall", SAMPLE_LEAD, end - average)


def common_mode_shift(folder, name, start, stop):
    record = waves.load(os.path.join(folder, name + ".dat"))
    grounds = [waves.column(record, f"v(xdut.{node})") for node in ("vgp", "vgn")]
    outputs = [waves.column(record, f"v(xdut.{node})") for node in ("ap", "an")]
    return leak.common_mode_offset(record["time"], grounds, outputs, start, stop)


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record-us", type=float, default=RECORD_US)
    parser.add_argument("--tmax-ns", type=float, default=TMAX_NS)
    parser.add_argument("--signs", choices=("both", "pos", "neg"), default="both",
                        help="one input sign alone, for record-length studies")
    parser.add_argument("--corner-only", action="store_true")
    parser.add_argument("--no-leak", action="store_true")
    parser.add_argument("--no-gain", action="store_true")
    parser.add_argument("--fresh-cm", action="store_true",
                        help="release from the output common mode, not the steady one")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--dc-path-open", action="store_true",
                        help="no dcp pulses after release, to isolate the DC path's share")
    parser.add_argument("--windows", default="",
                        help="record lengths in us to read from the same record")
    return parser.parse_args()


def main():
    args = options()
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_header = os.environ["SIGNOFF_HEADER"]
    vdd_corner = float(os.environ["SIGNOFF_VDD"])
    with open(corner_header) as handle:
        corner_text = handle.read()
    typical = typical_header(corner_text)
    tt_header = os.path.join(folder, "header_tt.spice")
    with open(tt_header, "w") as handle:
        handle.write(typical)
    spiceinit.write(folder, ROOT)

    # DECKS
    stop = RELEASE + args.record_us * 1e-6
    at_tt = typical == corner_text
    labels = [("corner", corner_header, vdd_corner)]
    if not at_tt and not args.corner_only:
        labels.append(("typical", tt_header, 1.2))
    signs = {"both": (1, -1), "pos": (1,), "neg": (-1,)}[args.signs]
    # STEADY COMMON MODE
    # The leak runs come first, because each gain record starts from the
    # common mode that its corner's DC-path charge sets.
    steady = {}
    if not args.no_leak:
        steady["corner"] = steady_cm.shift(folder, corner_header, netlist, "corner")
        if not at_tt:
            steady["typical"] = steady_cm.shift(folder, tt_header, netlist, "typical")
        if at_tt:
            steady["typical"] = steady["corner"]
    decks = {}
    for label, header, vdd in [] if args.no_gain else labels:
        shift = 0.0
        if label in steady and not args.fresh_cm:
            shift = steady[label]["shift"]
        for sign in signs:
            name = f"gain_{label}_{'pos' if sign > 0 else 'neg'}"
            decks[name] = GAIN_DECK.format(
                label=name, header=header, netlist=netlist,
                vin_mv=sign * INPUT_MV, release=f"{RELEASE:.4e}",
                release_end=f"{RELEASE + 0.1e-9:.4e}", stop=f"{stop:.6e}",
                tmax=f"{args.tmax_ns:g}", data=name + ".dat", shift=f"{shift:.5f}",
                dcp="dcp_held" if args.dc_path_open else "dcp",
                dcp_off="Vdcp_held dcp_held 0 0\n" if args.dc_path_open else "")
    run_all(folder, decks, args.jobs)

    # GAIN
    for window in [float(text) for text in args.windows.split(",") if text]:
        for label, _, vdd in labels:
            for sign in signs:
                side = "pos" if sign > 0 else "neg"
                level = settled_output(folder, f"gain_{label}_{side}", vdd, window)
                print(f"gain_{side}_{label}_{window:g}us = {level / (sign * INPUT_MV * 1e-3):.6f}")
    if args.signs == "both" and not args.no_gain:
        gains = {}
        for label, _, vdd in labels:
            high = settled_output(folder, f"gain_{label}_pos", vdd, args.record_us)
            low = settled_output(folder, f"gain_{label}_neg", vdd, args.record_us)
            gains[label] = (high - low) / (2 * INPUT_MV * 1e-3)
        print(f"gain = {gains['corner']:.6f}")
        for label, _, _ in labels:
            for side in ("pos", "neg"):
                name = f"gain_{label}_{side}"
                release = common_mode_shift(folder, name, RELEASE + 0.2e-6, RELEASE + 2.2e-6)
                end = common_mode_shift(folder, name, stop - 2e-6, stop)
                print(f"{name}_release_shift_mv = {release * 1e3:.2f}")
                print(f"{name}_end_shift_mv = {end * 1e3:.2f}")
        if "typical" in gains or at_tt:
            typical_gain = gains.get("typical", gains["corner"])
            print(f"drift_pct = {(gains['corner'] / typical_gain - 1) * 100:.4f}")

    # LEAK
    if not args.no_leak:
        corner = steady["corner"]
        typical_leak = steady["typical"]
        print(f"leak_ns = {corner['leak'] * 1e9:.3f}")
        print(f"leak_tt_ns = {typical_leak['leak'] * 1e9:.3f}")
        print(f"leak_delta_ns = {(corner['leak'] - typical_leak['leak']) * 1e9:.3f}")
        print(f"leak_top_ns = {corner['leak_top'] * 1e9:.3f}")
        print(f"leak_far_ns = {corner['leak_far'] * 1e9:.3f}")
        print(f"charge_fc = {corner['charge'] * 1e15:.4f}")
        print(f"cm_shift_mv = {corner['shift'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
