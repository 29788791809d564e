import argparse
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from cupfir import command, bitstream

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cupfir.limits.toml"
OWN_ROWS = ROOT / "signoff" / "cupfir.toml"
# the adc rows that the stand-in judges where the kit's cards stop the run
CHECKED_ROWS = ("function_typ", "dc_track", "power_fast", "power_slow", "x1_swing", "x2_swing", "ota_output_low",
                "reset_state", "reset_first_decision", "agreement")
DECK = ROOT / "benches" / "adc.sp"
STOP_DECK = ROOT / "benches" / "comparator_stop.sp"
# int1 is drawn, so the runs outside signoff simulate the netlist that signoff extracts from it
INT1_SCHEMATIC = ".include $ROOT/spice/int1.spice"
INT1_EXTRACTED = ROOT / "build" / "pex" / "int1.spice"
CELLS = ["bias", "capbank", "comparator", "dac_unit", "ota", "ota2"]
KIT = "ihp-sg13g2"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
LV_FILES = [
    "cornerMOSlv.lib",
    "sg13g2_moslv_mod.lib",
    "sg13g2_moslv_parm.lib",
    "sg13g2_moslv_mismatch.lib",
    "sg13g2_moslv_mod_mismatch.lib",
    "sg13g2_moslv_stat.lib",
]
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)", re.IGNORECASE | re.MULTILINE)
SWIGATE = re.compile(r"(swigate\s*=\s*)1\.0\b", re.IGNORECASE)
FAILED = re.compile(r"timestep too small|aborted|error|fatal", re.IGNORECASE)
DESCRIPTION = "adc testbench on a copy of the sg13_lv cards with the gate current off"


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / KIT).is_dir():
        raise ValueError(f"kit {KIT} not found under PDK_ROOT={pdk_root}")
    return Path(pdk_root) / KIT


# The kit's PSP cards carry swigate = 1. The gate current is picoamperes at our biases, but it makes
# ngspice stop with 'timestep too small' while the StrongARM regenerates.
def gate_current_off(text):
    changed, count = SWIGATE.subn(r"\g<1>0.0", text)
    if count == 0:
        raise ValueError("no swigate = 1.0 in the parameter cards")
    values = re.findall(r"swigate\s*=\s*(\S+)", changed, re.IGNORECASE)
    if any(value != "0.0" for value in values):
        raise ValueError("a swigate value other than 1.0 is left in the parameter cards")
    return changed, count


# A relative include would silently load the kit's own file through the source path.
def absolute_includes(text, own_folder, kit_folder):
    def target(match):
        name = match.group(2)
        if "/" in name:
            raise ValueError(f"unexpected include path {name}")
        folder = own_folder if name in LV_FILES else kit_folder
        return match.group(1) + str(folder / name)
    return INCLUDE.sub(target, text)


def write_models(out):
    kit_folder = kit_root() / "libs.tech" / "ngspice" / "models"
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    switched = 0
    for name in LV_FILES:
        text = (kit_folder / name).read_text()
        if name == "sg13g2_moslv_parm.lib":
            text, switched = gate_current_off(text)
        (out / name).write_text(absolute_includes(text, out, kit_folder))
    return switched


