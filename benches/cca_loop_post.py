import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import loop

STATES = {"normal": "", "reset": "_reset"}


def operating_point(folder, state):
    text = Path(folder, f"cca_loop_op_{state}.txt").read_text()
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", text))
    try:
        return {name: float(values[name]) for name in ("vgp", "vgn", "outp", "outn", "tail", "output_cm", "supply_ua")}
    except KeyError as error:
        raise ValueError(f"cca_loop_op_{state}.txt lacks {error}") from None


def half_sum(run, a, b):
    return (run[a] + run[b]) / 2


def loops(folder, state):
    runs = {}
    scale = None
    for kind in ("v", "i", "gv", "gi"):
        freq, vectors = loop.load_complex(Path(folder, f"cca_loop_{state}_{kind}.dat"))
        if scale is not None and not np.array_equal(freq, scale):
            raise ValueError(f"{state}: the ac runs differ in frequency")
        scale = freq
        runs[kind] = vectors

    # DIFFERENTIAL, BROKEN AT THE GATES
    v, i = runs["v"], runs["i"]
    tv = -(v["v(dvgp)"] - v["v(dvgn)"]) / (v["v(dgp)"] - v["v(dgn)"])
    ti = loop.current_ratio(i["i(vdp)"] - i["i(vdn)"])
    differential = loop.middlebrook(tv, ti)

    # COMMON MODE, BROKEN AT THE OUTPUT NODE
    def inner(v, i):
        tv = -half_sum(v, "v(cdap)", "v(cdan)") / half_sum(v, "v(cap)", "v(can)")
        ti = loop.current_ratio(half_sum(i, "i(vcp)", "i(vcn)"))
        return loop.middlebrook(tv, ti)

    common = inner(v, i)

    # COMMON MODE, BROKEN AT THE CMFB GATE
    gv, gi = runs["gv"], runs["gi"]
    gate = loop.middlebrook(-gv["v(ccms)"] / gv["v(ccmi)"], loop.current_ratio(gi["i(vgc)"]))

    # OUTPUT-NODE BREAK WITH THE CMFB GATE HELD
    rest = inner(loop.held(v, gv, "v(ccmi)"), loop.held(i, gv, "v(ccmi)"))
    return scale, differential, common, gate, rest


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    failures = 0

    for state, suffix in STATES.items():
        point = operating_point(folder, state)
        print(f"vgp{suffix}_v = {point['vgp']:.4f}")
        print(f"vgn{suffix}_v = {point['vgn']:.4f}")
        print(f"output_cm{suffix}_v = {point['output_cm']:.4f}")
        print(f"tail{suffix}_v = {point['tail']:.4f}")
        print(f"amp_supply{suffix}_ua = {point['supply_ua']:.1f}")

        # Loop gains taken with the pair cut off describe a dead amplifier.
        if point["output_cm"] > vdd / 2:
            print(f"{state}: latched operating point, output common mode {point['output_cm']:.3f} V", file=sys.stderr)
            failures += 1
            continue

        freq, differential, common, gate, rest = loops(folder, state)
        for figure, response in (("dm_margin", differential), ("cm_margin", common)):
            try:
                margin, unity = loop.phase_margin(freq, response.real, response.imag)
            except ValueError as error:
                print(f"{figure}{suffix}_deg: {error}", file=sys.stderr)
                failures += 1
                continue
            print(f"{figure}{suffix}_deg = {margin:.2f}")
            print(f"{figure.split('_')[0]}_unity{suffix}_mhz = {unity / 1e6:.3f}")

        # The gate break keeps the positive loop through the DC path inside
        # its plant, so it has no margin. Its low-frequency value and the
        # factorisation check are reported instead.
        print(f"cm_gate_lf{suffix} = {gate[0].real:.3g}")
        print(f"cm_held_lf{suffix} = {rest[0].real:.3g}")
        print(f"cm_inner_lf{suffix} = {common[0].real:.3g}")
        print(f"cm_factor_error{suffix}_pct = {100 * loop.factor_error(common, gate, rest):.3f}")

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
