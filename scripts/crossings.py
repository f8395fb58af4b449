#!/usr/bin/env python3
"""Shortest bench of each block at the crossing corners, run outside signoff."""
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from corner_header import case_header  # noqa: E402
from measure import pulse  # noqa: E402
from measure.deck import set_params  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata  # noqa: E402

LIMITS = ROOT / "signoff" / "weaveedge.limits.toml"
CONFIG = ROOT / "signoff" / "weaveedge.toml"
LEVELS = {"weaveedge.spice", "dll.spice", "controller.spice"}
WORKERS = 2


@dataclass(frozen=True)
class Case:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def header(self):
        return case_header(self.process, self.vdd, self.temp, self.res, self.cap)


# ss at 1.08 V and 0 C with wcs passives is the sign-off corner ss_cold, so the
# crossing takes the opposite passives there
CASES = [
    Case("ss_cold_bcs", "ss", 1.08, 0, "bcs", "bcs"),
    Case("ff_hot", "ff", 1.08, 85),
    Case("sf", "sf", 1.2, 27),
    Case("fs", "fs", 1.2, 27),
    Case("ss_hot_bcs", "ss", 1.08, 85, "bcs", "bcs"),
    Case("ff_cold_wcs", "ff", 1.32, 0, "wcs", "wcs"),
]
SS_COLD = Case("ss_cold", "ss", 1.08, 0, "wcs", "wcs")
TRANSISTOR_CASES = ("ss_cold_bcs", "ff_hot", "sf", "fs")
ALL_CASES = tuple(case.name for case in CASES)

# fire cycle, first lobe negative, high range, in the order the fire_line deck triggers them
FIRE_LINE_PULSES = [(4, False, True), (6, True, True), (8, False, False), (10, True, False)]
PERIOD = 960e-12
REF_START = 0.5e-9

PULSE_FIGURES = ("lobes", "lobes_hi_pos", "lobes_hi_neg", "lobes_lo_pos", "lobes_lo_neg",
                 "vpp_high_v", "range_ratio_min", "range_ratio_max", "net_area_pct",
                 "bw_ghz", "fc_min_ghz", "fc_max_ghz")


@dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    cases: tuple
    post_figures: tuple = ()
    needs_lock: bool = False


BENCHES = [
    Bench("line_open", ("vctrl_lock_v", "line_delay_ps", "spacing_min_ps", "spacing_max_ps",
                        "ck15_vdd_sensitivity_ps_per_mv", "power_mw"), TRANSISTOR_CASES),
    Bench("pfd_cp", ("vctrl_preset_v", "arm_after_ck8_ps", "arm_spurious_ps", "first_dn_ns",
                     "dn_width_ps", "reset_width_dn_case_ps", "vctrl_step_dn_mv", "loop_gain_dn",
                     "pump_bias_power_mw", "up_width_ps", "reset_width_up_case_ps", "vctrl_step_up_mv",
                     "loop_gain_up", "reset_width_up_ps", "reset_width_dn_ps", "vctrl_drift_aligned_mv"),
          ALL_CASES),
    Bench("line_range", ("least_stage_ps", "least_periods", "full_stage_ps"), ALL_CASES + ("ss_cold",)),
    Bench("fire_disable", ("cancel_vpp_v", "cancel_pullup_min_v", "cancel_gate_min_v", "control_vpp_v",
                           "pullup_hold_ps"), ALL_CASES),
    Bench("ctl_cosim", ("clk_ctl_period_ps", "arm_after_release_cycles", "arm_min_acquire_v",
                        "lock_after_window_cycles", "unlock_after_misses", "relock_after_window_cycles",
                        "restart_after_harmonic_cycles", "lock_after_rearm_cycles"), ("ss_cold_bcs", "ff_hot")),
    Bench("idle", ("current_ua",), ALL_CASES),
    Bench("cp_loop", ("phase_margin_deg", "unity_gain_mhz", "buffer_dc_gain_db", "buffer_offset_mv"), ALL_CASES),
    Bench("fire_line", ("line_delay_ps",), TRANSISTOR_CASES, PULSE_FIGURES, needs_lock=True),
]

