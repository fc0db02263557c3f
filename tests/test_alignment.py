# ==============================================================================
# test_alignment.py       Labelling of received bits by the clock path
# ==============================================================================

import numpy as np
import pytest

from kilt import alignment
from kilt.measure import MeasureError
from kilt.prbs import prbs7

UI = 833.3e-12


# ------------------------------------------------------------------------------
# Synthetic lane
# ------------------------------------------------------------------------------
# Clock launches in the middle of bits 0..N-1, the comparator answers 100 ps
# later, the retiming clock follows it by 500 ps, and the divided clock rises
# on every second rising edge of the retiming clock.

def synthetic(count=24, comparator_delay=100e-12, clock_delay=500e-12, missing=None):
    launches = (np.arange(count) + 0.5) * UI + 200e-12
    comparator = launches + comparator_delay
    if missing is not None:
        comparator = np.delete(comparator, missing)
    clock = comparator + clock_delay
    rising, falling = clock[0::2], clock[1::2]
    half_rising = rising[1::2] + 60e-12
    half_falling = rising[2::2] + 60e-12
    return launches, comparator, rising, falling, half_rising, half_falling


def test_latest_before_known_answer():
    marks = [1.0, 2.0, 3.0]
    assert list(alignment.latest_before([0.5, 1.0, 1.5, 3.5], marks)) == [-1, -1, 0, 2]


def test_latest_before_rejects_unsorted_marks():
    with pytest.raises(MeasureError):
        alignment.latest_before([1.0], [2.0, 1.0])


def test_sampled_bits_sit_half_a_ui_into_their_bit():
    origin = 3.1e-9
    launches = origin + np.array([-1.5, 0.5, 1.45, 2.6]) * UI
    assert list(alignment.sampled_bits(launches, origin, UI)) == [-2, 0, 1, 2]
    with pytest.raises(MeasureError):
        alignment.sampled_bits(launches, origin, 0.0)


def alternate(count, first=1):
    return first * (1 - 2 * (np.arange(count) % 2))


def clock_of(launches, comparator, rising, falling, signs=None):
    bits = alignment.sampled_bits(launches, 200e-12, UI)
    signs = alternate(len(comparator)) if signs is None else signs
    return alignment.label_clock(launches, alternate(len(launches)), bits, comparator, signs, rising, falling, UI)


def test_clock_edges_take_the_bit_of_their_launch():
    launches, comparator, rising, falling, _, _ = synthetic()
    clock = clock_of(launches, comparator, rising, falling)
    assert list(clock.rising_bit) == list(range(0, 24, 2))
    assert list(clock.falling_bit) == list(range(1, 24, 2))
    assert clock.latency == pytest.approx(100e-12)


def test_clock_edges_beyond_a_ui_of_delay_keep_their_bit():
    launches, comparator, rising, falling, _, _ = synthetic(clock_delay=1.4 * UI)
    clock = clock_of(launches, comparator, rising, falling)
    assert clock.rising_bit[0] == 0 and clock.falling_bit[0] == 1


@pytest.mark.parametrize("ui, delay", [(UI, 900e-12), (625e-12, 648e-12)])
def test_a_comparator_slower_than_a_ui_keeps_its_launch(ui, delay):
    # 900 ps from launch to edge at 1.2 Gb/s, and the 648 ps comparator at 1.6 Gb/s
    launches = (np.arange(30) + 0.5) * ui + 200e-12
    comparator = launches + delay + 8e-12 * np.sin(np.arange(30))
    clock = alignment.label_clock(launches, alternate(30), np.arange(30), comparator, alternate(30),
                                  comparator[0::2] + 0.6e-9, comparator[1::2] + 0.6e-9, ui)
    assert list(clock.rising_bit) == list(range(0, 30, 2))
    assert list(clock.falling_bit) == list(range(1, 30, 2))
    assert clock.latency == pytest.approx(delay, abs=8e-12)
    # the latest launch before each edge, the old rule, is a bit late
    assert list(alignment.latest_before(comparator[:-1], launches)) == list(range(1, 30))


def test_a_comparator_that_starts_high_skips_the_first_lobe():
    # the first, positive lobe finds the latch already set, so the first edge
    # falls and answers the second launch
    launches, comparator, rising, falling, _, _ = synthetic(comparator_delay=900e-12)
    clock = clock_of(launches, comparator[1:], falling, rising[1:], signs=alternate(23, -1))
    assert clock.latency == pytest.approx(900e-12)
    assert list(clock.rising_bit[:3]) == [1, 3, 5]
    assert list(clock.falling_bit[:3]) == [2, 4, 6]


