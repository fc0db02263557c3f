# ==============================================================================
# test_measure.py         Tests of the lane bench measurements
# ==============================================================================
import math

import numpy as np
import pytest

from kilt.measure import (MeasureError, agreement_pct, energy_pj_per_bit, eye_height_mv,
                          eye_width_ui, eye_width_ui_pairs, ripple_pp_mv, worst_slack)
from kilt.prbs import prbs7

UI = 1.0 / 1.2e9
PS = 1e-12


# ------------------------------------------------------------------------------
# Eye width
# ------------------------------------------------------------------------------

def bit_edges(bits, offset=0.0):
    return np.array([k * UI + offset for k in range(1, len(bits)) if bits[k] != bits[k - 1]])


# Data changes on bit boundaries. The rising sampler's clock sits 100 ps late
# in its bit and the falling sampler's 20 ps early, with its data 40 ps late.
BITS          = prbs7(254)
DATA_RISE     = bit_edges(BITS)
DATA_FALL     = bit_edges(BITS, 40 * PS)
CLOCK_RISE    = np.array([(2 * m + 0.5) * UI + 100 * PS for m in range(127)])
CLOCK_FALL    = np.array([(2 * m + 1.5) * UI - 20 * PS for m in range(127)])
SETUP         = 30 * PS
HOLD          = 50 * PS

# worst setup: falling sampler, 0.5 UI - 20 ps - 40 ps - 30 ps
# worst hold:  rising sampler,  0.5 UI - 100 ps - 50 ps
EXPECT_SETUP  = 0.5 * UI - 90 * PS
EXPECT_HOLD   = 0.5 * UI - 150 * PS
EXPECT_WIDTH  = (UI - 240 * PS) / UI


def test_eye_width_over_both_samplers():
    rise = (DATA_RISE, CLOCK_RISE)
    fall = (DATA_FALL, CLOCK_FALL)
    for pairs in ([rise, fall], [fall, rise]):
        slack = worst_slack(pairs, SETUP, HOLD, UI)
        assert slack.setup_s == pytest.approx(EXPECT_SETUP, abs=0.01 * PS)
        assert slack.hold_s == pytest.approx(EXPECT_HOLD, abs=0.01 * PS)
        assert eye_width_ui_pairs(pairs, SETUP, HOLD, UI) == pytest.approx(EXPECT_WIDTH, abs=1e-6)
    assert EXPECT_WIDTH == pytest.approx(0.712, abs=1e-3)


def test_eye_width_of_one_sampler():
    # each sampler alone has 0.5 UI +- its skew on the two sides
    expected = (UI - 80 * PS) / UI
    assert eye_width_ui(DATA_RISE, CLOCK_RISE, SETUP, HOLD, UI) == pytest.approx(expected, abs=1e-6)
    assert eye_width_ui(DATA_FALL, CLOCK_FALL, SETUP, HOLD, UI) == pytest.approx(expected, abs=1e-6)
    assert expected - EXPECT_WIDTH > 0.15


def test_swaps_change_the_answer():
    # clocks swapped between the samplers
    swapped = eye_width_ui_pairs([(DATA_RISE, CLOCK_FALL), (DATA_FALL, CLOCK_RISE)], SETUP, HOLD, UI)
    assert abs(swapped - EXPECT_WIDTH) > 0.05

    # setup and hold swapped
    slack = worst_slack([(DATA_RISE, CLOCK_RISE), (DATA_FALL, CLOCK_FALL)], HOLD, SETUP, UI)
    assert abs(slack.setup_s - EXPECT_SETUP) > 10 * PS
    assert abs(slack.hold_s - EXPECT_HOLD) > 10 * PS


def test_sides_capped_at_one_ui():
    data = [0.0, 3 * UI]
    clock = [-0.5 * UI, 0.4 * UI, 1.4 * UI, 3.5 * UI]
    slack = worst_slack([(data, clock)], 0.0, 0.0, UI)
    assert slack.edges == 2
    assert slack.setup_s == pytest.approx(0.4 * UI)
    assert slack.hold_s == pytest.approx(UI)
    assert slack.width_ui == pytest.approx(1.4)

    # inside a long run both sides take one UI
    slack = worst_slack([(data, [1.6 * UI])], SETUP, HOLD, UI)
    assert slack.setup_s == pytest.approx(UI - SETUP)
    assert slack.hold_s == pytest.approx(UI - HOLD)


