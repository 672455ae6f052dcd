import argparse
import os
import re
import sys

GROUND = {"vss", "0"}
SMALL_COUPLING = 0.5e-15

# Signal nets whose couplings among themselves stay in place: virtual grounds,
# amplifier inputs, driven outputs, output-stage drains, Cin bottom plates,
# CMFB nodes and core outputs.
KEPT_NETS = {
    "vgp", "vgn",
    "gp", "gn",
    "ap", "an",
    "dap", "dan",
    "cip", "cin",
    "cms", "cmi", "xamp_cmg", "xamp_cmd",
    "outp", "outn",
}

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SIZES = ("w", "ng", "ad", "as", "pd", "ps")
JUNCTIONS = ("ad", "as", "pd", "ps")
FLIPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
KIT_DEVICES = {"rhigh": 3, "rppd": 3, "rsil": 3, "cap_cmim": 2, "cap_rfcmim": 3}


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number '{text}'")
    number = float(match.group(1))
    suffix = match.group(2)
    return number * SCALE[suffix.lower()] if suffix else number


def spice_number(number):
    return f"{number:.8g}"


def logical_lines(path):
    lines = []
    with open(path) as netlist:
        for number, raw in enumerate(netlist, 1):
            text = raw.strip()
            if text.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}:{number}: continuation with no line before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            elif text:
                lines.append((number, text))
    return lines


def read_netlist(path):
    header = []
    subckt = None
    devices = []
    ended = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        tokens = text.split()
        first = tokens[0].lower()
        if text.startswith("*"):
            if subckt is None:
                header.append(text)
        elif first == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{where}: a second .subckt")
            subckt = text
        elif first == ".ends":
            if subckt is None or ended:
                raise NetlistError(f"{where}: .ends with no open .subckt")
            ended = text
        elif ended:
            raise NetlistError(f"{where}: line after .ends")
        elif subckt is None:
            raise NetlistError(f"{where}: element outside the .subckt")
        elif first.startswith("x"):
            devices.append(read_instance(tokens, where))
        elif first.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value")
            devices.append({"kind": "c", "name": tokens[0], "nets": tokens[1:3],
                            "value": value(tokens[3], where)})
        elif first.startswith("r"):
            if len(tokens) != 4:
                raise NetlistError(f"{where}: a resistor needs two nets and a value")
            value(tokens[3], where)
            devices.append({"kind": "other", "text": text})
        else:
            raise NetlistError(f"{where}: cannot read '{text}'")
    if subckt is None or not ended:
        raise NetlistError(f"{path}: no complete .subckt")
    return header, subckt, devices, ended


def read_instance(tokens, where):
    words = tokens[1:]
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    nets, params = words[:count], words[count:]
    if len(nets) < 2 or any("=" not in param for param in params):
        raise NetlistError(f"{where}: cannot read '{' '.join(tokens)}'")
    model = nets.pop()
    for param in params:
        name, _, text = param.partition("=")
        if not name or not text:
            raise NetlistError(f"{where}: cannot read the parameter '{param}'")
    if model in KIT_DEVICES:
        if len(nets) != KIT_DEVICES[model]:
            raise NetlistError(f"{where}: {model} needs {KIT_DEVICES[model]} nets")
        for param in params:
            value(param.partition("=")[2], where)
        return {"kind": "other", "text": " ".join(tokens)}
    if not MOS_MODEL.match(model):
        raise NetlistError(f"{where}: unknown device {model}")
    if len(nets) != 4:
        raise NetlistError(f"{where}: a MOS needs four nets")
    sizes = {}
    others = []
    for param in params:
        name, _, text = param.partition("=")
        number = value(text, where)
        if name.lower() in SIZES:
            sizes[name.lower()] = number
        else:
            others.append(param)
    if "w" not in sizes or not any(param.lower().startswith("l=") for param in others):
        raise NetlistError(f"{where}: a MOS without w or l")
    if any(param.lower().startswith("m=") for param in others):
        raise NetlistError(f"{where}: a MOS already multiplied")
    sizes.setdefault("ng", 1.0)
    return {"kind": "mos", "name": tokens[0], "nets": nets, "model": model,
            "sizes": sizes, "others": others}


def merge_fingers(devices):
    groups = {}
    merged = []
    for device in devices:
        if device["kind"] != "mos":
            merged.append(device)
            continue
        drain, gate, source, bulk = device["nets"]
        key = (device["model"], gate, bulk, frozenset((drain, source)),
               device["sizes"]["w"], device["sizes"]["ng"], tuple(sorted(device["others"])))
        first = groups.get(key)
        if first is None:
            groups[key] = first = device
            first["count"] = 0
            first["junctions"] = dict.fromkeys(JUNCTIONS, 0.0)
            merged.append(first)
        first["count"] += 1
        flipped = drain != first["nets"][0]
        for name in JUNCTIONS:
            side = FLIPPED[name] if flipped else name
            first["junctions"][name] += device["sizes"].get(side, 0.0)

    # Each copy of m gets the mean junction of the fingers.
    for device in merged:
        if device["kind"] == "mos":
            for name in JUNCTIONS:
                device["sizes"][name] = device["junctions"][name] / device["count"]
    return merged


def ground_small_couplings(devices):
    kept = []
    ground = {}
    for device in devices:
        nets = device.get("nets", ())
        if device["kind"] == "c" and (nets[0] in GROUND or nets[1] in GROUND):
            net = nets[1] if nets[0] in GROUND else nets[0]
            if net in ground:
                ground[net]["value"] += device["value"]
                continue
            ground[net] = device
        kept.append(device)

    grounds = {id(device) for device in ground.values()}
    result = []
    grounded = 0
    for device in kept:
        if device["kind"] != "c" or id(device) in grounds:
            result.append(device)
            continue
        one, other = device["nets"]
        if device["value"] >= SMALL_COUPLING or (one in KEPT_NETS and other in KEPT_NETS):
            result.append(device)
            continue
        grounded += 1
        for net in (one, other):
            if net not in ground:
                ground[net] = {"kind": "c", "name": f"Cg_{net}", "nets": [net, "vss"], "value": 0.0}
                result.append(ground[net])
            ground[net]["value"] += device["value"]
    return result, grounded


def format_device(device):
    if device["kind"] == "other":
        return device["text"]
    if device["kind"] == "c":
        return f"{device['name']} {' '.join(device['nets'])} {spice_number(device['value'])}"
    sizes = device["sizes"]
    words = [device["name"], *device["nets"], device["model"]]
    words += [f"{name}={spice_number(sizes[name])}" for name in SIZES if name in sizes]
    words += device["others"] + [f"m={device['count']}"]
    return " ".join(words)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args()
    try:
        header, subckt, devices, ends = read_netlist(arguments.extracted)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_extracted: {error}")

    mos_before = sum(device["kind"] == "mos" for device in devices)
    devices = merge_fingers(devices)
    mos_after = sum(device["kind"] == "mos" for device in devices)
    devices, grounded = ground_small_couplings(devices)

    lines = header + [f"* parallel fingers merged, couplings under {SMALL_COUPLING * 1e15:g} fF grounded", subckt]
    lines += [format_device(device) for device in devices]
    lines.append(ends)
    partial = arguments.merged + ".part"
    with open(partial, "w") as output:
        output.write("\n".join(lines) + "\n")
    os.replace(partial, arguments.merged)
    print(f"{arguments.merged}: {mos_before} MOS merged into {mos_after}, {grounded} couplings grounded")


if __name__ == "__main__":
    main()