def corner_settings(name, limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise ValueError(f"corner {name} is not in {limits.name}")
    return corners[name]


def row_limits(names=CHECKED_ROWS, files=(LIMITS, OWN_ROWS)):
    """Each adc row that the stand-in judges: its figure, bound, sense, corners, modes and stretch."""
    rows = {}
    for path in files:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if spec["name"] in names:
                    sense = "max" if "max" in spec else "min"
                    modes = spec.get("at", {}).get("mode", [0, 1])
                    rows[spec["name"]] = {
                        "figure": spec["figure"].split(".", 1)[1], "bound": float(spec[sense]), "sense": sense,
                        "corners": spec.get("corners"), "modes": [int(mode) for mode in np.atleast_1d(modes)],
                        "stretch": bool(spec.get("stretch", False))}
    missing = [name for name in names if name not in rows]
    if missing:
        raise ValueError(f"no row {', '.join(missing)} in the configuration")
    return rows


def judge(figures, rows, corner, mode):
    """A line for each row that applies at this corner and mode, and whether every binding one was met."""
    lines, met = [], True
    for name, row in rows.items():
        if (row["corners"] is not None and corner not in row["corners"]) or mode not in row["modes"]:
            continue
        if row["figure"] not in figures:
            raise ValueError(f"the run printed no {row['figure']} for row {name}")
        value = figures[row["figure"]]
        held = value <= row["bound"] if row["sense"] == "max" else value >= row["bound"]
        verdict = "met" if held else ("missed, stretch" if row["stretch"] else "MISSED")
        met = met and (held or row["stretch"])
        lines.append(f"{name} {verdict}: {row['figure']} = {value:.4g} ({row['sense']} {row['bound']:g})")
    return lines, met


def header(corner, mode, models):
    kit_folder = kit_root() / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    lines = [
        f"* {corner['name']} corner, mode {mode}, sg13_lv cards from {models.resolve()}",
        f".lib {models.resolve() / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {kit_folder / 'cornerMOShv.lib'} mos_{process}",
        f".lib {kit_folder / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
        f".lib {kit_folder / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}",
        f".lib {kit_folder / 'cornerHBT.lib'} hbt_{corner.get('hbt', 'typ')}",
        f".lib {kit_folder / 'cornerDIO.lib'} dio_{process}",
        f".include {kit_folder / 'sg13g2_bondpad.lib'}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param mode={mode}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    lines.append(f".include {kit_root() / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}")
    for cell in CELLS:
        netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not netlist.is_file():
            raise ValueError(f"missing netlist {netlist.relative_to(ROOT)}; run make build")
        lines.append(f".include {netlist}")
    return lines


def write_run(corner, mode, models, folder, deck=DECK, params=None, option=None):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {osdi / name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    text = deck.read_text()
    if INT1_SCHEMATIC in text:
        if not INT1_EXTRACTED.is_file():
            raise ValueError(f"missing {INT1_EXTRACTED.relative_to(ROOT)}; run make extract")
        text = text.replace(INT1_SCHEMATIC, f".include {INT1_EXTRACTED}")
    title, *body = text.replace("$ROOT", str(ROOT)).splitlines()
    if option is not None:
        tran = [number for number, line in enumerate(body) if line.lower().startswith(".tran")]
        if len(tran) != 1:
            raise ValueError(f"{deck.name} has {len(tran)} .tran lines, expected one")
        body.insert(tran[0], f".option {option}")
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    lines = [title] + header(corner, mode, models) + extra + body
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return status.returncode, (folder / "run.log").read_text()


def check_log(text):
    failed = [line for line in text.splitlines() if FAILED.search(line)]
    if failed:
        raise ValueError("ngspice failed: " + failed[0].strip())


def measures(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# The adc deck runs on the copy with gear at the deck's own tolerance: with the deck's trapezoidal
# rule the copy stopped the slow-corner fast-mode run too (transient stop notes).
RUN_OPTION = "method=gear"


def run(name, models, folder):
    """The adc deck on the copy, its figures, and a note of the option that it ran with."""
    corner_name, _, mode = name.rpartition("_mode_")
    if mode not in ("0", "1"):
        raise ValueError(f"run name {name} is not CORNER_mode_0 or CORNER_mode_1")
    notes = [f"# the deck with .option {RUN_OPTION} on the copy"]
    write_run(corner_settings(corner_name), int(mode), models, folder, option=RUN_OPTION)
    status, text = simulate(folder)
    if status != 0:
        raise ValueError(f"ngspice exited with {status}")
    check_log(text)
    figures = measures(text)
    for needed in ("power_mw", "x1p_max_v", "x2p_max_v", "output_min_v"):
        if needed not in figures:
            raise ValueError(f"ngspice printed no {needed}")
    figures.update((name, float(value)) for name, value in bitstream.figures(folder / "adc_wave.txt"))
    # imported here, because the model bench imports this module
    from cupfir import agreement
    figures.update(agreement.figures(folder))
    return figures, notes


def stop_time(text):
    """Simulated time at which ngspice gave up, or None for a run that went through."""
    match = re.search(r"timestep too small; time = ([-+0-9.eE]+)", text, re.IGNORECASE)
    if match:
        return float(match.group(1))
    check_log(text)
    if "No. of Data Rows" not in text:
        raise ValueError("ngspice neither finished nor reported a time step too small")
    return None


def stopped_runs(signoff_runs, runs, wave_name="adc_wave.txt"):
    """The runs that the stand-in must cover: those that signoff's run on the kit's cards did not
    finish (stopped, crashed or never started), read from signoff's run folders."""
    needed = []
    for name in runs:
        log = signoff_runs / name / "run.log"
        wave = signoff_runs / name / wave_name
        if not log.is_file() or not wave.is_file():
            needed.append(name)
            continue
        try:
            if stop_time(log.read_text()) is not None:
                needed.append(name)
        except ValueError:
            needed.append(name)
    return needed


def stimulus(period=78.125e-9, decisions=2000, seed=7):
    """Differential input sources for the comparator alone, one 100 ps step a cycle."""
    generator = np.random.default_rng(seed)
    size = 0.2e-3 * 50.0 ** generator.random(decisions)
    difference = np.where(generator.random(decisions) < 0.5, -size, size)
    lines = []
    for name, sign in (("vinp", 0.5), ("vinn", -0.5)):
        points = [f"0 {0.4 + sign * difference[0]:.7f}"]
        for cycle in range(1, decisions):
            start = cycle * period - period / 4
            points.append(f"{start:.5e} {0.4 + sign * difference[cycle - 1]:.7f}")
            points.append(f"{start + 100e-12:.5e} {0.4 + sign * difference[cycle]:.7f}")
        source = "inp_source" if name == "vinp" else "inn_source"
        lines.append(f"{name} {source} 0 pwl(")
        lines += [f"+ {point}" for point in points]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def reproduce(models, out):
    """The comparator alone at the slow corner, on the kit's cards and on the copy."""
    period = 78.125e-9
    kit_folder = kit_root() / "libs.tech" / "ngspice" / "models"
    stops = {}
    for name, folder in (("kit", kit_folder), ("gate current off", models)):
        run_folder = out / name.replace(" ", "_")
        write_run(corner_settings("slow"), 1, folder, run_folder, deck=STOP_DECK)
        (run_folder / "stimulus.spice").write_text(stimulus(period))
        _, text = simulate(run_folder)
        stops[name] = stop_time(text)
        reached = "all 2000" if stops[name] is None else f"{int(stops[name] // period)}"
        print(f"{name}: {reached} decisions" + ("" if stops[name] is None else f", stopped at {stops[name] * 1e6:.4f} us"))
    return stops["kit"] is not None and stops["gate current off"] is None


def wave_readings(path):
    time, clock, bs, vin, vref, vdd = bitstream.read_wave(path)[:6]
    bits, readings = bitstream.level_readings(time, clock, bs, vin, vref, bitstream.supply_level(vdd))
    return bits, {(start, end): (applied, reading) for start, end, applied, reading in readings}


def compare(kit_wave, copy_wave):
    """Level readings that both runs completed over the same samples, and the first bit that differs."""
    kit_bits, kit_levels = wave_readings(kit_wave)
    copy_bits, copy_levels = wave_readings(copy_wave)
    common = sorted(set(kit_levels) & set(copy_levels))
    rows = [(window, kit_levels[window][0], kit_levels[window][1], copy_levels[window][1]) for window in common]
    length = min(len(kit_bits), len(copy_bits))
    differ = np.nonzero(kit_bits[:length] != copy_bits[:length])[0]
    return rows, (int(differ[0]) if len(differ) else None), length


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    commands = parser.add_subparsers(dest="command", required=True)
    models = commands.add_parser("models", help="write the sg13_lv cards with swigate = 0")
    models.add_argument("--out", type=Path, required=True)
    runner = commands.add_parser("run", help="run the adc deck on the copy")
    runner.add_argument("--run", required=True, help="CORNER_mode_M")
    runner.add_argument("--models", type=Path, required=True)
    runner.add_argument("--out", type=Path, required=True)
    stop = commands.add_parser("stop", help="reproduce the stop with the comparator alone")
    stop.add_argument("--models", type=Path, required=True)
    stop.add_argument("--out", type=Path, required=True)
    choose = commands.add_parser("stopped", help="print the runs that signoff's run on the kit's cards did not finish")
    choose.add_argument("--signoff", type=Path, required=True, help="signoff's run folders of one bench")
    choose.add_argument("--wave", default="adc_wave.txt", help="the wave file that a finished run writes")
    choose.add_argument("runs", nargs="+", help="CORNER_mode_M")
    agreement = commands.add_parser("compare", help="compare an adc wave of the kit's cards with one of the copy")
    agreement.add_argument("kit_wave", type=Path)
    agreement.add_argument("copy_wave", type=Path)
    args = parser.parse_args(argv)

    if args.command == "compare":
        rows, first, length = compare(args.kit_wave, args.copy_wave)
        for (start, end), applied, kit, copy in rows:
            print(f"samples {start}-{end}: applied {applied:.5f}, kit {kit:.5f}, gate current off {copy:.5f}, "
                  f"difference {abs(kit - copy) * 100:.4f} %FS")
        same = length if first is None else first
        print(f"bitstreams equal for the first {same} of {length} common samples")
        return 0

    if args.command == "stopped":
        if not args.signoff.is_dir():
            raise ValueError(f"no signoff runs in {args.signoff}; run make signoff first")
        print(" ".join(stopped_runs(args.signoff, args.runs, args.wave)))
        return 0

    if args.command == "stop":
        reproduced = reproduce(args.models, args.out)
        print("the kit's cards stop and the copy runs through" if reproduced else "stop NOT reproduced")
        return 0 if reproduced else 1

    if args.command == "models":
        count = write_models(args.out)
        print(f"{count} sg13_lv model cards with swigate = 0 in {args.out}")
        return 0

    figures, notes = run(args.run, args.models, args.out)
    corner_name, _, mode = args.run.rpartition("_mode_")
    verdicts, met = judge(figures, row_limits(), corner_name, int(mode))
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += notes + [f"# {verdict} at {args.run}, extracted int1, sg13_lv gate current off" for verdict in verdicts]
    (args.out / "figures.txt").write_text("\n".join(lines) + "\n")
    print(f"{args.run}: " + ", ".join(lines[:len(figures)]))
    print("\n".join(lines[len(figures):]))
    return 0 if met else 1


if __name__ == "__main__":
    command.run(main)