def test_transition_on_the_clock_edge_counts_as_before():
    slack = worst_slack([([0.0, UI, 2 * UI], [UI])], SETUP, HOLD, UI)
    assert slack.setup_s == pytest.approx(-SETUP)
    assert slack.hold_s == pytest.approx(UI - HOLD)


def test_closed_eye_is_negative():
    data = [0.0, UI, 2 * UI]
    clock = [0.5 * UI + 10 * PS, 1.5 * UI + 10 * PS]
    slack = worst_slack([(data, clock)], 0.5 * UI, 0.5 * UI, UI)
    assert slack.setup_s == pytest.approx(10 * PS)
    assert slack.hold_s == pytest.approx(-10 * PS)
    width = eye_width_ui(data, clock, 0.6 * UI, 0.5 * UI, UI)
    assert width == pytest.approx(-0.1, abs=1e-9)


@pytest.mark.parametrize("data, clock, ui", [
    ([1e-9], [0.5e-9, 2e-9], UI),
    ([], [0.5e-9], UI),
    ([0.0, 1e-9], [], UI),
    ([0.0, 1e-9], [0.5e-9], 0.0),
    ([1e-9, 0.0], [0.5e-9], UI),
    ([0.0, 1e-9], [0.5e-9, 0.5e-9], UI),
    ([0.0, float("nan")], [0.5e-9], UI),
])
def test_eye_width_bad_input(data, clock, ui):
    with pytest.raises(MeasureError):
        eye_width_ui(data, clock, SETUP, HOLD, ui)


def test_eye_width_no_pairs():
    with pytest.raises(MeasureError):
        eye_width_ui_pairs([], SETUP, HOLD, UI)
    with pytest.raises(MeasureError):
        eye_width_ui_pairs([(DATA_RISE,)], SETUP, HOLD, UI)


# ------------------------------------------------------------------------------
# Eye height
# ------------------------------------------------------------------------------

LOBE_WIDTH = 90 * PS
TAU        = 240 * PS
HOLDOFF    = 400 * PS
STEP       = 1 * PS


def lobe_train(starts, polarities, lobes_mv, tails_mv, end):
    """Half-sine lobe of 90 ps at each start, then an opposite exponential tail.

    Each lobe's response holds until the next lobe starts, so nothing adds up.
    """
    time = np.arange(0.0, end + STEP / 2, STEP)
    value = np.zeros_like(time)
    bounds = list(starts) + [end + STEP]
    for number, start in enumerate(starts):
        inside = (time >= start) & (time < bounds[number + 1])
        age = time[inside] - start
        lobe = lobes_mv[number] * 1e-3 * np.sin(np.pi * age / LOBE_WIDTH)
        tail = -tails_mv[number] * 1e-3 * np.exp(-(age - LOBE_WIDTH) / TAU)
        value[inside] = polarities[number] * np.where(age < LOBE_WIDTH, lobe, tail)
    return time, value


def edge_lobes(bits):
    starts = []
    polarities = []
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            starts.append(round(k * UI / PS) * PS)
            polarities.append(1 if bits[k] else -1)
    return starts, polarities


def residual_mv(tail_mv):
    return tail_mv * math.exp(-(HOLDOFF - LOBE_WIDTH) / TAU)


def test_lobe_train_height():
    # 150 mV - 50 mV * exp(-(400 - 90) / 240) = 150 - 13.741
    starts, polarities = edge_lobes(prbs7(127))
    count = len(starts)
    end = starts[-1] + 2 * UI
    time, vdiff = lobe_train(starts, polarities, [150.0] * count, [50.0] * count, end)
    ends = [start + HOLDOFF for start in starts]
    result = eye_height_mv(time, vdiff, list(zip(starts, polarities)), ends)
    assert result.smallest_lobe_mv == pytest.approx(150.0, abs=0.05)
    assert result.largest_residual_mv == pytest.approx(13.741, abs=0.01)
    assert result.height_mv == pytest.approx(136.259, abs=0.05)
    assert result.valid


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_lobe_and_residual_in_both_orders(reverse):
    # smallest lobe at one end of the train, largest residual window at the
    # other, each with a distinct value
    starts = [n * 2 * UI for n in range(1, 9)]
    starts = [round(start / PS) * PS for start in starts]
    polarities = [1, -1] * 4
    lobes = [138.0, 150.0, 147.0, 150.0, 145.0, 150.0, 149.0, 150.0]
    tails = [50.0, 45.0, 50.0, 40.0, 50.0, 50.0, 62.0, 50.0]
    if reverse:
        lobes = lobes[::-1]
        tails = tails[::-1]
    time, vdiff = lobe_train(starts, polarities, lobes, tails, starts[-1] + 2 * UI)
    ends = [start + HOLDOFF for start in starts]
    result = eye_height_mv(time, vdiff, list(zip(starts, polarities)), ends)

    assert result.smallest_lobe_mv == pytest.approx(138.0, abs=0.05)
    assert result.largest_residual_mv == pytest.approx(residual_mv(62.0), abs=0.01)
    assert result.height_mv == pytest.approx(138.0 - 17.038, abs=0.05)
    assert result.lobe_index == (7 if reverse else 0)
    assert result.residual_index == (1 if reverse else 6)


