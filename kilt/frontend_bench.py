# ==============================================================================
# frontend_bench.py       Comparator front end on the received edges
# ==============================================================================
import sys

import numpy as np

from kilt import waves, window_bench as window
from kilt.window_bench import BenchError

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

# A threshold code inside both channels' windows at every corner
CODES = {"long": 14, "short": 24}

FRONT_END = ("v(xcmp.fep)", "v(xcmp.fen)")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def lobe_gains(time, vin, vfe, found, span=150e-12):
    """Gain of each lobe: the front end's peak over the input's peak.

    found holds (start, peak time, peak volts) of each input lobe with its
    sign taken out, as window_bench.lobes gives them. The front end's peak
    of the same sign is looked for from the input lobe's start to span after
    its peak.
    """
    time, vin = waves.checked_record(time, vin, "vin", BenchError)
    _, vfe = waves.checked_record(time, vfe, "vfe", BenchError)
    if not found:
        raise BenchError("no lobes to measure")
    gains = []
    for start, peak_at, peak in found:
        if peak <= 0:
            raise BenchError(f"lobe at {peak_at * 1e9:.3f} ns has no positive peak")
        inside = (time >= start) & (time <= peak_at + span)
        if not inside.any():
            raise BenchError(f"no samples around the lobe at {peak_at * 1e9:.3f} ns")
        sign = 1.0 if vin[np.argmin(np.abs(time - peak_at))] > 0 else -1.0
        gains.append(float(np.max(sign * vfe[inside])) / peak)
    return gains


def residuals(time, vfe, signs, holdoff_ends, next_starts, gain):
    """Largest front-end residual against each decision, referred to the input.

    Between each hold-off end and the start of the next lobe, the residual is
    the largest excursion of the sign opposite to the lobe that was decided.
    """
    time, vfe = waves.checked_record(time, vfe, "vfe", BenchError)
    if not (len(signs) == len(holdoff_ends) == len(next_starts)) or not signs:
        raise BenchError("signs, hold-off ends and next starts must match and not be empty")
    if not np.isfinite(gain) or gain <= 0:
        raise BenchError(f"gain must be positive, got {gain}")
    found = []
    for sign, end, start in zip(signs, holdoff_ends, next_starts):
        if sign not in (-1, 1):
            raise BenchError(f"a lobe sign must be +1 or -1, got {sign}")
        if start <= end:
            found.append(0.0)
            continue
        inside = (time >= end) & (time <= start)
        if not inside.any():
            raise BenchError(f"no samples from {end * 1e9:.3f} to {start * 1e9:.3f} ns")
        found.append(max(0.0, float(np.max(-sign * vfe[inside]))) / gain)
    return found


def holdoff_ends(time, window_level, half, lobe_starts, ui=window.UI):
    """End of the hold-off that follows each lobe's start, within one UI."""
    rises = waves.crossings(time, window_level, half, +1)
    falls = waves.crossings(time, window_level, half, -1)
    ends = []
    for start in lobe_starts:
        after = rises[(rises > start) & (rises < start + ui)]
        if after.size == 0:
            raise BenchError(f"no hold-off follows the lobe at {start * 1e9:.3f} ns")
        later = falls[falls > after[0]]
        if later.size == 0:
            raise BenchError(f"the hold-off after {start * 1e9:.3f} ns never ends")
        ends.append(float(later[0]))
    return ends


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def channel_figures(bench, name):
    code = CODES[name]
    result = bench.pattern(name, code, tag="front_end", extra=FRONT_END)
    if not result.works:
        raise BenchError(f"{name} channel at code {code}: {result.judgement.note}")
    data, vdd = result.data, bench.conditions.vdd
    time = data["time"]
    vin = data["v(rxd_a)"] - data["v(rxd_b)"]
    vfe = data[FRONT_END[0]] - data[FRONT_END[1]]
    found = window.lobes(time, vin, result.decisions)
    gains = lobe_gains(time, vin, vfe, found)
    gain = float(np.median(gains))
    starts = [start for start, _, _ in found]
    ends = holdoff_ends(time, window.blanking(data, vdd), vdd / 2, starts)
    signs = [direction for _, direction in result.decisions]
    following = starts[1:] + [starts[-1] + window.UI]
    left = residuals(time, vfe, signs, ends, following, gain)
    measured = window.pattern_figures(result, vdd)
    return {
        f"{name}_code": code,
        f"{name}_gain_low": min(gains),
        f"{name}_gain_high": max(gains),
        f"{name}_residual_mv": 1e3 * max(left),
        f"{name}_delay_peak_ps": measured["delay_peak_ps"],
        f"{name}_holdoff_ps": measured["holdoff_ps"],
        f"{name}_current_ma": measured["current_ma"],
    }


def main():
    try:
        conditions = window.environment_conditions()
        bench = window.Bench(conditions)
        figures = {}
        for name in window.CHANNELS:
            figures |= channel_figures(bench, name)
        bandwidth, gain = window.run_bandwidth(conditions, CODES["long"])
        figures |= {"bandwidth_ghz": bandwidth / 1e9, "gain_peak": gain,
                    "simulations": bench.runs + 1, "cpu_s": window.cpu_seconds()}
    except (BenchError, ValueError, OSError) as error:
        print(f"front-end bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
