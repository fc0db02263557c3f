# ==============================================================================
# test_model.py           Peak-distortion model on responses with known sums
# ==============================================================================
import copy
import json
import math

import numpy as np
import pytest
from scipy import signal

from kilt import model

STEP = 1e-12
LEAD = 100e-12
UI = model.UI
PS = 1e-12
WIDE = {"gain": 1.0, "poles": [1e13], "highpass": 0.0, "delay": 0.0}


def shape(lobe, tail, lobe_end=100e-12, tail_end=2000e-12, stop=2400e-12, lobe_start=0.0):
    """A lobe of height lobe from lobe_start after launch to lobe_end, then a flat tail to tail_end."""
    offsets = np.arange(-LEAD, stop, STEP)
    return np.where((offsets >= lobe_start) & (offsets < lobe_end), lobe,
                    np.where((offsets >= lobe_end) & (offsets < tail_end), tail, 0.0))


def constant_decision(delay):
    return {"overdrive": [0.01, 0.02, 0.05], "delay": [delay] * 3}


def synthetic_blocks(rise_scale=1.0, fall_scale=0.8, tail_end=2000e-12, lobe_start=0.0):
    rise = shape(0.1 * rise_scale, -0.02 * rise_scale, tail_end=tail_end, lobe_start=lobe_start)
    fall = shape(-0.1 * fall_scale, 0.02 * fall_scale, tail_end=tail_end, lobe_start=lobe_start)
    quiet = np.zeros_like(rise)
    channel = {"grid_step": STEP, "lead": LEAD, "rise": rise.tolist(), "fall": fall.tolist(),
               "aggressor_rise": quiet.tolist(), "aggressor_fall": quiet.tolist(),
               "to_clock_rise": quiet.tolist(), "to_clock_fall": quiet.tolist(),
               "clock_ratio": 1.0, "drive_rise": 200 * PS, "drive_fall": 210 * PS}
    return {"corner": "tt", "vdd": 1.2, "ui": UI,
            "channels": {"long": channel, "short": copy.deepcopy(channel)},
            "frontend": dict(WIDE),
            "threshold": {"codes": [0, 63], "set": [0.010, 0.200], "reset": [0.012, 0.202]},
            "trim": {"step": 2e-3, "centre": -1e-3},
            "decision": {"rise": constant_decision(300 * PS), "fall": constant_decision(340 * PS)},
            "holdoff": {"long": {"rise": 300 * PS, "fall": 300 * PS}, "short": {"rise": 300 * PS, "fall": 300 * PS}},
            "cal": {"set": [0] * 16 + [1] * 16, "reset": [1] * 16 + [0] * 16},
            "settle": {"cold": 20e-9, "idle": 5e-9},
            "ripple": {"relative": 0.02, "jitter": 20 * PS},
            "launch": {"serialiser_rise": 100 * PS, "serialiser_fall": 120 * PS,
                       "mux_rise": 130 * PS, "mux_fall": 150 * PS},
            "deskew": {"codes": [0, 63], "rise": [100 * PS, 730 * PS], "fall": [110 * PS, 740 * PS]},
            "split": {"rise": 20 * PS, "fall": 50 * PS},
            "flop": {"setup": 40 * PS, "hold": 10 * PS}}


def raw(blocks):
    return model.responses(blocks["channels"]["long"])


# ------------------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------------------

def test_superposition_adds_the_responses_of_each_edge():
    response = raw(synthetic_blocks())
    edges = [(0.0, "rise"), (UI, "fall"), (3 * UI, "rise")]
    times = np.array([50e-12, UI + 50e-12, UI + 500e-12, 3 * UI + 50e-12])
    found = model.superpose(response, edges, times)

    # lobe alone; falling lobe on the rise's tail; both tails; rising lobe on the fall's tail
    expected = [0.1, -0.08 - 0.02, -0.02 + 0.016, 0.1 + 0.016 + 0.0]
    assert found == pytest.approx(expected, abs=1e-9)


