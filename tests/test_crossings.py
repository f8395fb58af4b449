import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import corner_header  # noqa: E402
import crossings  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402
from signals import wavelet  # noqa: E402

CASES = Path(__file__).parent / "cases"
SS = crossings.Case("ss_test", "ss", 1.08, 0, "bcs", "bcs")
FF = crossings.Case("ff_test", "ff", 1.08, 85)


def fire_line_file(path, swap=(), heights=(0.5, 0.5, 0.25, 0.25), quiet=False):
    """vd of the four fire_line pulses, each 0.8 ns into its firing cycle."""
    total = np.zeros(int(12.2e-9 / 0.25e-12))
    time = None
    for index, (cycle, first_negative, _) in enumerate(crossings.FIRE_LINE_PULSES):
        start = crossings.REF_START + cycle * crossings.PERIOD + 0.8e-9
        sign = first_negative != (index in swap)
        time, value = wavelet(first_negative=sign, heights=[heights[index]] * 8, start=start, length=12.2e-9,
                               edge=40e-12)
        total += value
    if quiet:
        total *= 1e-5
    keep = slice(None, None, 4)
    np.savetxt(path, np.column_stack((time[keep], total[keep])), header="time vd", comments="")
    return path


def test_reads_last_value_of_each_figure():
    text = (CASES / "crossings_log.txt").read_text()
    figures, problems = crossings.parse_figures(text, ("vctrl_preset_v", "first_dn_ns", "cancel_vpp_v",
                                                       "phase_margin_deg", "arm_after_ck8_ps"))
    assert figures == {"vctrl_preset_v": 1.19993, "first_dn_ns": 4.40871, "cancel_vpp_v": 5.97008e-08,
                       "phase_margin_deg": 80.4269, "arm_after_ck8_ps": 71.814}
    assert problems == []


def test_empty_nan_and_absent_figures_fail():
    text = (CASES / "crossings_log.txt").read_text()
    figures, problems = crossings.parse_figures(text, ("up_width_ps", "loop_gain_up", "vctrl_lock_v"))
    assert figures == {}
    assert problems == ["up_width_ps: unreadable value ''", "loop_gain_up: non-finite value 'nan'",
                        "vctrl_lock_v: not printed"]


def test_crash_is_found():
    text = (CASES / "crossings_log_crash.txt").read_text()
    assert "Timestep too small" in crossings.crash_reason(0, text)
    assert crossings.crash_reason(1, "") == "ngspice exit status 1"
    assert crossings.crash_reason(0, (CASES / "crossings_log.txt").read_text()) is None


def test_pulse_figures_known_answer(tmp_path):
    figures, notes = crossings.pulse_figures(fire_line_file(tmp_path / "fire_line.txt"))
    assert notes == []
    assert figures["lobes"] == 8
    assert figures["vpp_high_v"] == pytest.approx(1.0, abs=0.01)
    assert figures["range_ratio_min"] == pytest.approx(0.5, abs=0.01)
    assert figures["range_ratio_max"] == pytest.approx(0.5, abs=0.01)
    assert figures["net_area_pct"] < 1
    assert 3.8 < figures["fc_min_ghz"] <= figures["fc_max_ghz"] < 4.5


def test_swapped_polarity_gives_no_lobes(tmp_path):
    figures, _ = crossings.pulse_figures(fire_line_file(tmp_path / "fire_line.txt", swap=(1,)))
    assert figures["lobes_hi_neg"] == 0
    assert figures["lobes_hi_pos"] == 8
    assert figures["lobes"] == 0


def test_no_pulse_leaves_figures_missing(tmp_path):
    figures, notes = crossings.pulse_figures(fire_line_file(tmp_path / "fire_line.txt", quiet=True))
    assert figures["lobes"] == 0
    assert "vpp_high_v" not in figures and "net_area_pct" not in figures
    assert any("no pulse" in note for note in notes)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        crossings.pulse_figures(tmp_path / "fire_line.txt")
    with pytest.raises(MeasurementError):
        crossings.pulse_figures(CASES / "garbled.txt")


def test_rows_and_budgets_judge_figures():
    rows = crossings.load_rows()
    limit = crossings.limit_for(rows, "cp_loop", "phase_margin_deg", SS)
    assert limit == ("cp_buffer_stability", 60, None)
    assert crossings.verdict(59.0, limit) == "miss"
    assert crossings.verdict(61.0, limit) == "pass"
    assert crossings.verdict(None, limit) == "fail"
    assert crossings.limit_for(rows, "fire_line", "lobes", SS)[0] == "function_corners"
    assert crossings.verdict(110.0, crossings.limit_for(rows, "line_range", "least_stage_ps", SS)) == "miss"
    assert crossings.verdict(70.0, crossings.limit_for(rows, "line_range", "least_stage_ps", FF)) == "miss"
    assert crossings.limit_for(rows, "pfd_cp", "dn_width_ps", SS) is None


def test_case_header_lines():
    lines = SS.header().splitlines()
    assert lines[0].endswith("cornerMOSlv.lib mos_ss")
    assert lines[1].endswith("cornerRES.lib res_bcs")
    assert lines[2].endswith("cornerCAP.lib cap_bcs")
    assert lines[4:] == [".temp 0", ".param vdd=1.08"]
    with pytest.raises(ValueError, match="nokit"):
        corner_header.case_header("nokit", 1.2, 27)


def test_signoff_corner_header_unchanged():
    tt = corner_header.corners()["tt"]
    assert corner_header.header(tt) == corner_header.case_header("tt", 1.2, 27)


def test_param_must_be_set_once(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vctl=0.515\nv1 a 0 {vctl}\n.end\n")
    text = crossings.build_deck(deck, SS, {"vctl": 0.61234})
    assert ".param vctl=0.61234\n" in text and "0.515" not in text
    with pytest.raises(MeasurementError, match="found 0"):
        crossings.build_deck(deck, SS, {"vdd_trim": 1.0})
