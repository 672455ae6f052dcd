import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import edges, waves

ROOT = os.path.abspath(os.getcwd())
INPUT_MV = 40.0
CHOP_PERIOD = 781.25e-9
RELEASE = 2.5 * CHOP_PERIOD + 100e-9
RECORD_US = 100.0
AVERAGE_US = min(20.0, RECORD_US / 2)
JOBS = 2
SAMPLE_LEAD = 1e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""

GAIN_DECK = """CCA gain record, {label}
.include {header}
.include {netlist}
.include benches/lib/clocks.sp
.include benches/lib/shunt.sp
.include benches/lib/cca_load.sp
.include benches/lib/cca_static.sp
.include spice/dc_path.spice
.include spice/cca_core.spice

Vdd vdd 0 {{vdd}}
Xclk vdd 0 chop ph1 ph1e ph2 ph2d dcp clockgen
Xsh inp inn 0 shunt vin_mv={vin_mv}
Xbias vdd 0 en ib vcm cca_bias
Vrst rst_i 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
Xbrst rst rst_i vdd 0 sg13g2_buf_2
Xben en vdd vdd 0 sg13g2_buf_2
Xdut vdd 0 inp inn outp outn chop dcp rst en ib vcm cca_core
Vrefp refp 0 0.8
Vvbot vbot 0 0.4
Xload vdd 0 outp outn ph1 ph1e ph2 refp 0 vbot cca_load

.tran 1n {stop} 0 5n uic
.control
save v(outp) v(outn) v(ph1e)
run
set wr_singlescale
set wr_vecnames
wrdata {data} v(outp) v(outn) v(ph1e)
.endc
.end
"""

# The DC path alone between a 400 fF unit and a held end: closed for 3 us
# like a reset so that every segment starts equal, then pulsed by dcp.
LEAK_DECK = """CCA DC-path leak
.include {header}
.include {netlist}
.include benches/lib/clocks.sp
.include spice/dc_path.spice

Vdd vdd 0 {{vdd}}
Xclk vdd 0 chop ph1 ph1e ph2 ph2d dcp clockgen
Vrst rst_i 0 pwl(0 {{vdd}} 3u {{vdd}} 3.1u 0)
Xbrst rst rst_i vdd 0 sg13g2_buf_2
Xor dc dcp rst vdd 0 sg13g2_or2_2
Xinv dcb dc vdd 0 sg13g2_inv_2
Vend far 0 pwl(0 0.5 3.2u 0.5 3.3u 0.4)
Xcfb top 0 cap_cmim w=16.33u l=16.33u m=1
Xpath vdd 0 top far dc dcb dc_path

.tran 1n 23u 0 5n
.control
save v(top)
run
meas tran early find v(top) at=5u
meas tran late find v(top) at=23u
let leak_ns = 400e-15 * ln((early - 0.4) / (late - 0.4)) / 18e-6 * 1e9
echo "leak_ns = $&leak_ns"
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


def finish(runs):
    for name, process in runs:
        if process.wait() != 0:
            raise RuntimeError(f"ngspice run {name} failed")


def settled_output(folder, name, vdd):
    """Mean demodulated output held by Cs1 over the end of the record."""
    record = waves.load(os.path.join(folder, name + ".dat"))
    time = record["time"]
    output = record["v(outp)"] - record["v(outn)"]
    # Cs1 holds its charge once the bottom-plate switch starts to open, and
    # that opening kicks the top plate, so the output is read just before
    # the ph1e edge rather than at its midpoint.
    return edges.mean_before_edges(time, output, record["v(ph1e)"], vdd / 2, "fall",
                                   SAMPLE_LEAD, time[-1] - AVERAGE_US * 1e-6)


def main():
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
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(pdk=os.environ["PDK_ROOT"], root=ROOT))

    stop = RELEASE + RECORD_US * 1e-6
    # At tt the typical records would repeat the corner's, so they are reused.
    labels = [("corner", corner_header, vdd_corner)]
    if typical != corner_text:
        labels.append(("typical", tt_header, 1.2))
    cases = {}
    for label, header, vdd in labels:
        for sign in (1, -1):
            name = f"gain_{label}_{'pos' if sign > 0 else 'neg'}"
            cases[name] = (label, header, vdd, sign)

    names = list(cases)
    for first in range(0, len(names), JOBS):
        runs = []
        for name in names[first:first + JOBS]:
            label, header, vdd, sign = cases[name]
            deck = GAIN_DECK.format(
                label=name, header=header, netlist=netlist,
                vin_mv=sign * INPUT_MV, release=f"{RELEASE:.4e}",
                release_end=f"{RELEASE + 0.1e-9:.4e}", stop=f"{stop:.4e}",
                data=name + ".dat")
            runs.append((name, start(folder, name, deck)))
        finish(runs)
    leak = start(folder, "leak", LEAK_DECK.format(header=corner_header, netlist=netlist))
    finish([("leak", leak)])

    gains = {}
    for label, _, vdd in labels:
        high = settled_output(folder, f"gain_{label}_pos", vdd)
        low = settled_output(folder, f"gain_{label}_neg", vdd)
        gains[label] = (high - low) / (2 * INPUT_MV * 1e-3)
    gains.setdefault("typical", gains["corner"])
    with open(os.path.join(folder, "leak.log")) as handle:
        found = re.findall(r"^leak_ns = (\S+)", handle.read(), re.M)
    if not found:
        raise RuntimeError("leak run printed no leak_ns")

    print(f"gain = {gains['corner']:.6f}")
    print(f"drift_pct = {(gains['corner'] / gains['typical'] - 1) * 100:.4f}")
    print(f"leak_ns = {float(found[-1]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
