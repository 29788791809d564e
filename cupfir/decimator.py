import argparse
import json
import math
import os
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cupfir import command

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cupfir_sinc3.sv"
BENCH = ROOT / "benches" / "decimator_tb.sv"
RESET_BENCH = ROOT / "benches" / "decimator_reset_tb.sv"
MODEL = ROOT / "model" / "cupfir_model.sv"
FLOW_FILES = ROOT / "flow" / "decimator"
CORNERS = ("slow", "fast")
# global density and coverage rules hold for the whole die after fill, not for a block
DENSITY_RULE = re.compile(r"density|coverage", re.IGNORECASE)
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


# FIGURES FROM LOGS AND REPORTS
def read_count(text, name):
    """The one count printed as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{name}: expected one value, found {len(values)}")
    if not values[0].isdigit():
        raise ValueError(f"{name}: not a count: {values[0]}")
    return int(values[0])


def worst_slack(text, kind):
    """OpenSTA's 'worst slack max|min X' in ns."""
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"worst {kind} slack: expected one value, found {len(values)}")
    value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"worst {kind} slack is {values[0]}: no constrained path")
    return value


def worst_over_corners(slacks):
    """The least slack of {corner: slack} and its corner."""
    if not slacks:
        raise ValueError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def route_violations(metrics):
    """Detailed-route DRC errors and antenna violations from the route step's metrics."""
    missing = [key for key in ROUTE_METRICS if key not in metrics]
    if missing:
        raise ValueError(f"route metrics lack {', '.join(missing)}")
    values = [metrics[key] for key in ROUTE_METRICS]
    if any(not isinstance(value, int) or value < 0 for value in values):
        raise ValueError(f"route metrics are not counts: {values}")
    return sum(values)


def drc_markers(text):
    """Markers of KLayout's report, as (counted, density), with density rules apart."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ValueError(f"unreadable KLayout report: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None:
        raise ValueError("not a KLayout report database")
    descriptions = {}
    for category in root.iter("category"):
        descriptions[category.findtext("name")] = category.findtext("description") or ""
    counted = 0
    density = 0
    for item in root.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise ValueError(f"marker of unknown rule {name}")
        if DENSITY_RULE.search(descriptions[name]):
            density += 1
        else:
            counted += 1
    return counted, density


# SIMULATION
def run(arguments, log, cwd=None, env=None):
    with open(log, "w") as output:
        result = subprocess.run(arguments, stdout=output, stderr=subprocess.STDOUT, cwd=cwd, env=env)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise ValueError(f"{arguments[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return Path(log).read_text()


def simulate(sources, top, out):
    for source in sources:
        if not Path(source).is_file():
            raise ValueError(f"missing source {source}")
    binary = out / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)], out / f"{top}_compile.log")
    return run(["vvp", "-n", str(binary)], out / f"{top}.log")


def reset_test(out, rtl=RTL):
    out.mkdir(parents=True, exist_ok=True)
    return read_count(simulate([rtl, RESET_BENCH], "decimator_reset_tb", out), "unknown_outputs")


def model_bench(out, model, rtl=RTL):
    out.mkdir(parents=True, exist_ok=True)
    return read_count(simulate([rtl, model, BENCH], "decimator_tb", out), "failures")


# FLOW
def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise ValueError(f"no OpenROAD flow at FLOW_HOME={home}")
    return Path(home)


def flow(out):
    home = flow_home()
    out = out.resolve() / "orfs"
    design = out / "design"
    if out.exists():
        shutil.rmtree(out)
    design.mkdir(parents=True)
    for path in [*FLOW_FILES.iterdir(), RTL]:
        shutil.copy(path, design)

    # one thread for every tool
    make = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={design / 'config.mk'}",
            f"WORK_HOME={out}", "NUM_CORES=1"]
    start = time.monotonic()
    run([*make, "finish"], out / "flow.log", cwd=out)
    run([*make, "drc"], out / "drc.log", cwd=out)
    seconds = time.monotonic() - start

    settings = run([*make, "-s", *[f"print-{name}" for name in
                    ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")]],
                   out / "settings.log", cwd=out)
    values = dict(re.findall(r"^(\w+): (.*)$", settings, re.MULTILINE))
    results = Path(values["RESULTS_DIR"])
    reports = Path(values["REPORTS_DIR"])

    setup = {}
    hold = {}
    for corner in CORNERS:
        env = dict(os.environ,
                   DECIMATOR_LIBERTY=values[f"{corner.upper()}_LIB_FILES"],
                   DECIMATOR_ODB=str(results / "6_final.odb"),
                   DECIMATOR_SDC=str(design / "constraint.sdc"),
                   DECIMATOR_SPEF=str(results / "6_final.spef"))
        report = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(design / "timing.tcl")],
                     out / f"timing_{corner}.log", env=env)
        setup[corner] = worst_slack(report, "max")
        hold[corner] = worst_slack(report, "min")

    metrics = json.loads((Path(values["LOG_DIR"]) / "5_2_route.json").read_text())
    counted, density = drc_markers((reports / "6_drc.lyrdb").read_text())
    return {
        "setup": worst_over_corners(setup),
        "hold": worst_over_corners(hold),
        "route": route_violations(metrics),
        "drc": counted,
        "density": density,
        "seconds": seconds,
    }


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description="sinc3 decimator: Icarus benches and the OpenROAD flow")
    parser.add_argument("step", choices=["sim", "flow"])
    parser.add_argument("--out", type=Path, help="working folder (default $SIGNOFF_DIR)")
    parser.add_argument("--model", type=Path, default=MODEL, help="the modulator model")
    parser.add_argument("--rtl", type=Path, default=RTL)
    args = parser.parse_args(argv)
    out = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator" / args.step)

    # the reset test needs no model, so its figure is printed even when the model is missing
    if args.step == "sim":
        print(f"unknown_outputs = {reset_test(out, args.rtl)}", flush=True)
        print(f"model: {shown(args.model)}")
        print(f"failures = {model_bench(out, args.model, args.rtl)}")
        return 0

    figures = flow(out)
    print(f"flow run time: {figures['seconds']:.0f} s on one thread")
    print(f"setup worst at {figures['setup'][1]}, hold worst at {figures['hold'][1]}")
    print(f"routing violations {figures['route']}, DRC markers {figures['drc']}, "
          f"density markers left out {figures['density']}")
    print(f"setup_slack_ns = {figures['setup'][0]:.4f}")
    print(f"hold_slack_ns = {figures['hold'][0]:.4f}")
    print(f"violations = {figures['route'] + figures['drc']}")
    return 0


if __name__ == "__main__":
    command.run(main)