# figures judged against a row of another bench's figure
ROW_OF = {
    ("line_open", "spacing_min_ps"): "taps.spacing_min_ps",
    ("line_open", "spacing_max_ps"): "taps.spacing_max_ps",
    ("fire_line", "lobes"): "chip.lobes",
    ("fire_line", "vpp_high_v"): "chip.vpp_high_v",
    ("fire_line", "range_ratio_min"): "chip.range_ratio_min",
    ("fire_line", "range_ratio_max"): "chip.range_ratio_max",
    ("fire_line", "net_area_pct"): "chip.net_area_pct",
    ("fire_line", "bw_ghz"): "chip.bw_ghz",
    ("fire_line", "fc_min_ghz"): "chip.fc_min_ghz",
    ("fire_line", "fc_max_ghz"): "chip.fc_max_ghz",
}

# line range budgets of the design review (R13, R18) by transistor corner, not rows
BUDGETS = {
    ("line_range", "least_stage_ps", "ss"): ("budget R18", None, 102.0),
    ("line_range", "full_stage_ps", "ss"): ("budget R13", None, 50.0),
    ("line_range", "least_stage_ps", "ff"): ("budget R13", 72.0, None),
}

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")
CRASH = re.compile(r"timestep too small|simulation\(s\) aborted|fatal|error on line|"
                   r"could not find a valid modelname|unknown subckt|could not find include file|"
                   r"no such file", re.I)
INCLUDE = re.compile(r"^\.include\s+\"?\$ROOT/([^\"\s]+)\"?", re.I)


@dataclass
class Result:
    bench: str
    case: Case
    status: str = "ok"
    cpu_minutes: float = 0.0
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    design: str = ""


# figure parsing

def parse_figures(text, names):
    """Values of the named `name = value` lines, the last one of each, and a problem per bad name."""
    raw = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.rstrip())
        if match and match.group(1) in names:
            words = match.group(2).split()
            raw[match.group(1)] = words[0] if words else ""
    figures, problems = {}, []
    for name in names:
        if name not in raw:
            problems.append(f"{name}: not printed")
            continue
        try:
            value = float(raw[name])
        except ValueError:
            problems.append(f"{name}: unreadable value {raw[name]!r}")
            continue
        if not math.isfinite(value):
            problems.append(f"{name}: non-finite value {raw[name]!r}")
            continue
        figures[name] = value
    return figures, problems


def crash_reason(returncode, text):
    if returncode != 0:
        return f"ngspice exit status {returncode}"
    match = CRASH.search(text)
    if match:
        line = next(l for l in text.splitlines() if CRASH.search(l))
        return f"ngspice: {line.strip()}"
    return None


# pulse figures of the fire_line waveform

def pulse_figures(path, pulses=FIRE_LINE_PULSES):
    wave = read_wrdata(path)
    measured = []
    for cycle, first_negative, high in pulses:
        start = REF_START + cycle * PERIOD
        # the pulse leaves the bridge 0.7 to 1.7 ns after its ref edge, and the next one fires two cycles later
        window = wave.window(start + 0.2e-9, start + 2 * PERIOD + 0.2e-9)
        measured.append((first_negative, high, window.time, window["vd"]))
    return pulse.pulse_set(measured)


# rows and budgets

def load_rows():
    rows = {}
    for path in (LIMITS, CONFIG):
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
        for spec in specs:
            if "samples" in spec or spec.get("stretch"):
                continue
            rows.setdefault(spec["figure"], []).append(spec)
    return rows


