#!/usr/bin/env python3
"""DLL controller through the kit's OpenROAD flow, with slack, route violations and power."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "controller"
PLATFORM = "ihp-sg13g2"
NICKNAME = "controller"
CORES = 1
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
ASSUMED = "clock at 520.8 MHz, 0.1 transitions per cycle on early, late and harmonic, en and rst_n held high"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
RECORD = DESIGN / "power_mw.txt"


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def number(pattern, text, source):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise FlowError(f"no match for {pattern!r} in {source}")
    value = float(match.group(1))
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{source}: {match.group(0).strip()} is not a real figure")
    return value


def flow(work):
    home = work / "orfs"
    shutil.rmtree(home, ignore_errors=True)
    home.mkdir(parents=True)
    log_dir = home / "logs" / PLATFORM / NICKNAME / "base"

    # stop at the final report: the merged gds and metal fill add nothing here
    run(
        [
            "make", "-C", os.environ["FLOW_HOME"],
            f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
            f"WORK_HOME={home}",
            f"NUM_CORES={CORES}",
            str(log_dir / "6_report.log"),
        ],
        work / "flow.log",
    )
    return home


def corner(work, results, name, script="corner.tcl", extra=None, label=None):
    library = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / LIBRARIES[name]
    env = dict(
        os.environ,
        CONTROLLER_LIBERTY=str(library),
        CONTROLLER_NETLIST=str(results / "6_final.v"),
        CONTROLLER_SPEF=str(results / "6_final.spef"),
        CONTROLLER_SDC=str(DESIGN / "constraint.sdc"),
        **(extra or {}),
    )
    for path in ("CONTROLLER_NETLIST", "CONTROLLER_SPEF"):
        read(Path(env[path]))
    log = work / f"sta_{label or name}.log"
    run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(DESIGN / script)], log, env)
    return read(log), log


def simulate(work, results):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    vcd = work / "controller_lock.vcd"
    vcd.unlink(missing_ok=True)
    image = work / "activity.vvp"
    run(
        [
            "iverilog", "-g2012", "-s", "controller_activity", f'-DVCD_FILE="{vcd}"', "-o", str(image),
            str(DESIGN / "activity_tb.v"), str(results / "6_final.v"),
            *(str(models / name) for name in CELL_MODELS),
        ],
        work / "activity_compile.log",
    )
    log = work / "activity.log"
    run(["vvp", "-n", str(image)], log)
    text = read(log)
    if "error:" in text:
        raise FlowError(f"{log}: {text.strip().splitlines()[-1]}")
    cycles = int(number(r"^window_cycles = (\d+)", text, log.name))
    changes = int(number(r"^output_changes = (\d+)", text, log.name))
    if changes:
        raise FlowError(f"{log}: outputs changed {changes} times in the locked window")
    read(vcd)
    return vcd, cycles


def power(work, results, vcd=None):
    extra = {"CONTROLLER_VCD": str(vcd)} if vcd else {}
    label = "typ_lock" if vcd else "typ_assumed"
    text, log = corner(work, results, "typ", "power.tcl", extra, label)
    total = number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, log.name)

    # a clock pin behind a gate that keeps the clock's own activity would
    # count the stopped tree as running, so the simulation is not trusted then.
    pins = re.findall(r"^clock_pin (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    if not pins:
        raise FlowError(f"no register clock pins in {log}")
    if vcd:
        gated = [pin for pin in pins if "lgcp" not in pin[1]]
        stale = [pin[0] for pin in gated if pin[2] != "vcd"]
        if stale:
            raise FlowError(f"{log}: clock pins without simulated activity: {' '.join(stale[:5])}")
    return total, len(pins)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", action="store_true", help=f"write the typical power to {RECORD.relative_to(ROOT)}")
    options = parser.parse_args()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if name not in os.environ:
            raise FlowError(f"{name} is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    home = flow(work)
    results = home / "results" / PLATFORM / NICKNAME / "base"
    logs = home / "logs" / PLATFORM / NICKNAME / "base"

    # detailed-route violations from the router's own metrics
    route = json.loads(read(logs / "5_2_route.json"))
    if "detailedroute__route__drc_errors" not in route:
        raise FlowError(f"no violation count in {logs / '5_2_route.json'}")
    violations = int(route["detailedroute__route__drc_errors"])

    # cells and area of the routed block, fill cells aside
    final = json.loads(read(logs / "6_report.json"))
    try:
        cells = int(final["finish__design__instance__count"])
        area = float(final["finish__design__instance__area"])
    except KeyError as missing:
        raise FlowError(f"no {missing} in {logs / '6_report.json'}")

    # slack comes from a fresh OpenSTA run on the final netlist and SPEF with
    # one corner's Liberty loaded, not from the flow's mixed-corner session.
    slack = {}
    for name in ("slow", "fast"):
        text, log = corner(work, results, name)
        setup = number(r"^setup_ns = (\S+)", text, log.name)
        hold = number(r"^hold_ns = (\S+)", text, log.name)
        slack[name] = min(setup, hold)
        print(f"setup_{name}_ns = {setup:.3f}")
        print(f"hold_{name}_ns = {hold:.3f}")

    # power from a gate-level run in steady lock, and at the assumed activity
    vcd, cycles = simulate(work, results)
    simulated, clock_pins = power(work, results, vcd)
    assumed, _ = power(work, results)

    print(f"slack_slow_ns = {slack['slow']:.3f}")
    print(f"slack_fast_ns = {slack['fast']:.3f}")
    print(f"drc_violations = {violations}")
    print(f"power_mw = {simulated * 1e3:.5f}")
    print(
        f"note: power at typical Liberty with every pin's activity from an Icarus run of the routed netlist, "
        f"{cycles} cycles at 520.8 MHz in steady lock (early 0, late 1, harmonic 1), "
        f"{clock_pins} register clock pins included"
    )
    print(f"power_assumed_mw = {assumed * 1e3:.5f}")
    print(f"note: power_assumed_mw at typical Liberty with {ASSUMED}, and every clock pin toggling each cycle")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")

    if options.record:
        RECORD.write_text(
            "generated by python3 scripts/flow.py --record from the routed controller\n"
            f"power_mw = {simulated * 1e3:.5f}\n"
        )
        print(f"recorded {RECORD.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