def test_edges_before_the_first_launch_are_dropped_with_their_clock_edges():
    launches, comparator, rising, falling, _, _ = synthetic()
    early = launches[0] - 300e-12
    clock = clock_of(launches, np.append(early, comparator[1:]), np.append(early + 500e-12, falling),
                     rising[1:], signs=np.append(-1, alternate(23, -1)))
    assert clock.rising_bit[0] == -1
    assert list(clock.rising_bit[1:4]) == [1, 3, 5]


def test_delays_that_spread_past_half_a_ui_fail():
    launches = (np.arange(12) + 0.5) * UI
    comparator = launches + 300e-12
    comparator[7] += 0.3 * UI
    comparator[3] -= 0.25 * UI
    with pytest.raises(MeasureError, match="spread"):
        alignment.label_clock(launches, alternate(12), np.arange(12), comparator, alternate(12),
                              comparator[0::2], comparator[1::2], UI)


def test_a_lost_clock_lobe_leaves_its_bit_unsampled():
    # the latch misses lobe 5, so lobe 6 finds it already in its state
    launches, comparator, rising, falling, _, _ = synthetic()
    kept = np.delete(np.arange(24), [5, 6])
    comparator = comparator[kept]
    clock_edges = comparator + 500e-12
    clock = clock_of(launches, comparator, clock_edges[0::2], clock_edges[1::2], signs=alternate(24)[kept])
    sampled = set(clock.rising_bit) | set(clock.falling_bit)
    assert {5, 6}.isdisjoint(sampled) and {4, 7} <= sampled


def test_two_comparator_edges_on_one_launch_fail():
    launches, comparator, rising, falling, _, _ = synthetic()
    doubled = np.insert(comparator, 5, comparator[4] + 30e-12)
    signs = np.insert(alternate(24), 5, 1)
    with pytest.raises(MeasureError):
        clock_of(launches, doubled, rising, falling, signs=signs)


def test_an_edge_of_the_wrong_sign_fails():
    launches, comparator, rising, falling, _, _ = synthetic()
    with pytest.raises(MeasureError):
        clock_of(launches, comparator[:3], rising[:2], falling[:1], signs=np.array([-1, -1, 1]))


def test_launches_of_one_sign_only_fail_with_a_message():
    # the short-mode falling drive once stayed under the launch level, so
    # only the positive launches were found
    launches, comparator, rising, falling, _, _ = synthetic()
    bits = alignment.sampled_bits(launches, 200e-12, UI)
    positive = alternate(24) > 0
    with pytest.raises(MeasureError, match="no negative launch"):
        alignment.label_clock(launches[positive], np.ones(12, int), bits[positive], comparator, alternate(24),
                              rising, falling, UI)
    with pytest.raises(MeasureError, match="no positive launch"):
        alignment.label_clock(launches[~positive], -np.ones(12, int), bits[~positive], comparator, alternate(24),
                              rising, falling, UI)


def test_more_clock_edges_than_comparator_edges_fail():
    launches, comparator, rising, falling, _, _ = synthetic()
    with pytest.raises(MeasureError):
        clock_of(launches, comparator[:-3], rising, falling)


# ------------------------------------------------------------------------------
# Transmit latency
# ------------------------------------------------------------------------------

def transmit_pulses(bits, origin, rest=0):
    levels = [rest] + list(bits)
    starts = [origin + k * UI for k in range(len(bits)) if levels[k + 1] != levels[k]]
    signs = [1 if bits[k] else -1 for k in range(len(bits)) if levels[k + 1] != levels[k]]
    return np.array(starts), np.array(signs)


@pytest.mark.parametrize("latency_ui", [0.31, 2.66, 5.0])
def test_transmit_origin_is_found_whole_and_fraction(latency_ui):
    bits = [0, 1] * 4 + prbs7(60)
    origin = 2e-9 + latency_ui * UI
    starts, signs = transmit_pulses(bits, origin)
    starts = starts + 6e-12 * np.cos(np.arange(starts.size))
    found = alignment.transmit_origin(starts, signs, bits, UI)
    assert found.time == pytest.approx(origin, abs=3e-12)
    assert found.matched == found.transitions


