import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import cca_gain
import spiceinit
import steady_cm
from meas import convert, edges, held, spectrum, waves
from meas import settled as settled_state

ROOT = os.path.abspath(os.getcwd())
SOURCES = ["rtl/sequencer.sv", "rtl/modulator_model.sv", "benches/lib/clocks.sv", "benches/model_tb.sv"]
SMALL_DECK = "benches/model_cca_small.sp"
INT_DECK = "benches/int1_charge.sp"

CHOP_PERIOD = 781.25e-9
RATE = 2.56e6
BAND = 10e3
FULL_SCALE = 50e-3
INPUT_MV = cca_gain.INPUT_MV
RECORD_US = cca_gain.RECORD_US
SEGMENTS = 6
SEED = 1

# The long record converts a small sine on a whole number of its bins, so
# that its amplitude refers the bitstream's noise to the input.
BITS = 2 ** 18
TONE_MV = 1.0
TONE_BIN = 103

SETTLE = """.control
tran 1n 400u 0 1u uic
set filetype=ascii
write settled.raw
.endc
.end
"""

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_spice(folder, name, text):
    Path(folder, name + ".sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    Path(folder, name + ".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice stopped on {name} with status {result.returncode}")
    return result.stdout


def printed(output, names):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise RuntimeError(f"no value printed for {', '.join(missing)}")
    return found


# BLOCK RUNS
def gain_records(folder, header, netlist, shift):
    """Transistor gains at +-40 mV, DC path held open and pulsing, from cca_gain's deck."""
    stop = cca_gain.RELEASE + RECORD_US * 1e-6
    decks = {}
    for path in ("open", "pulsed"):
        for sign in (1, -1):
            name = f"gain_{path}_{'pos' if sign > 0 else 'neg'}"
            decks[name] = cca_gain.GAIN_DECK.format(
                label=name, header=header, netlist=netlist, vin_mv=sign * INPUT_MV,
                release=f"{cca_gain.RELEASE:.4e}", release_end=f"{cca_gain.RELEASE + 0.1e-9:.4e}",
                stop=f"{stop:.6e}", tmax=f"{cca_gain.TMAX_NS:g}", data=name + ".dat",
                shift=f"{shift:.5f}",
                dcp="dcp_held" if path == "open" else "dcp",
                dcp_off="Vdcp_held dcp_held 0 0\n" if path == "open" else "")
    cca_gain.run_all(folder, decks, 1)
    vdd = float(os.environ["SIGNOFF_VDD"])
    gains = {}
    for path in ("open", "pulsed"):
        high = cca_gain.settled_output(folder, f"gain_{path}_pos", vdd, RECORD_US)
        low = cca_gain.settled_output(folder, f"gain_{path}_neg", vdd, RECORD_US)
        gains[path] = (high - low) / (2 * INPUT_MV * 1e-3)
    return gains


def small_signal(folder, header, netlist, paths):
    """Closed-loop band and spot noise from one settled state, as cca_ac and cca_noise read them."""
    title, circuit, analysis = settled_state.split_deck(Path(SMALL_DECK).read_text())
    current = paths["shift"] / paths["dc_path_ohm"]
    body = (title + f"\n.include {header}\n.include {netlist}\n"
            + f".param cm_shift_v={paths['shift']:.6e} steady_current={current:.6e}\n"
            + "\n".join(circuit) + "\n")
    run_spice(folder, "small_settle", body + SETTLE)
    final = settled_state.last_point(Path(folder, "settled.raw"))
    Path(folder, "settled.inc").write_text(settled_state.nodesets(final))
    output = run_spice(folder, "small", body + ".include settled.inc\n" + "\n".join(analysis) + "\n.end\n")
    return printed(output, ("f3db_mhz", "density_nv"))


def integrators(folder, header, netlist):
    """INT1's weights and leak, and INT2's gain and leak, from int1_charge's record."""
    lines = Path(INT_DECK).read_text().splitlines()
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    run_spice(folder, "int", deck)
    record = waves.load(Path(folder, "int1_charge.txt"))
    t = waves.column(record, "time")
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    def difference(node):
        return waves.column(record, f"v(xmod.{node}p)") - waves.column(record, f"v(xmod.{node}n)")

    # Read as int1_charge_post reads them, from 1.5 us on
    falls = edges.crossings(t, waves.column(record, "v(ph1)"), level, "fall")
    falls = falls[(falls > 1.5e-6) & (falls < t[-1] - 400e-9)]
    ends = edges.crossings(t, waves.column(record, "v(ph2)"), level, "fall")
    following = np.searchsorted(ends, falls)
    if following.max() >= ends.size:
        raise RuntimeError("a ph1 fall has no ph2 fall after it")
    after = ends[following] - 10e-9
    bits = [1.0 if value > level else -1.0 for value in edges.sample_at(t, waves.column(record, "v(bs)"), after)]
    chop = [1.0 if index % 2 == 0 else -1.0 for index in range(falls.size)]
    read = falls - 3e-9
    state = edges.sample_at(t, difference("x1"), read)
    weights = convert.charge_weights(
        edges.sample_at(t, difference("xint1.l"), falls - 2.3e-9)[:-1], bits[:-1], state[:-1],
        edges.sample_at(t, difference("xint1.g") - difference("x1"), read), chop[:-1])
    second_gain, second_leak = convert.follower_weights(state, edges.sample_at(t, difference("x2"), read))
    return {"int1_gain": abs(weights["sample"]), "int1_dac_gain": abs(weights["bit"]) / 0.8,
            "int1_leak": weights["state"], "int1_chop_leak": weights["chop_state"],
            "int2_gain": second_gain, "int2_leak": second_leak}


# MODEL RUNS
def compile_model(folder, top, parameters):
    options = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    target = Path(folder, top + ".vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", str(target)] + options + [
        os.path.join(ROOT, source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"iverilog failed on {top}: {result.stderr.strip()}")
    return target


def run_model(folder, image, arguments, label):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder,
                            capture_output=True, text=True)
    Path(folder, label + ".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise RuntimeError(f"the model run {label} did not finish")


def model_gain(folder, parameters, path_open):
    """The model CCA's gain, read from the held output as cca_gain reads the transistors'."""
    image = compile_model(folder, "model_gain_tb", parameters)
    levels = {}
    end = cca_gain.RELEASE + RECORD_US * 1e-6
    average = min(20.0, RECORD_US / 2) * 1e-6
    for sign in (1, -1):
        label = f"model_gain_{'open' if path_open else 'pulsed'}_{'pos' if sign > 0 else 'neg'}"
        arguments = [f"+vin_mv={sign * INPUT_MV}", f"+record_us={RECORD_US}", f"+out={label}.txt"]
        run_model(folder, image, arguments + (["+dc_path_open"] if path_open else []), label)
        times, values = held.read_held(Path(folder, label + ".txt"))
        levels[sign] = held.held_mean(times, values, end - average)
    return (levels[1] - levels[-1]) / (2 * INPUT_MV * 1e-3)


def model_noise(folder, parameters, tone_mv=TONE_MV):
    image = compile_model(folder, "model_noise_tb", parameters)
    tone = TONE_BIN * RATE / BITS
    run_model(folder, image, [f"+amplitude_mv={tone_mv}", f"+frequency_hz={tone!r}",
                              f"+bits={BITS}", "+out=model_bits.txt"], "model_noise")
    text = Path(folder, "model_bits.txt").read_text().split()
    if len(text) != BITS or not set(text) <= {"0", "1"}:
        raise RuntimeError(f"model_bits.txt holds {len(text)} values, not {BITS} bits")
    bits = [1.0 if value == "1" else -1.0 for value in text]
    return spectrum.inband_noise(bits, RATE, BAND, tone, tone_mv * 1e-3)


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-only", metavar="PARAMETERS",
                        help="run the model alone from a parameter file that an earlier run wrote")
    parser.add_argument("--tone-mv", type=float, default=TONE_MV)
    parser.add_argument("--seed", type=int, default=SEED)
    return parser.parse_args()


def block_parameters(folder, header, netlist):
    spent = {}
    start = cpu_seconds()
    paths = steady_cm.shift(folder, header, netlist)
    spent["leak"] = cpu_seconds() - start

    start = cpu_seconds()
    gains = gain_records(folder, header, netlist, paths["shift"])
    spent["gain"] = cpu_seconds() - start

    start = cpu_seconds()
    small = small_signal(folder, header, netlist, paths)
    spent["small_signal"] = cpu_seconds() - start

    start = cpu_seconds()
    loop = integrators(folder, header, netlist)
    spent["integrators"] = cpu_seconds() - start

    for stage, seconds in spent.items():
        print(f"{stage}_cpu_s = {seconds:.1f}")

    # DC PATH
    # The leak run gives the closed-and-open path's mean conductance. The six
    # switches in series each pass SwitchFf a closure, once a chop period.
    strip = held.strip_capacitance(Path(netlist).read_text())
    segment_ohm = paths["dc_path_ohm"] / SEGMENTS
    figures = {
        "transistor_gain": gains["pulsed"], "open_gain": gains["open"],
        "leak_ns": paths["leak"] * 1e9, "dc_path_mohm": paths["dc_path_ohm"] * 1e-6, **small, **loop}
    parameters = {
        "Gain": gains["open"], "BandMhz": small["f3db_mhz"], "NoiseNv": small["density_nv"],
        "SwitchFf": SEGMENTS * paths["leak"] * CHOP_PERIOD * 1e15, "StripFf": strip,
        "StripNs": 4 * segment_ohm * strip * 1e-15 / math.pi ** 2 * 1e9,
        "Int1Gain": loop["int1_gain"], "Int1DacGain": loop["int1_dac_gain"],
        "Int1Leak": loop["int1_leak"], "Int2Gain": loop["int2_gain"], "Int2Leak": loop["int2_leak"]}
    return figures, parameters


def main():
    args = options()
    folder = os.environ["SIGNOFF_DIR"]
    spiceinit.write(folder, ROOT)
    if args.model_only:
        parameters = {}
        for line in Path(args.model_only).read_text().splitlines():
            name, value = line.split("=")
            parameters[name.strip()] = float(value)
        figures = {}
    else:
        figures, parameters = block_parameters(
            folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    Path(folder, "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))

    # MODEL
    start = cpu_seconds()
    gain_parameters = {name: parameters[name] for name in
                       ("Gain", "BandMhz", "SwitchFf", "StripFf", "StripNs")}
    gain_parameters["Seed"] = args.seed
    gain_open = model_gain(folder, gain_parameters, path_open=True)
    gain_pulsed = model_gain(folder, gain_parameters, path_open=False)
    noise = model_noise(folder, {**parameters, "Seed": args.seed}, args.tone_mv)
    print(f"model_cpu_s = {cpu_seconds() - start:.1f}")

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    print(f"model_open_gain = {gain_open:.6f}")
    print(f"model_gain = {gain_pulsed:.6f}")
    if "transistor_gain" in figures:
        print(f"gain_agreement_pct = {abs(gain_pulsed / figures['transistor_gain'] - 1) * 100:.6f}")
    print(f"model_bitstream_gain = {noise['gain'] * 0.8:.5f}")
    print(f"inband_noise_uv = {noise['noise'] * 1e6:.3f}")
    print(f"dr_db = {20 * math.log10(FULL_SCALE / math.sqrt(2) / noise['noise']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
