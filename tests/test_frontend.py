# ==============================================================================
# test_frontend.py        Front-end bench measurements on known signals
# ==============================================================================
import numpy as np
import pytest

from kilt import frontend_bench as front
from kilt.window_bench import BenchError

STEP = 1e-12
TIME = np.arange(0.0, 4e-9, STEP)


def lobe(centre, peak, width=40e-12):
    return peak * np.exp(-0.5 * ((TIME - centre) / width) ** 2)


# ------------------------------------------------------------------------------
# Lobe gain
# ------------------------------------------------------------------------------

def found_for(vin, centres):
    found = []
    for centre in centres:
        k = int(round(centre / STEP))
        peak = abs(vin[k])
        found.append((centre - 100e-12, centre, peak))
    return found


def test_gain_known_answer_with_delay():
    vin = lobe(1e-9, 0.12) - lobe(2e-9, 0.12)
    vfe = 2.0 * np.interp(TIME - 15e-12, TIME, vin)
    gains = front.lobe_gains(TIME, vin, vfe, found_for(vin, [1e-9, 2e-9]))
    assert gains == pytest.approx([2.0, 2.0], rel=0.01)


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_gain_each_lobe_in_order(first, second):
    vin = lobe(1e-9, 0.1) - lobe(2e-9, 0.1)
    vfe = first * lobe(1e-9, 0.1) - second * lobe(2e-9, 0.1)
    gains = front.lobe_gains(TIME, vin, vfe, found_for(vin, [1e-9, 2e-9]))
    assert gains == pytest.approx([first, second], rel=0.01)


def test_gain_of_inverted_front_end_is_not_positive():
    vin = lobe(1e-9, 0.1)
    gains = front.lobe_gains(TIME, vin, -vin, found_for(vin, [1e-9]))
    assert gains[0] < 0.1


def test_gain_garbled_input_fails():
    vin = lobe(1e-9, 0.1)
    with pytest.raises(BenchError):
        front.lobe_gains(TIME, vin, vin[:-5], found_for(vin, [1e-9]))
    bad = vin.copy()
    bad[10] = np.nan
    with pytest.raises(BenchError):
        front.lobe_gains(TIME, vin, bad, found_for(vin, [1e-9]))
    with pytest.raises(BenchError):
        front.lobe_gains(TIME, vin, vin, [])


# ------------------------------------------------------------------------------
# Residual after the hold-off
# ------------------------------------------------------------------------------

def test_residual_known_answer():
    vfe = lobe(1e-9, 0.3) - lobe(1.6e-9, 0.02, 100e-12)
    left = front.residuals(TIME, vfe, [1], [1.4e-9], [2.5e-9], 2.0)
    assert left == pytest.approx([0.01], rel=0.02)


@pytest.mark.parametrize("small, large", [(0.01, 0.02), (0.02, 0.01)])
def test_residual_each_decision_both_orders(small, large):
    vfe = (lobe(0.5e-9, 0.3) - lobe(1.0e-9, small, 100e-12)
           - lobe(2.0e-9, 0.3) + lobe(2.5e-9, large, 100e-12))
    left = front.residuals(TIME, vfe, [1, -1], [0.8e-9, 2.3e-9], [1.7e-9, 3.5e-9], 1.0)
    assert left == pytest.approx([small, large], rel=0.02)
    assert max(left) == pytest.approx(max(small, large), rel=0.02)


def test_residual_of_the_lobe_sign_is_not_counted():
    vfe = lobe(1e-9, 0.3) + lobe(1.6e-9, 0.05, 100e-12)
    left = front.residuals(TIME, vfe, [1], [1.4e-9], [2.5e-9], 1.0)
    assert left == [0.0]


def test_residual_garbled_input_fails():
    vfe = lobe(1e-9, 0.3)
    with pytest.raises(BenchError):
        front.residuals(TIME, vfe, [1, -1], [1.4e-9], [2.5e-9], 1.0)
    with pytest.raises(BenchError):
        front.residuals(TIME, vfe, [2], [1.4e-9], [2.5e-9], 1.0)
    with pytest.raises(BenchError):
        front.residuals(TIME, vfe, [1], [1.4e-9], [2.5e-9], 0.0)
    with pytest.raises(BenchError):
        front.residuals(TIME[::-1], vfe, [1], [1.4e-9], [2.5e-9], 1.0)


# ------------------------------------------------------------------------------
# Hold-off ends
# ------------------------------------------------------------------------------

def test_holdoff_ends_known_answer():
    level = np.where((TIME > 1.2e-9) & (TIME < 1.6e-9), 1.2, 0.0)
    level += np.where((TIME > 2.2e-9) & (TIME < 2.5e-9), 1.2, 0.0)
    ends = front.holdoff_ends(TIME, level, 0.6, [1.0e-9, 2.0e-9])
    assert ends == pytest.approx([1.6e-9, 2.5e-9], abs=2e-12)


def test_holdoff_missing_or_endless_fails():
    level = np.where(TIME > 1.2e-9, 1.2, 0.0)
    with pytest.raises(BenchError):
        front.holdoff_ends(TIME, level, 0.6, [1.0e-9])
    with pytest.raises(BenchError):
        front.holdoff_ends(TIME, np.zeros_like(TIME), 0.6, [1.0e-9])
