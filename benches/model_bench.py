"""Spectrum model against the top level's pulse at one corner, the model bench of signoff."""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, pulse  # noqa: E402
from measure.deck import set_params  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata  # noqa: E402
from model import mask, wavelet  # noqa: E402
from model.parameters import Parameters  # noqa: E402

PERIOD = 960e-12
REF_START = 0.5e-9
# fire_line's pulses as (cycle, first lobe negative, high range)
PATH_PULSES = [(4, False, True), (6, True, True), (8, False, False), (10, True, False)]
TOP_CYCLE = 15
CPU_SECONDS = {}


class SimulationError(RuntimeError):
    """An ngspice run that ended without its results."""


def cycle_start(cycle):
    return REF_START + cycle * PERIOD


def pulse_window(wave, cycle):
    # the last lobe ends up to about 1.7 ns after the firing cycle's ref edge at tt, so the window runs into the next cycle
    start, stop = cycle_start(cycle) - 0.1e-9, cycle_start(cycle + 1) + 0.8e-9
    if wave.time[0] > start or wave.time[-1] < stop:
        raise MeasurementError(f"the run ends before the pulse window of cycle {cycle} closes")
    return wave.window(start, stop)


def simulate(run, deck, params, output):
    """One deck under the corner's header and cells, with its .param lines set; returns the log's figures."""
    lines = (ROOT / deck).read_text().splitlines(True)
    body = "".join(lines[1:]).replace("$ROOT", str(ROOT))
    text = (lines[0] + f".include {os.environ['SIGNOFF_HEADER']}\n"
            + f".include {os.environ['SIGNOFF_NETLIST']}\n" + set_params(body, params))
    name = Path(deck).stem
    (run / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                              env={**os.environ, "PDK": "ihp-sg13g2"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    log_text = (run / f"{name}.log").read_text()
    if done.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|doAnalyses", log_text, re.M):
        raise SimulationError(f"{deck} failed; see {run / (name + '.log')}")
    if output and not (run / output).is_file():
        raise SimulationError(f"{deck} wrote no {output}; see {run / (name + '.log')}")
    return {key: float(value) for key, value in
            re.findall(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", log_text, re.M)}


def figure(found, name, deck):
    if name not in found:
        raise SimulationError(f"{deck} printed no {name}")
    return found[name]


def line_taps(path, vdd):
    """Tap edges of the second cycle launched into the open line, or None if one is missing."""
    wave = read_wrdata(path)
    taps = [wave[f"v(xdll.p{tap})"] for tap in range(17)]
    launch = edges.crossings(wave.time, taps[0], vdd / 2)
    if launch.size < 2:
        raise MeasurementError("the open line launched fewer than two ck0 edges")
    try:
        return edges.launched_taps(wave.time, taps, vdd / 2, launch[0]), wave
    except MeasurementError:
        return None, wave


def trim(run, vdd, low=0.3, tolerance_ps=2.0, runs=8):
    """vctrl that makes the open line one period long, by a secant search kept inside its bracket.

    The delay falls as vctrl rises, and a line whose ck16 edge is missing counts as too long.
    """
    high = vdd
    tried = []
    # start near where the line locks at this process, from about 0.44 V at ff_cold to 0.9 V at ss_cold;
    # the search ends at the same voltage from any start, in fewer runs
    guess = 0.85 if os.environ.get("SIGNOFF_PROCESS") == "ss" else 0.5
    for _ in range(runs):
        simulate(run, "benches/dll_open.sp", {"vctl": guess}, "dll_open.txt")
        times, wave = line_taps(run / "dll_open.txt", vdd)
        error = None if times is None else (times[-1] - times[0] - PERIOD) * 1e12
        if error is not None and abs(error) < tolerance_ps:
            return guess, times, wave
        if error is None or error > 0:
            low = guess
        else:
            high = guess
        if error is not None:
            tried.append((guess, error))
        if len(tried) >= 2 and tried[-1][1] != tried[-2][1]:
            (v0, e0), (v1, e1) = tried[-2], tried[-1]
            guess = v1 - e1 * (v1 - v0) / (e1 - e0)
        else:
            guess = guess + 0.25 if error is None or error > 0 else guess - 0.1
        if not low < guess < high:
            guess = 0.5 * (low + high)
    raise MeasurementError(f"the open line did not reach one period within {runs} runs: {tried}")


def path_profile(path, vdd):
    """Edge offsets from their taps and transitions (high range), and lobe heights in each range."""
    wave = read_wrdata(path)
    offsets, transitions, heights = [], [], {"high": [], "low": []}
    for cycle, first_negative, high in PATH_PULSES:
        window = pulse_window(wave, cycle)
        profile = pulse.edge_profile(window.time, window["vd"])
        heights["high" if high else "low"].append(profile.heights)
        if not high:
            continue
        taps = []
        for tap, instant in zip(wavelet.EDGE_TAPS, profile.instants):
            rises = edges.crossings(wave.time, wave[f"v(xdll.p{tap})"], vdd / 2)
            rises = rises[(rises > cycle_start(cycle)) & (rises < instant)]
            if rises.size == 0:
                raise MeasurementError(f"no ck{tap} edge ahead of edge at {instant:.4g} s")
            taps.append(rises[-1])
        offsets.append(profile.instants - np.array(taps))
        transitions.append(profile.transitions)
    return (np.mean(offsets, axis=0) * 1e12, np.mean(transitions, axis=0) * 1e12,
            {name: np.mean(values, axis=0) for name, values in heights.items()})


def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                run / ".spiceinit")

    # line trimmed to one period
    vctl, times, wave = trim(run, vdd)
    intervals = edges.tap_intervals(times)
    slope = abs(edges.slope_at(wave.time, wave["v(xdll.p8)"], times[8]))
    show("vctrl_lock_v", vctl)
    show("line_delay_ps", (times[-1] - times[0]) * 1e12)

    # jitter from one stage's noise at its switching point
    found = simulate(run, "benches/stage_noise.sp", {"vctl": vctl}, None)
    stage_ps = figure(found, "onoise_total_v", "stage_noise") / slope * 1e12
    # stages add their jitter within the cycle, so tap k carries sqrt(k + 1) stages' worth
    jitter_ps = stage_ps * np.sqrt(np.mean(np.array(wavelet.EDGE_TAPS) + 1.0))
    show("stage_jitter_ps", stage_ps)
    show("jitter_rms_ps", jitter_ps)
    print("note: jitter is an estimate from .noise of one stage at its switching point over 1 MHz to 200 GHz, "
          "because ngspice has no periodic noise analysis")

    # pulse path behind the open line
    simulate(run, "benches/fire_line.sp", {"vctl": vctl}, "fire_line.txt")
    try:
        offsets, transitions, heights = path_profile(run / "fire_line.txt", vdd)
    except MeasurementError as error:
        print(f"note: no model parameters from the pulse path, so the top level is not run: {error}")
        return 0
    params = Parameters(tuple(intervals * 1e12), tuple(offsets), tuple(transitions),
                        {name: tuple(values) for name, values in heights.items()}, float(jitter_ps))
    (run / "model_parameters.json").write_text(params.to_json())

    low, high, centre, width = wavelet.band(params)
    show("fc_model_ghz", centre / 1e9)
    show("bw_model_ghz", width / 1e9)
    show("inband_pct", wavelet.inband_pct(params))
    for level in ("high", "low"):
        margin, at = mask.margin_db(params, level)
        show(f"mask_margin_{level}_db", margin)
        print(f"note: the {level} range comes closest to the indoor mask at {at / 1e9:.3f} GHz")

    # top level with its loop closed
    simulate(run, "benches/model_top.sp", {"vctl": vctl}, "top.txt")
    try:
        top = pulse_window(read_wrdata(run / "top.txt"), TOP_CYCLE)
        show("top_lobes", pulse.lobe_count(top.time, top["vd"], first_negative=False))
        measured = pulse.band_10db(top.time, top["vd"])[2]
    except MeasurementError as error:
        print(f"note: no transistor pulse from the top level: {error}")
        return 0
    show("fc_transistor_ghz", measured / 1e9)
    show("fc_error_pct", 100 * abs(centre - measured) / measured)
    return 0


def report_cpu():
    spent = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in CPU_SECONDS.items())
    print(f"note: ngspice cpu time {spent}")


if __name__ == "__main__":
    try:
        status = main()
        report_cpu()
        sys.exit(status)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