def test_nrz_edges_follow_the_bit_changes():
    edges = model.nrz_edges([0, 1, 1, 0, 1], 0.0, UI, "")
    assert [kind for _, kind in edges] == ["rise", "fall", "rise"]
    assert [at for at, _ in edges] == pytest.approx([UI, 3 * UI, 4 * UI])


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

def test_one_pole_front_end_on_a_step():
    tau = 1 / (2 * math.pi * 1e9)
    step = np.ones(2000)
    found = model.through_front_end(step, STEP, {"gain": 7.0, "poles": [1e9], "highpass": 0.0, "delay": 0.0})
    index = int(round(tau / STEP))
    # unit gain whatever G, and 1 - 1/e one time constant in
    assert found[index] == pytest.approx(1 - math.exp(-index * STEP / tau), abs=2e-3)
    assert found[-1] == pytest.approx(1.0, abs=1e-3)


def test_high_pass_front_end_decays_a_step_and_delay_shifts_it():
    frontend = {"gain": 1.0, "poles": [1e13], "highpass": 200e-12, "delay": 30e-12}
    step = np.ones(2000)
    found = model.through_front_end(step, STEP, frontend)
    assert found[20] == pytest.approx(0.0, abs=1e-9)
    assert found[30 + 200] == pytest.approx(math.exp(-1), abs=5e-3)


def test_front_end_gain_of_the_fitted_form():
    frontend = {"gain": 4.0, "poles": [2e9, 8e9], "highpass": 0.0, "delay": 0.0}
    value = model.front_end_response(frontend, [0.0, 2e9])
    assert abs(value[0]) == pytest.approx(4.0)
    assert abs(value[1]) == pytest.approx(4.0 / math.sqrt(2) / math.sqrt(1 + 0.25 ** 2), rel=1e-9)


def test_front_end_zero_lifts_the_gain_above_it():
    frontend = {"gain": 2.0, "poles": [1e9, 1e12], "zeros": [4e9], "highpass": 0.0, "delay": 0.0}
    value = model.front_end_response(frontend, [0.0, 4e9])
    assert abs(value[0]) == pytest.approx(2.0)
    assert abs(value[1]) == pytest.approx(2.0 * math.sqrt(2) / math.sqrt(17), rel=1e-3)
    step = model.through_front_end(np.ones(3000), STEP, frontend)
    assert step[-1] == pytest.approx(1.0, abs=1e-3)
    # the zero adds a quarter of the step at once, as poles of 1 and 4 GHz give
    assert step[2] == pytest.approx(0.25, abs=0.02)


def test_seen_responses_pass_through_the_front_end():
    blocks = synthetic_blocks()
    blocks["frontend"] = {"gain": 3.0, "poles": [2e9], "highpass": 0.0, "delay": 0.0}
    seen = model.seen(blocks, "long").shapes["rise"]
    _, expected, _ = signal.lsim(signal.ZerosPolesGain([], [-2 * math.pi * 2e9], 2 * math.pi * 2e9).to_ss(),
                                 raw(blocks).shapes["rise"], np.arange(seen.size) * STEP)
    assert seen == pytest.approx(expected, abs=1e-6)
    assert np.max(seen) < 0.1


# ------------------------------------------------------------------------------
# Peak distortion
# ------------------------------------------------------------------------------

def test_tail_span_covers_the_tail():
    assert model.tail_span_ui(raw(synthetic_blocks())) == 3


def test_run_histories_stay_within_the_span():
    histories = model.run_histories(3)
    assert () in histories and (1, 1, 1) in histories and (3,) in histories
    assert all(sum(history) <= 3 for history in histories)
    assert len(histories) == 8


def test_peak_distortion_of_a_known_pulse():
    found = model.peak_distortion(raw(synthetic_blocks()), {"rise": 300e-12, "fall": 300e-12}, UI)

    # the weaker falling lobe alone is the smallest; a rise after a fall gains its tail
    assert found.smallest_lobe == pytest.approx(0.08, abs=1e-9)
    assert found.lobe_range["rise"][0] == pytest.approx(0.1 + 0.016 - 0.02, abs=1e-9)
    assert found.lobe_range["rise"][1] == pytest.approx(0.1 + 0.016, abs=1e-9)

    # a rise one UI after a fall and two after a rise: both rise tails outweigh the fall's
    assert found.tail["rise"] == pytest.approx(0.02 + 0.02 - 0.016, abs=1e-9)
    assert found.largest_tail == pytest.approx(0.024, abs=1e-9)