def test_last_lobe_has_no_residual():
    starts = [round(n * 2 * UI / PS) * PS for n in range(1, 5)]
    polarities = [1, -1, 1, -1]
    time, vdiff = lobe_train(starts, polarities, [150.0] * 4, [50.0, 50.0, 50.0, 120.0],
                             starts[-1] + 2 * UI)
    ends = [start + HOLDOFF for start in starts]
    result = eye_height_mv(time, vdiff, list(zip(starts, polarities)), ends)
    assert result.largest_residual_mv == pytest.approx(residual_mv(50.0), abs=0.01)


def test_swapped_polarity_changes_the_answer():
    starts, polarities = edge_lobes(prbs7(127))
    count = len(starts)
    time, vdiff = lobe_train(starts, polarities, [150.0] * count, [50.0] * count,
                             starts[-1] + 2 * UI)
    ends = [start + HOLDOFF for start in starts]
    flipped = [(start, -polarity) for start, polarity in zip(starts, polarities)]
    result = eye_height_mv(time, vdiff, flipped, ends)
    assert abs(result.height_mv - 136.259) > 50.0


def test_review_case_naive_window_negative():
    # Alternate lobes of 141 mV and 142 mV. A residual taken over everything
    # outside the hold-off windows reaches into the next lobe, which has the
    # opposite polarity, and gives 141 - 142 = -1 mV.
    starts = [round(n * 2 * UI / PS) * PS for n in range(1, 11)]
    polarities = [1, -1] * 5
    lobes = [141.0, 142.0] * 5
    time, vdiff = lobe_train(starts, polarities, lobes, [50.0] * 10, starts[-1] + 2 * UI)
    ends = [start + HOLDOFF for start in starts]

    naive = []
    for number in range(len(starts) - 1):
        window = (time >= ends[number]) & (time <= ends[number + 1])
        naive.append(np.max(-polarities[number] * vdiff[window]) * 1e3)
    assert 141.0 - max(naive) == pytest.approx(-1.0, abs=0.05)

    result = eye_height_mv(time, vdiff, list(zip(starts, polarities)), ends)
    assert result.height_mv == pytest.approx(141.0 - residual_mv(50.0), abs=0.05)
    assert result.valid


def test_closed_eye_is_marked_failed():
    # 40 mV lobes with a 50 mV tail and a hold-off ending 100 ps after the start
    starts = [round(n * 2 * UI / PS) * PS for n in range(1, 5)]
    polarities = [1, -1, 1, -1]
    time, vdiff = lobe_train(starts, polarities, [40.0] * 4, [50.0] * 4, starts[-1] + 2 * UI)
    ends = [start + 100 * PS for start in starts]
    result = eye_height_mv(time, vdiff, list(zip(starts, polarities)), ends)
    expected = 40.0 - 50.0 * math.exp(-10 / 240)
    assert result.height_mv == pytest.approx(expected, abs=0.05)
    assert result.height_mv < 0
    assert not result.valid
    with pytest.raises(MeasureError):
        agreement_pct(30.0, result.height_mv)


def height_inputs():
    starts = [round(n * 2 * UI / PS) * PS for n in range(1, 5)]
    polarities = [1, -1, 1, -1]
    time, vdiff = lobe_train(starts, polarities, [150.0] * 4, [50.0] * 4, starts[-1] + 2 * UI)
    ends = [start + HOLDOFF for start in starts]
    return time, vdiff, list(zip(starts, polarities)), ends


