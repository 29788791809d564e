"""Reduce Magic's flat extraction of a cell by merging devices that are wired in parallel.

Magic writes every finger of a transistor and every unit of a capacitor as a device of its own. Fingers
with the same terminals, model and size are one device with m fingers; the simulator then evaluates
one model instead of m. Parallel capacitors between the same two nets add up. Nothing else changes:
every net, every resistor segment and every capacitance stays, so the reduced netlist holds all of
Magic's capacitance and matches the schematic as Magic's does.
"""

import argparse
import collections
import re

# Per-finger geometry that differs between outer and inner fingers: the merged device takes the mean
AREA_KEYS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def logical_lines(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def si(value):
    """A SPICE number with an optional scale suffix, as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", value.lower())
    if not match:
        raise ValueError(f"not a number: {value}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def split_device(line):
    """Name, nets, model and parameters of a subcircuit-call device (X...), or None for other lines."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "Xx":
        return None
    positional = [t for t in tokens[1:] if "=" not in t]
    params = [t.split("=", 1) for t in tokens[1:] if "=" in t]
    return tokens[0], positional[:-1], positional[-1], params


def merge_key(nets, model, params):
    """Devices with equal keys are in parallel: MOS drain and source may swap, other terminals may not."""
    sizes = tuple((k, v) for k, v in params if k not in AREA_KEYS and k != "m")
    if model.startswith("sg13_") and ("mos" in model) and len(nets) == 4:
        d, g, s, b = nets
        return (model, tuple(sorted((d, s))), g, b, sizes)
    return (model, tuple(nets), sizes)


def reduce_netlist(text, ground_below=0.0, ground="vss", supplies=("vss", "vdd")):
    """The netlist with parallel devices merged and parallel capacitors summed; also a count of each.

    A coupling capacitor between two signal nets under ground_below farads is grounded: each of its
    nets gets its value to ground instead, so every net keeps its total capacitance."""
    out = []
    groups = collections.OrderedDict()
    caps = collections.OrderedDict()
    slots = []
    counts = collections.Counter()
    for line in logical_lines(text):
        device = split_device(line)
        tokens = line.split()
        if device:
            name, nets, model, params = device
            multiplier = float(dict(params).get("m", "1"))
            key = merge_key(nets, model, params)
            if key not in groups:
                groups[key] = {"name": name, "nets": nets, "model": model, "params": params, "m": 0.0,
                               "area": collections.defaultdict(float)}
                slots.append(("device", key))
            group = groups[key]
            group["m"] += multiplier
            # a finger drawn with drain and source the other way round adds its drain to the source
            swapped = len(nets) == 4 and nets[0] != group["nets"][0] and "mos" in model
            for k, v in params:
                if k in AREA_KEYS:
                    k = SWAPPED[k] if swapped else k
                    group["area"][k] += si(v) * multiplier
            counts["devices in"] += 1
        elif tokens and tokens[0][0] in "Cc" and len(tokens) == 4:
            value = si(tokens[3])
            coupling = tokens[1] not in supplies and tokens[2] not in supplies
            if coupling and value < ground_below:
                pairs = [tuple(sorted((net, ground))) for net in tokens[1:3]]
                counts["couplings grounded"] += 1
            else:
                pairs = [tuple(sorted(tokens[1:3]))]
            for pair in pairs:
                if pair not in caps:
                    caps[pair] = [f"{tokens[0]}_{len(caps)}", 0.0]
                    slots.append(("cap", pair))
                caps[pair][1] += value
            counts["capacitors in"] += 1
        else:
            slots.append(("line", line))
    for kind, item in slots:
        if kind == "line":
            out.append(item)
        elif kind == "cap":
            name, value = caps[item]
            out.append(f"{name} {item[0]} {item[1]} {value:.6g}")
            counts["capacitors out"] += 1
        else:
            group = groups[item]
            fields = [group["name"], *group["nets"], group["model"]]
            for k, v in group["params"]:
                if k == "m":
                    continue
                if k in AREA_KEYS:
                    v = f"{group['area'][k] / group['m']:.6g}"
                fields.append(f"{k}={v}")
            if group["m"] != 1:
                fields.append(f"m={group['m']:g}")
            out.append(" ".join(fields))
            counts["devices out"] += 1
    return "\n".join(out) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Magic's flat extraction")
    parser.add_argument("--out", required=True)
    parser.add_argument("--ground-below", type=float, default=0.0,
                        help="ground coupling capacitors under this many farads")
    args = parser.parse_args()
    with open(args.netlist) as f:
        text, counts = reduce_netlist(f.read(), args.ground_below)
    header = "* generated by cupfir.reduce from Magic's extraction: parallel devices merged\n"
    with open(args.out, "w") as f:
        f.write(header + text)
    print(", ".join(f"{k} {v}" for k, v in counts.items()))


if __name__ == "__main__":
    main()