def limit_for(rows, bench, figure, case):
    """(source, min, max) of the row or budget that judges a figure, or None."""
    budget = BUDGETS.get((bench, figure, case.process))
    if budget:
        return budget
    specs = rows.get(ROW_OF.get((bench, figure), f"{bench}.{figure}"))
    if not specs:
        return None
    spec = next((s for s in specs if "corners" not in s), specs[0])
    source = spec["name"]
    if "corners" in spec:
        source += f" ({', '.join(spec['corners'])} only)"
    return source, spec.get("min"), spec.get("max")


def verdict(value, limit):
    if limit is None:
        return ""
    if value is None:
        return "fail"
    _, low, high = limit
    if (low is not None and value < low) or (high is not None and value > high):
        return "miss"
    return "pass"


def limit_text(limit):
    if limit is None:
        return ""
    _, low, high = limit
    if low is not None and high is not None:
        return f"{low:g}" if low == high else f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


# deck building, as scripts/run_deck.sh does it

def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout


class Design:
    """design/ as committed, or as edited. Benches always come from the working tree."""

    def __init__(self, worktree=False):
        self.worktree = worktree
        self.commit = git("rev-parse", "--short", "HEAD").strip()
        self.changed = [line[3:] for line in git("status", "--porcelain", "--", "design").splitlines()]
        self.diff = git("diff", "HEAD", "--", "design") if worktree else ""
        if worktree and self.changed:
            self.label = f"{self.commit} with working-tree changes in {', '.join(self.changed)}"
        else:
            self.label = self.commit

    def read(self, path):
        if self.worktree or not path.startswith("design/"):
            return (ROOT / path).read_text()
        try:
            return git("show", f"HEAD:{path}")
        except subprocess.CalledProcessError:
            raise OSError(f"{path} is not in commit {self.commit}") from None

    def cells(self):
        if self.worktree:
            names = sorted(cell.name for cell in (ROOT / "design").glob("*.spice"))
        else:
            names = sorted(Path(name).name for name in git("ls-tree", "--name-only", "HEAD", "design/").split())
        return "".join(self.read(f"design/{name}") for name in names
                       if name.endswith(".spice") and name not in LEVELS)


def inline(lines, design):
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            out.extend(inline(design.read(match.group(1)).splitlines(True), design))
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return out


def spice_options():
    with open(CONFIG, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options")
    if not options:
        raise RuntimeError(f"{CONFIG} has no [spice] options")
    return f".options {options}\n"


def build_deck(deck, case, params=None, design=None):
    design = design or Design(worktree=True)
    lines = Path(deck).read_text().splitlines(True)
    text = lines[0] + case.header() + ".include cells.spice\n" + spice_options() + "".join(inline(lines[1:], design))
    return set_params(text, params or {})


def run_bench(bench, case, rundir, cells, deck):
    result = Result(bench.name, case)
    try:
        rundir.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                    rundir / ".spiceinit")
        (rundir / "cells.spice").write_text(cells)
        (rundir / "run.sp").write_text(deck)
    except OSError as error:
        result.status = f"not run: {error}"
        return result

    with open(rundir / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=rundir, stdout=log, stderr=subprocess.STDOUT,
                                   env={**os.environ, "PDK": "ihp-sg13g2"})
        # wait4 gives the child's own cpu time, which the pool's other jobs would blur
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    result.cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60

    text = (rundir / "run.log").read_text(errors="replace")
    reason = crash_reason(process.returncode, text)
    if reason:
        result.status = f"crash: {reason}"
    result.figures, result.problems = parse_figures(text, bench.figures)

    if bench.post_figures:
        try:
            found, notes = pulse_figures(rundir / f"{bench.name}.txt")
        except MeasurementError as error:
            found, notes = {}, [str(error)]
        result.figures.update(found)
        result.problems += notes
        result.problems += [f"{name}: no figure" for name in bench.post_figures if name not in found]
    return result


# scheduling

def lock_voltage(results, case):
    for result in results:
        if result.bench == "line_open" and result.case == case and "vctrl_lock_v" in result.figures:
            return result.figures["vctrl_lock_v"]
    return None