@pytest.mark.parametrize("rise_scale, fall_scale", [(1.0, 0.8), (0.8, 1.0)])
def test_worst_lobe_and_tail_are_found_in_either_order(rise_scale, fall_scale):
    found = model.peak_distortion(raw(synthetic_blocks(rise_scale, fall_scale)),
                                  {"rise": 300e-12, "fall": 300e-12}, UI)
    weaker = "rise" if rise_scale < fall_scale else "fall"
    assert found.smallest_lobe == pytest.approx(0.08, abs=1e-9)
    assert found.lobe_range[weaker][0] == pytest.approx(0.08, abs=1e-9)
    assert found.largest_tail == pytest.approx(0.024, abs=1e-9)


def test_a_longer_holdoff_hides_no_tail_that_outlasts_it():
    response = raw(synthetic_blocks())
    short = model.peak_distortion(response, {"rise": 300e-12, "fall": 300e-12}, UI)
    long = model.peak_distortion(response, {"rise": 2100e-12, "fall": 2100e-12}, UI)
    assert long.largest_tail < short.largest_tail


def test_crosstalk_bound_sums_a_neighbours_history():
    blocks = synthetic_blocks()
    part = blocks["channels"]["long"]
    part["aggressor_rise"] = (np.array(part["rise"]) * 0.1).tolist()
    part["aggressor_fall"] = (np.array(part["fall"]) * 0.1).tolist()
    # lobe 10 mV plus the 2 mV tails of the two earlier UIs that still reach it
    assert model.crosstalk_bound(raw(blocks), ("aggressor_rise",), UI) == pytest.approx(0.014, abs=1e-9)


# ------------------------------------------------------------------------------
# Comparator figures
# ------------------------------------------------------------------------------

def test_thresholds_are_linear_between_and_beyond_the_codes():
    blocks = synthetic_blocks()
    blocks["threshold"] = {"codes": [16, 48], "set": [0.05, 0.13], "reset": [0.06, 0.14]}
    assert float(model.threshold_volts(blocks, 32)) == pytest.approx(0.09)
    assert float(model.threshold_volts(blocks, 0)) == pytest.approx(0.01)
    assert float(model.threshold_volts(blocks, 63, "reset")) == pytest.approx(0.1775)


@pytest.mark.parametrize("os_code, volts", [(0b10011, +6e-3), (0b00011, -6e-3), (0b10000, 0.0)])
def test_trim_adds_with_os4_high_and_subtracts_with_it_low(os_code, volts):
    assert model.trim_volts(synthetic_blocks(), os_code) == pytest.approx(volts)


def test_trim_lowers_the_set_threshold_and_raises_the_reset_one():
    blocks = synthetic_blocks()
    found = model.thresholds(blocks, 0, model.trim_volts(blocks, 0b10010))
    assert found["rise"] == pytest.approx(0.010 - 0.004)
    assert found["fall"] == pytest.approx(0.012 + 0.004)
    centred = model.thresholds(blocks, 0)
    assert centred["rise"] == pytest.approx(centred["fall"]) == pytest.approx(0.011)


def test_decision_delay_follows_the_inverse_overdrive_of_its_own_kind():
    blocks = synthetic_blocks()
    blocks["decision"]["rise"] = {"overdrive": [0.01, 0.02, 0.04], "delay": [400e-12, 300e-12, 250e-12]}
    assert float(model.decision_delay(blocks, 0.005, "rise")) == pytest.approx(600e-12)
    assert float(model.decision_delay(blocks, 0.005, "fall")) == pytest.approx(340e-12)