def test_eye_height_bad_input():
    time, vdiff, lobes, ends = height_inputs()
    cases = [
        (time, vdiff, lobes[:1], ends[:1]),
        (time, vdiff, [], []),
        (time, vdiff, lobes, ends[:-1]),
        (time, vdiff, [(lobes[0][0], 0)] + lobes[1:], ends),
        (time, vdiff, [lobes[1], lobes[0]] + lobes[2:], [ends[1], ends[0]] + ends[2:]),
        (time, vdiff, lobes, [ends[0] + 2 * UI] + ends[1:]),
        (time, vdiff, lobes, [lobes[0][0] - PS] + ends[1:]),
        (time, vdiff, lobes + [(time[-1] + UI, 1)], ends + [time[-1] + UI + HOLDOFF]),
        (time, vdiff, lobes, ends[:-1] + [time[-1] + PS]),
        (time, vdiff[:-1], lobes, ends),
        (time[::-1], vdiff, lobes, ends),
    ]
    for arguments in cases:
        with pytest.raises(MeasureError):
            eye_height_mv(*arguments)


def test_agreement():
    assert agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    assert agreement_pct(100.0, 80.0) == pytest.approx(25.0)
    assert agreement_pct(80.0, 100.0) == pytest.approx(20.0)
    for transistor in (0.0, -5.0, float("nan")):
        with pytest.raises(MeasureError):
            agreement_pct(100.0, transistor)


# ------------------------------------------------------------------------------
# Energy and ripple
# ------------------------------------------------------------------------------

def test_constant_power_energy():
    # 1 mW for 10 ns is 10 pJ, over 12 bits 0.8333 pJ/b
    time = np.array([0.0, 1.7, 2.0, 6.1, 9.9, 15.0, 20.0]) * 1e-9
    power = np.full(time.shape, 1e-3)
    energy = energy_pj_per_bit(time, power, 3.3e-9, 13.3e-9, 12)
    assert energy == pytest.approx(0.83333, abs=1e-5)


def test_ramp_power_interpolates_the_ends():
    # P = 1 mW * t / 10 ns, integral from 2.5 to 7.5 ns is 2.5 pJ, 5 bits
    time = np.array([0.0, 4.0, 6.0, 20.0]) * 1e-9
    power = 1e-3 * time / 10e-9
    assert energy_pj_per_bit(time, power, 2.5e-9, 7.5e-9, 5) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("power, t0, t1, bits", [
    (-1e-3, 1e-9, 5e-9, 4),
    (0.0, 1e-9, 5e-9, 4),
    (1e-3, 1e-9, 5e-9, 0),
    (1e-3, 1e-9, 5e-9, -3),
    (1e-3, 1e-9, 5e-9, 4.0),
    (1e-3, -1e-9, 5e-9, 4),
    (1e-3, 1e-9, 11e-9, 4),
    (1e-3, 5e-9, 1e-9, 4),
])
def test_energy_bad_input(power, t0, t1, bits):
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(time, np.full(time.shape, power), t0, t1, bits)


def test_ripple_of_sine_ignores_outside_spike():
    time = np.arange(0.0, 20e-9, 1e-12)
    supply = 1.2 + 0.010 * np.sin(2 * np.pi * 300e6 * time)
    supply[(time > 1e-9) & (time < 1.1e-9)] += 0.2
    assert ripple_pp_mv(time, supply, 5e-9, 15e-9) == pytest.approx(20.0, abs=0.01)
    assert ripple_pp_mv(time, supply, 0.5e-9, 15e-9) > 200.0


def test_ripple_interpolates_the_ends():
    assert ripple_pp_mv([0.0, 10e-9], [0.0, 1.0], 2e-9, 5e-9) == pytest.approx(300.0)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9), (5e-9, 2e-9)])
def test_ripple_bad_window(t0, t1):
    with pytest.raises(MeasureError):
        ripple_pp_mv([0.0, 10e-9], [0.0, 1.0], t0, t1)


def test_residual_stops_at_the_next_lobe_onset():
    # Each received lobe begins 30 ps before its launch time. A window that ran
    # to the next launch would read 150 mV * sin(pi * 30 / 90) = 130 mV of the
    # next lobe as a residual.
    starts = [round(n * 2 * UI / PS) * PS for n in range(1, 9)]
    polarities = [1, -1] * 4
    early = [start - 30 * PS for start in starts]
    time, vdiff = lobe_train(early, polarities, [150.0] * 8, [50.0] * 8, starts[-1] + 2 * UI)
    ends = [start + HOLDOFF for start in early]
    result = eye_height_mv(time, vdiff, list(zip(starts, polarities)), ends)
    assert result.largest_residual_mv == pytest.approx(residual_mv(50.0), abs=0.01)
    assert result.height_mv == pytest.approx(150.0 - residual_mv(50.0), abs=0.05)
