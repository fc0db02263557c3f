# ==============================================================================
# test_window.py          Window bench decisions, lobes and responses
# ==============================================================================

import math

import numpy as np
import pytest

from kilt import window_bench as wb

UI = wb.UI


# ------------------------------------------------------------------------------
# Expected decisions
# ------------------------------------------------------------------------------

def test_decisions_follow_each_change_from_rest():
    decisions = wb.expected_decisions([0, 1, 0, 1], [0.0, 1e-9, 2e-9, 3e-9])
    assert decisions == [(1e-9, 1), (2e-9, -1), (3e-9, 1)]


def test_a_first_change_to_the_rest_level_asks_for_no_edge():
    decisions = wb.expected_decisions([1, 0, 1], [0.0, 1e-9, 2e-9])
    assert decisions == [(2e-9, 1)]


def test_data_points_step_only_where_the_bit_changes():
    points, levels, times = wb.data_points([0, 1, 1, 0], 0, 1.2)
    assert levels == [0, 0, 1, 1, 0]
    changes = [t for t, _ in points[1:]]
    assert changes == pytest.approx([wb.START + UI - wb.EDGE / 2, wb.START + UI + wb.EDGE / 2,
                                     wb.START + 3 * UI - wb.EDGE / 2, wb.START + 3 * UI + wb.EDGE / 2],
                                    abs=1e-15)


# ------------------------------------------------------------------------------
# Judging by output edges
# ------------------------------------------------------------------------------

DECISIONS = [(1e-9, 1), (3e-9, -1), (5e-9, 1)]


def test_matching_edges_pass_with_their_delays():
    verdict = wb.judge(DECISIONS, [1.6e-9, 5.7e-9], [3.5e-9])
    assert verdict.errors == 0
    assert verdict.delays == pytest.approx([0.6e-9, 0.5e-9, 0.7e-9], abs=1e-15)


def test_a_missing_edge_is_an_error():
    verdict = wb.judge(DECISIONS, [1.6e-9, 5.7e-9], [])
    assert verdict.errors >= 1
    assert "no fall" in verdict.note


def test_a_swapped_edge_is_an_error():
    verdict = wb.judge(DECISIONS, [3.5e-9], [1.6e-9, 5.7e-9])
    assert verdict.errors >= 3


def test_an_extra_edge_is_an_error():
    verdict = wb.judge(DECISIONS, [1.6e-9, 5.7e-9, 6.5e-9], [3.5e-9, 6.2e-9])
    assert verdict.errors == 2


def test_a_late_edge_is_lost():
    verdict = wb.judge([(1e-9, 1)], [1e-9 + wb.MAX_DELAY + 1e-12], [])
    assert verdict.errors == 2


def test_no_decisions_cannot_be_judged():
    with pytest.raises(wb.BenchError):
        wb.judge([], [1e-9], [])


# ------------------------------------------------------------------------------
# Lobes and hold-off
# ------------------------------------------------------------------------------

def lobe_train(spec, stop=6e-9, step=1e-12):
    """Triangle lobes (start, sign, peak volts), 60 ps up and 60 ps down."""
    time = np.arange(0.0, stop, step)
    vin = np.zeros_like(time)
    for start, sign, peak in spec:
        vin += sign * peak * np.clip(1 - np.abs(time - start - 60e-12) / 60e-12, 0, None)
    return time, vin


def test_lobes_give_start_peak_and_height():
    time, vin = lobe_train([(1.1e-9, 1, 0.15), (3.1e-9, -1, 0.12)])
    found = wb.lobes(time, vin, [(1e-9, 1), (3e-9, -1)])
    assert found[0][1] == pytest.approx(1.16e-9, abs=2e-12)
    assert found[0][2] == pytest.approx(0.15, abs=1e-3)
    assert found[1][2] == pytest.approx(0.12, abs=1e-3)
    assert found[0][0] == pytest.approx(1.106e-9, abs=2e-12)


def test_a_lobe_of_the_wrong_sign_is_refused():
    time, vin = lobe_train([(1.1e-9, -1, 0.15)])
    with pytest.raises(wb.BenchError):
        wb.lobes(time, vin, [(1e-9, 1)])


def test_holdoff_margin_is_next_lobe_start_less_window_end():
    time = np.arange(0.0, 4e-9, 1e-12)
    window = np.where((time > 1.2e-9) & (time < 1.7e-9), 1.2, 0.0)
    holds = wb.holdoff_margins(time, window, 0.6, [(1.1e-9, 1.16e-9, 0.15)])
    assert holds[0][0] == pytest.approx(0.5e-9, abs=3e-12)
    assert holds[0][1] == pytest.approx(1.1e-9 + UI - 1.7e-9, abs=3e-12)


def test_a_window_that_never_ends_is_refused():
    time = np.arange(0.0, 4e-9, 1e-12)
    window = np.where(time > 1.2e-9, 1.2, 0.0)
    with pytest.raises(wb.BenchError):
        wb.holdoff_margins(time, window, 0.6, [(1.1e-9, 1.16e-9, 0.15)])


# ------------------------------------------------------------------------------
# Bandwidth and scaled lobes
# ------------------------------------------------------------------------------

def band_pass(low, high, gain, frequency):
    s = 1j * frequency
    return np.abs(gain * (s / low) / (1 + s / low) / (1 + s / high))


def test_bandwidth_of_a_known_band_pass():
    frequency = np.logspace(7, 11, 400)
    assert wb.bandwidth_hz(frequency, band_pass(20e6, 8e9, 2.0, frequency)) == pytest.approx(8e9, rel=0.02)
    assert wb.bandwidth_hz(frequency, band_pass(20e6, 4e9, 2.0, frequency)) == pytest.approx(4e9, rel=0.02)