def test_latch_decisions_with_holdoff_and_a_late_tail():
    time = np.arange(0.0, 3e-9, STEP)
    wave = np.zeros_like(time)
    wave[(time >= 100e-12) & (time < 200e-12)] = 0.1          # lobe that sets
    wave[(time >= 300e-12) & (time < 500e-12)] = -0.05         # early tail, blanked
    wave[(time >= 900e-12) & (time < 1000e-12)] = -0.05        # late tail, resets
    wave[(time >= 2000e-12) & (time < 2100e-12)] = -0.1        # lobe that confirms the rest level
    launches = [(100e-12, "rise"), (2000e-12, "fall")]
    levels = {"rise": 0.03, "fall": 0.03}
    found = model.comparator_decisions(time, wave, launches, levels, {"rise": 600e-12, "fall": 600e-12})
    assert [level for _, level in found] == [1, 0]
    assert found[0][0] == pytest.approx(100e-12) and found[1][0] == pytest.approx(900e-12, abs=STEP)


# ------------------------------------------------------------------------------
# Timing window and margins: known answers
# ------------------------------------------------------------------------------
# Decision delays do not depend on overdrive here, so every edge is a sum of
# the block figures. Data: rise 100 + 200 + 420 + 300 = 1020 ps, fall 120 +
# 210 + 430 + 340 = 1100 ps. Clock at deskew code d: rise UI/2 + 130 + 200 +
# (100 + 10 d) + 20 + 300 = 1166.67 + 10 d ps, fall UI/2 + 150 + 210 + (110 +
# 10 d) + 50 + 340 = 1276.67 + 10 d ps.

def timing(blocks, deskew):
    response = model.seen(blocks, "long")
    distortion = model.peak_distortion(response, blocks["holdoff"]["long"], UI)
    levels = model.thresholds(blocks, 21)
    return model.timing_window(blocks, "long", levels, model.thresholds(blocks, 10), deskew, distortion, 0.0)


@pytest.mark.parametrize("deskew, setup, hold", [(20, 226.667, 366.667), (40, 426.667, 166.667)])
def test_timing_window_of_a_known_case(deskew, setup, hold):
    found = timing(synthetic_blocks(), deskew)
    assert found.latest == pytest.approx(1100 * PS) and found.earliest == pytest.approx(1020 * PS)
    assert found.setup_side == pytest.approx(setup * PS, abs=0.01 * PS)
    assert found.hold_side == pytest.approx(hold * PS, abs=0.01 * PS)


def test_clock_edges_take_their_own_kind_of_split_and_deskew():
    blocks = synthetic_blocks()
    found = timing(blocks, 0)
    assert (found.clock_early, found.clock_late) == (pytest.approx(1166.667 * PS, abs=0.01 * PS),
                                                     pytest.approx(1276.667 * PS, abs=0.01 * PS))


@pytest.mark.parametrize("deskew, setup, hold", [(20, 226.667, 366.667), (40, 426.667, 166.667)])
def test_timing_margin_per_side_of_a_known_case(deskew, setup, hold):
    blocks = synthetic_blocks(tail_end=600e-12)
    found = model.margins(blocks, "long", {"th_data": 21, "th_clock": 10, "deskew": deskew})
    random = model.Q_1E12 * 8.0 + 20.0 / 2
    assert found.setup_ps == pytest.approx(setup - random, abs=0.01)
    assert found.hold_ps == pytest.approx(hold - random, abs=0.01)
    assert found.ui == pytest.approx((min(setup, hold) - random) * PS / UI, abs=1e-5)


def test_voltage_margin_per_side_of_a_known_case():
    # no ISI: each tail ends before the next launch; th 21 with no trim
    blocks = synthetic_blocks(tail_end=600e-12)
    found = model.margins(blocks, "long", {"th_data": 21, "th_clock": 10, "deskew": 20, "os_data": 0})
    set_level, reset_level = 0.01 + 21 * 0.19 / 63, 0.012 + 21 * 0.19 / 63
    other = 1e-3 + model.Q_1E12 * 2e-3
    lobe = min(0.1 * 0.98 - set_level, 0.08 * 0.98 - reset_level) - other
    tail = min(reset_level - 0.02 * 1.02, set_level - 0.016 * 1.02) - other
    assert found.lobe_mv == pytest.approx(lobe * 1e3, abs=1e-6)
    assert found.tail_mv == pytest.approx(tail * 1e3, abs=1e-6)
    assert found.mv == pytest.approx(min(lobe, tail) * 1e3, abs=1e-6)
    assert found.offset_mv == pytest.approx(1.0) and found.ripple_mv == pytest.approx(0.08 * 0.02 * 1e3)


