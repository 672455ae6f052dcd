import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import spiceinit
from meas import edges, leak, waves

ROOT = os.path.abspath(os.getcwd())
INPUT_MV = 40.0
CHOP_PERIOD = 781.25e-9
RELEASE = 2.5 * CHOP_PERIOD + 100e-9
RECORD_US = 30.0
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
{dcp_off}Vrefp refp 0 0.8
Vvbot vbot 0 0.4
Xload vdd 0 outp outn ph1 ph1e ph2 refp 0 vbot cca_load

.tran 1n {stop} 0 {tmax}n uic
.control
save v(outp) v(outn) v(ph1e)
run
set wr_singlescale
set wr_vecnames
wrdata {data} v(outp) v(outn) v(ph1e)
.endc
.end
"""

# The DC path alone between held ends, swung 0.1 V either way about the far
# end. Its floating segments start at the steady drop of a pulsed chain
# (the first switch, into a stiff node, has half the drop of the others),
# because from rest the chain needs hundreds of microseconds to carry
# its current through.
LEAK_DECK = """CCA DC-path leak
.include {header}
.include {netlist}
.include benches/lib/clocks.sp
.include spice/dc_path.spice

Vdd vdd 0 {{vdd}}
Xclk vdd 0 chop ph1 ph1e ph2 ph2d dcp clockgen
Vrst rst 0 0
Xdc dco dcp rst vdd 0 sg13g2_or2_1
Xdcbuf dc dco vdd 0 sg13g2_buf_8
Xdcb dcb dco vdd 0 sg13g2_inv_8
Vtoph toph 0 {high}
Vtopl topl 0 {low}
Vfarh farh 0 {far}
Vfarl farl 0 {far}
Xpathh vdd 0 toph farh dc dcb dc_path
Xpathl vdd 0 topl farl dc dcb dc_path
{ic}

.tran 1n {stop} 0 5n
.control
save i(vtoph) i(vtopl) i(vfarh) i(vfarl)
run
set wr_singlescale
set wr_vecnames
wrdata {data} i(vtoph) i(vtopl) i(vfarh) i(vfarl)
.endc
.end
"""
LEAK_FAR = 0.4
LEAK_SWING = 0.1
LEAK_SEGMENTS = 6
LEAK_START = 3 * 2 * CHOP_PERIOD
LEAK_STOP = 9 * 2 * CHOP_PERIOD


def leak_initial(netlist):
    """.ic lines that set each floating segment of both paths to its steady level."""
    _, internal = leak.subckt_nodes(netlist, "rseg")
    lines = []
    for path, top in (("xpathh", LEAK_FAR + LEAK_SWING), ("xpathl", LEAK_FAR - LEAK_SWING)):
        for segment in range(1, LEAK_SEGMENTS):
            level = top + (LEAK_FAR - top) * (segment - 0.5) / (LEAK_SEGMENTS - 0.5)
            nodes = [f"{path}.xs{segment}.{node}" for node in internal] + [f"{path}.n{segment}"]
            lines += [f".ic v({node})={level:.5f}" for node in nodes]
    return "\n".join(lines)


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


def leak_figures(folder, name):
    record = waves.load(os.path.join(folder, name + ".dat"))
    time = record["time"]
    currents = [leak.mean_current(time, waves.column(record, vector), LEAK_START, LEAK_STOP)
                for vector in ("i(vtoph)", "i(vtopl)", "i(vfarh)", "i(vfarl)")]
    return leak.path_figures(*currents, LEAK_SWING, CHOP_PERIOD)


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record-us", type=float, default=RECORD_US)
    parser.add_argument("--tmax-ns", type=float, default=TMAX_NS)
    parser.add_argument("--signs", choices=("both", "pos", "neg"), default="both",
                        help="one input sign alone, for record-length studies")
    parser.add_argument("--corner-only", action="store_true")
    parser.add_argument("--no-leak", action="store_true")
    parser.add_argument("--no-gain", action="store_true")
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
    with open(netlist) as handle:
        netlist_text = handle.read()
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
    decks = {}
    if not args.no_leak:
        ic = leak_initial(netlist_text)
        for label, header in [("corner", corner_header)] + ([] if at_tt else [("typical", tt_header)]):
            decks[f"leak_{label}"] = LEAK_DECK.format(
                header=header, netlist=netlist, high=LEAK_FAR + LEAK_SWING,
                low=LEAK_FAR - LEAK_SWING, far=LEAK_FAR, ic=ic, stop=f"{LEAK_STOP + 50e-9:.4e}",
                data=f"leak_{label}.dat")
    for label, header, vdd in [] if args.no_gain else labels:
        for sign in signs:
            name = f"gain_{label}_{'pos' if sign > 0 else 'neg'}"
            decks[name] = GAIN_DECK.format(
                label=name, header=header, netlist=netlist,
                vin_mv=sign * INPUT_MV, release=f"{RELEASE:.4e}",
                release_end=f"{RELEASE + 0.1e-9:.4e}", stop=f"{stop:.6e}",
                tmax=f"{args.tmax_ns:g}", data=name + ".dat",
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
        if "typical" in gains or at_tt:
            typical_gain = gains.get("typical", gains["corner"])
            print(f"drift_pct = {(gains['corner'] / typical_gain - 1) * 100:.4f}")

    # LEAK
    if not args.no_leak:
        corner = leak_figures(folder, "leak_corner")
        typical_leak = corner if at_tt else leak_figures(folder, "leak_typical")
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
