import argparse
import math
from pathlib import Path

from cupfir import command

GROUPS = {
    "rin": lambda device: device.startswith("n.xdut.xrin") and is_resistor(device),
    "dac": lambda device: device.startswith("n.xdut.xdac.") and is_resistor(device),
    "ota1": lambda device: device.startswith("n.xdut.xota."),
}
# nets that only OTA1 touches, besides its inner nets (xota_*)
OTA1_PORTS = {"gp", "gn", "ib", "cmo", "cmi", "vcm"}


def is_resistor(device):
    """The kit's rppd is a subcircuit around one R3_CMC instance named nr1."""
    return device.rsplit(".", 1)[-1] == "nr1"


def read_raw(path):
    """Real vectors of an ngspice ASCII raw file, by name with the v() wrapper removed."""
    lines = Path(path).read_text().splitlines()
    header = {}
    for line in lines:
        key, _, value = line.partition(":")
        if key in ("No. Variables", "No. Points", "Flags"):
            header[key] = value.strip()
        if line.startswith("Variables:"):
            break
    if "No. Variables" not in header or "No. Points" not in header:
        raise ValueError(f"{path}: not an ngspice raw file")
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: only real vectors are read")
    count = int(header["No. Variables"])
    points = int(header["No. Points"])
    try:
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except ValueError:
        raise ValueError(f"{path}: no Variables or Values section") from None

    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        name = fields[2]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)

    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) != count * points:
        raise ValueError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")

    # Some sources appear twice under one name (two flicker terms), so they are kept as a list.
    vectors = []
    for index, name in enumerate(names):
        vectors.append((name, numbers[index::count]))
    return vectors


def contributions(vectors, side):
    """Each device's integrated noise (rms volts) for side 'inoise' or 'onoise', and the total.

    A device lists its total and then each of its noise sources under the device name with a suffix,
    so an entry that extends another entry's name by '_' is a source and is left out.
    """
    prefix = f"{side}_total_"
    total = [values[0] for name, values in vectors if name == f"{side}_total"]
    if len(total) != 1:
        raise ValueError(f"no single {side}_total in the noise run")
    entries = {}
    for name, values in vectors:
        if name.startswith(prefix):
            entries.setdefault(name[len(prefix):], values[0])
    if not entries:
        raise ValueError(f"the noise run lists no device under {side}; was pts_per_summary given?")
    devices = {}
    for name, value in entries.items():
        cuts = [index for index, character in enumerate(name) if character == "_"]
        if not any(name[:cut] in entries for cut in cuts):
            devices[name] = value
    return total[0], devices


def extracted_groups(netlist):
    """The group of each device of the flat extracted int1, found from its nets.

    Rin is every resistor reached from inp or inn through resistors before vgp or vgn, the DAC every
    other resistor reached from vgp or vgn before a net that a transistor touches, and OTA1 every
    device on one of its own nets.
    """
    devices, inside = {}, False
    for line in Path(netlist).read_text().lower().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "int1"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0].startswith("x"):
            nets = [field for field in fields[1:] if "=" not in field]
            devices[fields[0]] = (nets[-1], nets[:-1])
    if not devices:
        raise ValueError(f"{netlist}: no extracted int1")

    resistors = {name: nets[:2] for name, (model, nets) in devices.items() if model == "rppd"}
    transistor_nets = {net for model, nets in devices.values() if model.startswith("sg13_") for net in nets}

    def reach(starts, stops, taken):
        found, frontier = set(), set(starts)
        while frontier:
            net = frontier.pop()
            for name, ends in resistors.items():
                if name not in found and name not in taken and net in ends:
                    found.add(name)
                    frontier |= {end for end in ends if end != net and end not in stops}
        return found

    rin = reach({"inp", "inn"}, {"vgp", "vgn"}, set())
    dac = reach({"vgp", "vgn"}, {"vgp", "vgn"} | transistor_nets, rin)
    groups = {}
    for name, (model, nets) in devices.items():
        if name in rin:
            groups[name] = "rin"
        elif name in dac:
            groups[name] = "dac"
        elif any(net.startswith("xota_") or net in OTA1_PORTS for net in nets):
            groups[name] = "ota1"
    return groups


def schematic_group(device):
    return next((group for group, member in GROUPS.items() if member(device)), None)


def flat_group(groups):
    """The group of a device of the flat int1 (n.xdut.<instance>...), from extracted_groups."""
    def group(device):
        parts = device.split(".")
        return groups.get(parts[2]) if len(parts) > 2 and parts[1] == "xdut" else None
    return group


def shares(total, devices, tolerance=0.01, group_of=schematic_group):
    """Share of the total noise power from each group, in percent, after a check of the sum.

    ngspice stores each integrated total in noise2 as an rms voltage, so devices add in squares.
    """
    if not (math.isfinite(total) and total > 0):
        raise ValueError(f"total noise {total} is not a positive number")
    power = total ** 2
    summed = sum(value ** 2 for value in devices.values())
    if not math.isfinite(summed) or abs(summed / power - 1) > tolerance:
        raise ValueError(f"device contributions add to {summed:.4g} V^2 against a total of {power:.4g}")
    result = dict.fromkeys(GROUPS, 0.0)
    for device, value in devices.items():
        group = group_of(device)
        if group is not None:
            result[group] += 100 * value ** 2 / power
    return result


def figures(totals_path, spectrum_path, netlist=None):
    """netlist: the cells of the run, read when int1 is its flat extracted netlist."""
    vectors = read_raw(totals_path)
    input_total, input_devices = contributions(vectors, "inoise")
    output_total, output_devices = contributions(vectors, "onoise")
    group_of = schematic_group
    if not any(device.startswith("n.xdut.xota.") for device in input_devices):
        if netlist is None or not Path(netlist).is_file():
            raise ValueError("int1 is flat in this run, and its netlist is needed to group its devices")
        group_of = flat_group(extracted_groups(netlist))
    input_shares = shares(input_total, input_devices, group_of=group_of)
    output_shares = shares(output_total, output_devices, group_of=group_of)
    for group in ("rin", "dac"):
        if not input_shares[group] > 0:
            raise ValueError(f"the {group} resistors make no noise in the .noise run")

    spectrum = dict(read_raw(spectrum_path))
    if "inoise_spectrum" not in spectrum:
        raise ValueError(f"{spectrum_path}: no inoise_spectrum")
    density = spectrum["inoise_spectrum"]
    if len(density) < 2 or not all(math.isfinite(value) and value > 0 for value in density):
        raise ValueError(f"{spectrum_path}: the input noise density is not positive")

    return {
        "noise_in_band_v2": input_total ** 2,
        "noise_rms_uv": input_total * 1e6,
        "density_edge_nv": density[-1] * 1e9,
        "rin_share_pct": input_shares["rin"],
        "dac_share_pct": input_shares["dac"],
        "ota1_share_pct": input_shares["ota1"],
        "rppd_output_share_pct": output_shares["rin"] + output_shares["dac"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="int1 input-referred noise from a .noise run")
    parser.add_argument("folder", type=Path, help="run folder holding the deck's raw files")
    args = parser.parse_args(argv)
    # cells.spice is the netlist of the cells that signoff writes into each run folder
    result = figures(args.folder / "int1_noise_totals.raw", args.folder / "int1_noise_spectrum.raw",
                     args.folder / "cells.spice")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    command.run(main)