def test_voltage_margin_takes_the_trained_trim():
    blocks = synthetic_blocks(tail_end=600e-12)
    plain = model.margins(blocks, "long", {"th_data": 21, "th_clock": 10, "deskew": 20, "os_data": 0})
    trimmed = model.margins(blocks, "long", {"th_data": 21, "th_clock": 10, "deskew": 20, "os_data": 0b10011})
    # +6 mV: the weaker falling lobe meets a reset threshold 6 mV higher
    assert trimmed.lobe_mv == pytest.approx(plain.lobe_mv - 6.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Predicted eye: known answers
# ------------------------------------------------------------------------------

def test_predicted_eye_of_a_known_case():
    # the lobe starts 10 ps after launch, so the lane's window up to the next
    # launch reads none of the next lobe
    blocks = synthetic_blocks(tail_end=600e-12, lobe_start=10e-12)
    width, height = model.predicted_eye(blocks, "long", {"th_data": 21, "th_clock": 10, "deskew": 20})

    # smallest lobe 80 mV less the 20 mV tail left after a rising lobe's hold-off
    assert height == pytest.approx(60.0, abs=1e-6)

    # worst setup: a falling data edge at 1100 ps and a rising clock edge at
    # 1366.67 ps; worst hold: a falling clock edge at 1476.67 ps and a rising
    # data edge one UI after 1020 ps
    expected = ((1366.667 - 1100 - 40) + (UI / PS + 1020 - 1476.667 - 10)) * PS / UI
    assert width == pytest.approx(expected, abs=1e-4)


def test_predicted_eye_width_moves_with_the_clock_split_in_both_orders():
    blocks = synthetic_blocks(tail_end=600e-12)
    blocks["split"] = {"rise": 50 * PS, "fall": 20 * PS}
    width, _ = model.predicted_eye(blocks, "long", {"th_data": 21, "th_clock": 10, "deskew": 20})
    # clock edges now at 1396.67 (rise) and 1446.67 ps (fall)
    expected = ((1396.667 - 1100 - 40) + (UI / PS + 1020 - 1446.667 - 10)) * PS / UI
    assert width == pytest.approx(expected, abs=1e-4)


def test_a_holdoff_past_the_next_lobe_gives_no_height_but_keeps_the_width():
    blocks = synthetic_blocks(tail_end=600e-12)
    blocks["holdoff"]["long"] = {"rise": 900 * PS, "fall": 900 * PS}
    with pytest.raises(model.EyeError) as failure:
        model.predicted_eye(blocks, "long", {"th_data": 21, "th_clock": 10, "deskew": 20})
    assert 0 < failure.value.width < 1


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def test_synthetic_blocks_pass_the_checks():
    model.check_blocks(synthetic_blocks())


def test_a_short_channel_not_run_passes_the_checks_and_a_long_one_fails():
    blocks = synthetic_blocks()
    blocks["channels"]["short"] = {"not_run": True}
    del blocks["holdoff"]["short"]
    model.check_blocks(blocks)
    blocks["channels"]["long"] = {"not_run": True}
    with pytest.raises(model.ModelError, match="long channel lacks"):
        model.check_blocks(blocks)


def test_blocks_without_the_ripple_run_pass_only_where_no_margin_is_taken():
    blocks = synthetic_blocks()
    del blocks["ripple"]
    model.check_blocks(blocks, margins=False)
    with pytest.raises(model.ModelError, match="lack ripple"):
        model.check_blocks(blocks)
    with pytest.raises(model.ModelError, match="supply ripple run"):
        model.margins(blocks, "long", {"th_data": 21, "th_clock": 10, "deskew": 20})
    assert model.data_ok_table(blocks, "long").any()


def test_a_garbled_ripple_fails_even_where_no_margin_is_taken():
    blocks = synthetic_blocks()
    blocks["ripple"]["relative"] = -0.01
    with pytest.raises(model.ModelError, match="ripple.relative"):
        model.check_blocks(blocks, margins=False)


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no block figures"):
        model.load_blocks(tmp_path / "blocks.json")


def test_garbled_block_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_blocks(path)


@pytest.mark.parametrize("path, value, message", [
    (("frontend", "poles"), [-1e9], "positive frequencies"),
    (("frontend", "gain"), None, "frontend.gain"),
    (("frontend", "zeros"), [1e9, 2e9], "fewer than the poles"),
    (("frontend", "zeros"), [0.0], "frontend.zeros"),
    (("threshold", "reset"), [0.01], "threshold.reset"),
    (("trim", "step"), 0.0, "trim.step"),
    (("decision", "fall", "delay"), [1e-10, "x", 1e-10], r"decision.fall.delay\[1\]"),
    (("holdoff", "long", "rise"), -1e-12, "must be positive"),
    (("cal", "reset"), [0] * 31, "cal.reset"),
    (("ripple", "jitter"), float("nan"), "ripple.jitter"),
    (("settle",), "soon", "settle must be a mapping"),
])
def test_missing_or_garbled_figure_fails(path, value, message):
    blocks = synthetic_blocks()
    target = blocks
    for key in path[:-1]:
        target = target[key]
    if value is None:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    with pytest.raises(model.ModelError, match=message):
        model.check_blocks(blocks)


# ------------------------------------------------------------------------------
# Lane table
# ------------------------------------------------------------------------------

def test_table_of_a_known_case(tmp_path):
    blocks = synthetic_blocks()
    path = model.write_table(blocks, "long", tmp_path / "lane_tt_long.hex")
    assert path.read_text().splitlines()[0] == \
        "// generated by kilt/model.py from the block runs at tt, long channel; do not edit"
    table = model.read_table(path)
    assert len(table) == 64 * 64 + 64 + 4 * 32 + 4

    # centred thresholds are 11 mV + 3.016 mV a code; open where the 24 mV
    # tail < threshold < the 80 mV lobe: codes 5 to 23
    level = lambda th: 0.011 + th * 0.19 / 63
    assert level(4) < 0.024 < level(5) and level(22) < 0.08 < level(23)
    for th, deskew, expected in ((4, 10, 0), (5, 10, 1), (22, 20, 1), (23, 20, 0), (12, 20, 1)):
        assert table[th * 64 + deskew] == expected

    # the set table at CAL_DATA and CAL_CLOCK, the reset table at the two reset sections
    for base, first in ((0x1040, 0), (0x1060, 0), (0x10A0, 1), (0x10C0, 1)):
        assert [table[base + code] for code in (0, 15, 16, 31)] == [first, first, 1 - first, 1 - first]
    assert table[0x1080] == 3 and table[0x1081] == 1 and table[0x1083] == 0


def test_clock_modes_lose_edges_above_the_lobe_and_cross_below_the_tail():
    modes = model.clock_mode_table(synthetic_blocks(), "long")
    level = lambda th: 0.011 + th * 0.19 / 63
    lost = [th for th in range(64) if modes[th] == 0]
    tail = [th for th in range(64) if modes[th] == 2]
    assert lost == list(range(lost[0], 64)) and level(lost[0] - 1) < 0.084 <= level(lost[0]) + 1e-12
    assert tail == list(range(0, tail[-1] + 1))
    assert model.trained_clock_code(modes) == (tail[-1] + 1 + lost[0] - 1) // 2


def test_table_reader_refuses_data_before_an_address(tmp_path):
    path = tmp_path / "bad.hex"
    path.write_text("// generated\n01 02\n")
    with pytest.raises(model.ModelError, match="before an address"):
        model.read_table(path)


def test_centre_codes_sit_inside_the_open_region():
    blocks = synthetic_blocks()
    codes = model.centre_codes(blocks, "long")
    assert 5 <= codes["th_data"] <= 22
    assert model.data_ok_table(blocks, "long")[codes["th_data"], codes["deskew"]] == 1


# ------------------------------------------------------------------------------
# Opposite corners
# ------------------------------------------------------------------------------

def test_opposite_pair_takes_each_side_from_its_own_run():
    slow = synthetic_blocks(1.0, 1.0)
    fast = synthetic_blocks(0.5, 0.5)
    slow["corner"], fast["corner"] = "slow", "fast"
    fast["holdoff"]["long"]["rise"] = 250e-12
    slow["ripple"]["jitter"] = 30e-12
    paired = model.pair_blocks(slow, fast)
    assert paired["channels"]["long"]["rise"] == slow["channels"]["long"]["rise"]
    assert paired["holdoff"]["long"]["rise"] == 250e-12
    assert paired["ripple"]["jitter"] == 30e-12
    assert paired["corner"] == "slow transmitter, fast receiver"


def test_opposite_prints_both_pairings_when_one_has_no_open_code(tmp_path, capsys):
    weak = synthetic_blocks(0.05, 0.05)
    strong = synthetic_blocks()
    weak["corner"], strong["corner"] = "slow", "fast"
    paths = []
    for blocks in (weak, strong):
        path = tmp_path / f"{blocks['corner']}.json"
        path.write_text(json.dumps(blocks))
        paths.append(path)
    assert model.main(["opposite", *map(str, paths)]) == 1
    printed = capsys.readouterr().out
    assert "slow transmitter, fast receiver: long channel: no threshold" in printed
    assert "fast transmitter, slow receiver: th" in printed


# ------------------------------------------------------------------------------
# Rebound limit
# ------------------------------------------------------------------------------

def open_codes(blocks):
    return [th for th, row in enumerate(model.data_ok_table(blocks, "long")) if row.any()]


def test_rebound_level_closes_the_codes_below_it():
    blocks = synthetic_blocks()
    plain = open_codes(blocks)

    # rebound level 0.06 V + 4 mV a code, against the largest lobe with crosstalk
    response = model.seen(blocks, "long")
    distortion = model.peak_distortion(response, blocks["holdoff"]["long"], UI)
    largest = max(high for _, high in distortion.lobe_range.values()) + model.crosstalk(response, UI)
    blocks["threshold"]["rebound"] = [0.06, 0.06 + 63 * 0.004]
    first = math.floor((largest - 0.06) / 0.004) + 1
    limited = open_codes(blocks)
    assert limited == [th for th in plain if th >= first]
    assert plain[0] < first <= plain[-1]


def test_rebound_level_above_every_lobe_leaves_the_table_alone():
    blocks = synthetic_blocks()
    plain = open_codes(blocks)
    blocks["threshold"]["rebound"] = [0.5, 0.9]
    assert open_codes(blocks) == plain


def test_rebound_level_of_the_wrong_length_fails():
    blocks = synthetic_blocks()
    blocks["threshold"]["rebound"] = [0.5]
    with pytest.raises(model.ModelError):
        model.check_blocks(blocks)
    blocks["threshold"]["rebound"] = [0.5, "high"]
    with pytest.raises(model.ModelError):
        model.check_blocks(blocks)


def test_rebound_marks_the_clock_codes_below_it():
    blocks = synthetic_blocks()
    plain = model.clock_mode_table(blocks, "long")
    path = model.clock_path(blocks, "long")
    largest = max(path.lobe.values()) + path.cross
    blocks["threshold"]["rebound"] = [0.06, 0.06 + 63 * 0.004]
    first = math.floor((largest - 0.06) / 0.004) + 1
    modes = model.clock_mode_table(blocks, "long")
    assert all(modes[th] == 2 for th in range(first) if plain[th] == 1)
    assert list(modes[first:]) == list(plain[first:])


def test_trained_clock_code_sits_between_the_crossing_codes_and_the_lost_edges():
    modes = np.array([2] * 9 + [1] * 8 + [0] * 47)
    assert model.trained_clock_code(modes) == 12
    assert model.trained_clock_code(np.array([1] * 64)) == 32
    assert model.trained_clock_code(np.array([2] * 4 + [1] * 20 + [0] * 40)) == 13