def run_all(benches, cases, out, design, earlier=()):
    # every deck is built before the first run, so that edits to design/ during the run cannot mix in
    cells = design.cells()
    decks, results = {}, []
    by_name = {case.name: case for case in cases}
    for bench in benches:
        for name in bench.cases:
            if name in by_name:
                try:
                    decks[(bench.name, name)] = build_deck(ROOT / "benches" / f"{bench.name}.sp", by_name[name],
                                                           design=design)
                except (OSError, RuntimeError, ValueError, MeasurementError) as error:
                    results.append(Result(bench.name, by_name[name], status=f"not run: {error}", design=design.label))
    kept = [r for r in earlier if (r.bench, r.case.name) not in decks]
    results += kept
    ready = [(bench, by_name[name]) for bench in benches if not bench.needs_lock
             for name in bench.cases if (bench.name, name) in decks]
    waiting = [(bench, by_name[name]) for bench in benches if bench.needs_lock
               for name in bench.cases if (bench.name, name) in decks]
    opened = {bench.name for bench, _ in ready}

    def release():
        for bench, case in list(waiting):
            done = [r for r in results if r.bench == "line_open" and r.case == case and r not in kept]
            if "line_open" in opened and not done:
                continue
            waiting.remove((bench, case))
            vctl = lock_voltage(results, case)
            if vctl is None:
                results.append(Result(bench.name, case, status="not run: no line_open lock voltage at this case",
                                      design=design.label))
                continue
            try:
                decks[(bench.name, case.name)] = set_params(decks[(bench.name, case.name)], {"vctl": vctl})
            except MeasurementError as error:
                results.append(Result(bench.name, case, status=f"not run: {error}", design=design.label))
                continue
            ready.append((bench, case))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        running = set()
        release()
        while ready or running:
            while ready and len(running) < WORKERS:
                bench, case = ready.pop(0)
                rundir = out / bench.name / case.name
                print(f"start {bench.name} at {case.name}", flush=True)
                running.add(pool.submit(run_bench, bench, case, rundir, cells, decks[(bench.name, case.name)]))
            finished, running = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                result = future.result()
                result.design = design.label
                results.append(result)
                problems = "; ".join(result.problems) or "all figures"
                print(f"done {result.bench} at {result.case.name}: {result.status}, "
                      f"{result.cpu_minutes:.1f} CPU min, {problems}", flush=True)
            release()
    return results


# records

def read_results(path, benches, cases):
    """Results of an earlier results.csv, for the benches and cases that are not run again."""
    path = Path(path)
    if not path.is_file():
        return []
    known = {bench.name: bench for bench in benches}
    by_name = {case.name: case for case in cases}
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["bench"] not in known or row["case"] not in by_name:
                continue
            key = (row["bench"], row["case"])
            if key not in found:
                found[key] = Result(row["bench"], by_name[row["case"]], row["run_status"],
                                    float(row["cpu_minutes"]), design=row["design"])
            result = found[key]
            if row["value"]:
                result.figures[row["figure"]] = float(row["value"])
            elif row["run_status"] == "ok":
                result.problems.append(f"{row['figure']}: no figure")
    return list(found.values())


def records(results, rows, benches):
    order = {bench.name: bench for bench in benches}
    for result in results:
        bench = order[result.bench]
        for figure in bench.figures + bench.post_figures:
            value = result.figures.get(figure)
            limit = limit_for(rows, bench.name, figure, result.case)
            yield result, figure, value, limit, verdict(value, limit)