def test_stray_pulses_ahead_of_the_stream_are_outvoted():
    # the serialiser's latches power up holding a 1 for a moment
    bits = [0, 1] * 4 + prbs7(60)
    starts, signs = transmit_pulses(bits, 4e-9)
    starts = np.concatenate([[4e-9 - 2.5 * UI, 4e-9 - 2.0 * UI], starts])
    signs = np.concatenate([[1, -1], signs])
    found = alignment.transmit_origin(starts, signs, bits, UI)
    assert found.time == pytest.approx(4e-9, abs=0.3 * UI)


def test_transmit_origin_with_a_short_record():
    # pulses end where the record does; the first transitions still fix it
    bits = [0, 1] * 4 + prbs7(60)
    starts, signs = transmit_pulses(bits, 4e-9)
    found = alignment.transmit_origin(starts[:30], signs[:30], bits, UI)
    assert found.time == pytest.approx(4e-9, abs=1e-15)


def test_transmit_pulses_that_match_no_latency_fail():
    bits = [0, 1] * 4 + prbs7(60)
    starts, signs = transmit_pulses(bits, 4e-9)
    shuffled = np.random.default_rng(7).permutation(signs)
    with pytest.raises(MeasureError):
        alignment.transmit_origin(starts, shuffled, bits, UI)
    with pytest.raises(MeasureError):
        alignment.transmit_origin([], [], bits, UI)


def test_an_alternating_stream_alone_is_ambiguous():
    bits = [0, 1] * 12
    starts, signs = transmit_pulses(bits, 4e-9)
    with pytest.raises(MeasureError, match="more than one"):
        alignment.transmit_origin(starts[4:], signs[4:], bits, UI)


# ------------------------------------------------------------------------------
# Deserialiser outputs
# ------------------------------------------------------------------------------

def labels_of(clock, half_rising, half_falling):
    """Labels of the deserialiser outputs, every output read as 0."""
    return alignment.label_outputs(clock, half_rising, half_falling, 2 * UI,
                                   {name: (lambda at: np.zeros(len(at), int)) for name in
                                    ("q0_even", "q1_even", "q0_odd", "q1_odd")})


def test_outputs_are_labelled_in_order_without_gaps():
    launches, comparator, rising, falling, half_rising, half_falling = synthetic(count=40)
    clock = clock_of(launches, comparator, rising, falling)
    received = labels_of(clock, half_rising, half_falling)
    inside = received.bit[(received.bit >= 8) & (received.bit <= 30)]
    assert list(inside) == list(range(8, 31))


def test_q1_holds_the_earlier_bits():
    launches, comparator, rising, falling, half_rising, half_falling = synthetic(count=40)
    clock = clock_of(launches, comparator, rising, falling)
    level = {"q1_even": 0, "q1_odd": 0, "q0_even": 1, "q0_odd": 1}
    received = alignment.label_outputs(clock, half_rising, half_falling, 2 * UI,
                                       {name: (lambda at, value=value: np.full(len(at), value))
                                        for name, value in level.items()})
    # clk_half rises just after the clk edge of bit 4m + 2. Its q1 holds bits
    # 4m - 2 and 4m - 1 from the previous fall, and q0 holds 4m and 4m + 1.
    by_bit = dict(zip(received.bit, received.value))
    assert [by_bit[bit] for bit in range(8, 24)] == [1, 1, 0, 0] * 4


def test_compare_counts_wrong_and_repeated_bits():
    sent = [0, 1, 1, 0, 1, 0, 0, 1]
    received = alignment.Received(np.array([0, 1, 2, 3, 4, 5, 6, 7, 7]), np.array([0, 1, 0, 0, 1, 0, 0, 1, 1]))
    # bit 2 wrong, bit 7 read twice
    assert alignment.compare(sent, received, 0, 7) == (2, 8)
    assert alignment.compare(sent, received, 3, 6) == (0, 4)


def test_compare_with_an_unlabelled_bit_fails():
    sent = [0, 1, 1, 0, 1, 0, 0, 1]
    received = alignment.Received(np.array([0, 1, 2, 3, 4, 5, 7]), np.array([0, 1, 1, 0, 1, 0, 1]))
    with pytest.raises(MeasureError, match="bits 6"):
        alignment.compare(sent, received, 0, 7)
    with pytest.raises(MeasureError, match="never sent"):
        alignment.compare(sent, received, 0, 8)


def test_compare_of_an_empty_range_fails():
    received = alignment.Received(np.array([0]), np.array([0]))
    with pytest.raises(MeasureError):
        alignment.compare([0], received, 3, 2)
