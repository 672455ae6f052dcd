import os
import re
import subprocess
from pathlib import Path

from meas import leak, waves

CHOP_PERIOD = 781.25e-9
CLOCKS = Path(__file__).resolve().parent / "lib" / "clocks.sp"

# The DC path alone between held ends, swung 0.1 V either way about the far
# end. Its floating segments start at the steady drop of a pulsed chain
# (the first switch, into a stiff node, is given half the drop of the
# others, although a 150 us record settles it near 2% of the swing),
# because from rest the chain needs hundreds of microseconds to carry
# its current through. Those levels leave out the offset that the switches'
# own injection sets, and the segments still relax towards it through the
# whole record, so the window reads the charge several times above its
# steady value (doc/failure-cca-dc-path-charge.md).
#
# The charge per closure is the small difference of what the switch channels
# take from one side and give to the other. At the configuration's reltol
# 1e-3 and default chgtol it read three times low at tt and with the wrong
# sign at ff_hot, so the deck sets its own tolerances. Only dcp is made, from
# the bench clocks' own sources, because the edges of the other clocks took
# half the time points and reach nothing here.
LEAK_DECK = """CCA DC-path leak
.include {header}
.include {netlist}
.include benches/lib/clocks.sp
.include spice/dc_path.spice
{clock}
.option reltol=1e-4 trtol=7 chgtol=1e-17

Vdd vdd 0 {{vdd}}
Xclk vdd 0 dcp dcpgen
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

# The DC path held closed, as the small-signal benches hold it
PATH_DECK = """CCA DC path, closed
.include {header}
.include {netlist}
.include spice/dc_path.spice

Vdd vdd 0 {{vdd}}
Vdc dc 0 {{vdd}}
Vdcb dcb 0 0
Vtop top 0 {top}
Vfar far 0 {far}
Xpath vdd 0 top far dc dcb dc_path

.control
op
let dc_path_ohm = ({top} - {far}) / -i(vtop)
print dc_path_ohm > {data}
.endc
.end
"""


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


def leak_deck(header, netlist, netlist_text, data):
    clock = leak.closure_clock(Path(CLOCKS).read_text(), "dcpgen")
    return LEAK_DECK.format(
        header=header, netlist=netlist, clock=clock,
        high=LEAK_FAR + LEAK_SWING, low=LEAK_FAR - LEAK_SWING,
        far=LEAK_FAR, ic=leak_initial(netlist_text), stop=f"{LEAK_STOP + 50e-9:.4e}", data=data)


def leak_figures(path):
    record = waves.load(path)
    time = record["time"]
    currents = [leak.mean_current(time, waves.column(record, vector), LEAK_START, LEAK_STOP)
                for vector in ("i(vtoph)", "i(vtopl)", "i(vfarh)", "i(vfarl)")]
    return leak.path_figures(*currents, LEAK_SWING, CHOP_PERIOD)


def run(folder, name, deck):
    Path(folder, name + ".sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    Path(folder, name + ".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice stopped on {name} with status {result.returncode}")


def shift(folder, header, netlist, label="corner"):
    """Steady virtual-ground common mode against the output's, and the closed path's resistance.

    The shift is the net charge of each DC-path closure over the leak and
    the chop period, as the leak run measures it. A bench with the path held
    closed sets it up by a current of shift / R into each virtual ground.
    """
    netlist_text = Path(netlist).read_text()
    run(folder, f"leak_{label}", leak_deck(header, netlist, netlist_text, f"leak_{label}.dat"))
    figures = leak_figures(os.path.join(folder, f"leak_{label}.dat"))
    run(folder, f"path_{label}", PATH_DECK.format(
        header=header, netlist=netlist, top=LEAK_FAR + LEAK_SWING, far=LEAK_FAR,
        data=f"path_{label}.txt"))
    for line in Path(folder, f"path_{label}.txt").read_text().splitlines():
        match = re.match(r"^\s*dc_path_ohm\s*=\s*(\S+)\s*$", line)
        if match and float(match.group(1)) > 0:
            figures["dc_path_ohm"] = float(match.group(1))
            return figures
    raise RuntimeError(f"path_{label}: no positive dc_path_ohm")