def write_csv(path, results, rows, benches):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "case", "process", "vdd", "temp", "res", "cap", "figure", "value",
                         "judged_by", "limit", "verdict", "run_status", "cpu_minutes", "design"])
        for result, figure, value, limit, judged in records(results, rows, benches):
            case = result.case
            writer.writerow([result.bench, case.name, case.process, case.vdd, case.temp, case.res, case.cap,
                             figure, "" if value is None else f"{value:.6g}", limit[0] if limit else "",
                             limit_text(limit), judged or ("fail" if value is None else ""),
                             result.status, f"{result.cpu_minutes:.2f}", result.design])


def cell(value, judged):
    text = "no figure" if value is None else f"{value:.4g}"
    return f"{text} ({judged})" if judged in ("pass", "miss") else text


def write_rst(path, results, rows, benches, cases):
    lines = ["Generated by scripts/crossings.py (make crossings) from the schematic,",
             f"{len(results)} runs in {sum(r.cpu_minutes for r in results):.1f} CPU minutes.", ""]
    table = {(r.bench, r.case.name, figure): (value, limit, judged)
             for r, figure, value, limit, judged in records(results, rows, benches)}
    status = {(r.bench, r.case.name): r for r in results}
    for bench in benches:
        names = [case.name for case in cases if (bench.name, case.name) in status]
        if not names:
            continue
        designs = sorted({status[(bench.name, name)].design for name in names})
        lines += [f"{bench.name}", "~" * len(bench.name), "", f"Design: {'; '.join(designs)}.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - figure", "     - judged by", "     - limit"]
        lines += [f"     - {name}" for name in names]
        for figure in bench.figures + bench.post_figures:
            entries = [table[(bench.name, name, figure)] for name in names]
            limit = next((entry[1] for entry in entries if entry[1]), None)
            lines += [f"   * - {figure}", f"     - {limit[0] if limit else ''}", f"     - {limit_text(limit)}"]
            lines += [f"     - {cell(value, judged)}" for value, _, judged in entries]
        lines.append("")
        for name in names:
            result = status[(bench.name, name)]
            if result.status != "ok" or result.problems:
                lines.append(f"At {name}: {result.status}. {'; '.join(result.problems)}".rstrip(". ") + ".")
                lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="bench name, repeatable (default: all)")
    parser.add_argument("--case", action="append", help="case name, repeatable (default: all)")
    parser.add_argument("--out", default=str(ROOT / "runs" / "crossings"))
    parser.add_argument("--worktree", action="store_true", help="design/ as edited, not as committed")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the earlier results.csv rows of the benches and cases not run now")
    args = parser.parse_args(argv)

    cases = CASES + [SS_COLD]
    benches = [b for b in BENCHES if not args.bench or b.name in args.bench]
    cases = [c for c in cases if not args.case or c.name in args.case]
    unknown = set(args.bench or ()) - {b.name for b in BENCHES} | set(args.case or ()) - {c.name for c in CASES + [SS_COLD]}
    if unknown:
        sys.exit(f"unknown bench or case: {', '.join(sorted(unknown))}")
    if any(b.name == "ctl_cosim" for b in benches) and not (ROOT / "build/rtl/dll_controller").is_file():
        sys.exit("build/rtl/dll_controller is missing, run make rtl first")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    design = Design(args.worktree)
    if design.diff:
        (out / "design.diff").write_text(design.diff)
    rows = load_rows()
    earlier = read_results(out / "results.csv", BENCHES, CASES + [SS_COLD]) if args.reuse else []
    results = run_all(benches, cases, out, design, earlier)
    order = [bench for bench in BENCHES if bench in benches or any(r.bench == bench.name for r in results)]

    write_csv(out / "results.csv", results, rows, order)
    write_rst(out / "results.rst", results, rows, order, CASES + [SS_COLD])

    failed = [r for r in results if r.status != "ok" or r.problems]
    total = sum(r.cpu_minutes for r in results)
    print(f"{len(results)} runs, {total:.1f} CPU minutes, tables in {out}/results.csv and results.rst")
    for result in failed:
        print(f"FAILED {result.bench} at {result.case.name}: {result.status}; {'; '.join(result.problems)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