def test_a_response_that_never_falls_is_refused():
    frequency = np.logspace(7, 9, 50)
    with pytest.raises(wb.BenchError):
        wb.bandwidth_hz(frequency, np.ones_like(frequency))


def test_first_set_scale_is_the_smallest_that_sets():
    time = np.arange(0.0, 10e-9, 1e-12)
    starts = [1e-9, 3e-9, 5e-9, 7e-9]
    out = np.zeros_like(time)
    for start in starts[2:]:
        out[(time > start + 0.3e-9) & (time < start + 1e-9)] = 1.2
    assert wb.first_set_scale(time, out, 0.6, [0.2, 0.4, 0.6, 0.8], starts, 2e-9) == 0.6


def test_set_attempts_out_of_order_are_refused():
    time = np.arange(0.0, 10e-9, 1e-12)
    starts = [1e-9, 3e-9, 5e-9, 7e-9]
    out = np.zeros_like(time)
    for start in (starts[1], starts[3]):
        out[(time > start + 0.3e-9) & (time < start + 1e-9)] = 1.2
    with pytest.raises(wb.BenchError):
        wb.first_set_scale(time, out, 0.6, [0.2, 0.4, 0.6, 0.8], starts, 2e-9)


def test_no_set_gives_none():
    time = np.arange(0.0, 10e-9, 1e-12)
    assert wb.first_set_scale(time, np.zeros_like(time), 0.6, [0.2, 0.4], [1e-9, 3e-9], 2e-9) is None


def test_scaled_points_superpose_set_and_reset_lobes():
    shape_time = np.array([0.0, 100e-12, 200e-12, 1e-9])
    shape = np.array([0.0, 1.0, 0.5, 0.0])
    points, stop = wb.scale_points(shape_time, shape, [0.5, 1.0], 1e-9, 2e-9)
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    assert np.interp(1.1e-9, times, values) == pytest.approx(0.5, abs=1e-6)
    assert np.interp(2.1e-9, times, values) == pytest.approx(-1.0, abs=1e-6)
    assert np.interp(3.1e-9, times, values) == pytest.approx(1.0, abs=1e-6)
    assert stop > 5e-9


# ------------------------------------------------------------------------------
# Slow header for the fast receiver
# ------------------------------------------------------------------------------

FAST_HEADER = """* run at fast, 1.26 V, -40 C
.lib /kit/cornerMOSlv.lib mos_ff
.lib /kit/cornerMOShv.lib mos_ff
.lib /kit/cornerRES.lib res_bcs
.lib /kit/cornerCAP.lib cap_bcs
.lib /kit/cornerHBT.lib hbt_bcs
.lib /kit/cornerDIO.lib dio_ff
.temp -40
.param vdd=1.26
.param rs_tm1=0.015
.param rs_tm2=0.0075
"""


def test_slow_header_swaps_every_corner_line():
    text, slow = wb.slow_header(FAST_HEADER)
    assert "mos_ss" in text and "mos_ff" not in text
    assert "res_wcs" in text and "cap_wcs" in text and "hbt_wcs" in text and "dio_ss" in text
    assert ".temp 125" in text
    assert f".param vdd={slow['vdd']}" in text
    assert ".param rs_tm1=0.021" in text


def test_a_header_without_corner_lines_is_refused():
    with pytest.raises(wb.BenchError):
        wb.slow_header("* nothing here\n.param vdd=1.2\n")


def test_missing_conditions_fail():
    with pytest.raises(wb.BenchError):
        wb.environment_conditions({"SIGNOFF_CORNER": "tt"})


def test_response_record_is_read_and_checked(tmp_path):
    good = tmp_path / "response.txt"
    good.write_text(" frequency  mag(gain)\n 1e7 0.5\n 1e8 2.0\n 1e9 1.9\n 1e10 1.0\n")
    frequency, gain = wb.read_response(good)
    assert frequency.tolist() == [1e7, 1e8, 1e9, 1e10]
    assert gain[1] == 2.0
    bad = tmp_path / "garbled.txt"
    bad.write_text(" frequency  mag(gain)\n 1e7 x\n 1e8 2.0\n 1e9 1.9\n")
    with pytest.raises(wb.BenchError):
        wb.read_response(bad)
    with pytest.raises(wb.BenchError):
        wb.read_response(tmp_path / "missing.txt")


# ------------------------------------------------------------------------------
# Side of a failing code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("added, lost, expected", [(1, 10, +1), (10, 1, -1), (3, 3, +1), (0, 4, +1), (4, 0, -1)])
def test_side_by_the_larger_count(added, lost, expected):
    judgement = wb.Judgement(added + lost, [], "", added, lost)
    assert wb.side(judgement) == expected


def test_side_of_a_working_code_fails():
    with pytest.raises(wb.BenchError):
        wb.side(wb.Judgement(0, [], "", 0, 0))


# ------------------------------------------------------------------------------
# Transmit current onset
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [+1, -1])
def test_current_onset_known_answer(sign):
    time = np.arange(0.0, 2e-9, 1e-12)
    current = sign * np.clip((time - 0.5e-9) / 100e-12, 0.0, 1.0) * 0.05 + 0.01
    assert wb.current_onset(time, current) == pytest.approx(0.502e-9, abs=2e-12)


def test_current_onset_flat_or_garbled_fails():
    time = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(wb.BenchError):
        wb.current_onset(time, np.full_like(time, 0.01))
    with pytest.raises(wb.BenchError):
        wb.current_onset(time, np.zeros(10))
