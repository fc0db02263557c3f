# ==============================================================================
# measure.py              Lane bench figures from simulated waveforms
# ==============================================================================
from dataclasses import dataclass
from numbers import Integral

import numpy as np

from kilt import waves


class MeasureError(ValueError):
    """Bad or insufficient input to a lane measurement."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _finite(name, number):
    return waves.checked_number(name, number, MeasureError)


def _integer(name, number):
    if isinstance(number, bool) or not isinstance(number, Integral):
        raise MeasureError(f"{name} must be an integer, got {number!r}")
    return int(number)


def _record(time, value, name="value"):
    return waves.checked_record(time, value, name, MeasureError)


def _edges(name, edges):
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be a 1-D list of times")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} holds a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must be strictly increasing")
    return edges


def _window(time, value, t0, t1):
    """Samples of [t0, t1] with both ends interpolated."""
    t0 = _finite("window start", t0)
    t1 = _finite("window end", t1)
    if not t0 < t1:
        raise MeasureError(f"window start {t0:.6g} s is not before its end {t1:.6g} s")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError(f"window {t0:.6g} to {t1:.6g} s leaves the record "
                           f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > t0) & (time < t1)
    times = np.concatenate(([t0], time[inside], [t1]))
    values = np.concatenate(([np.interp(t0, time, value)], value[inside],
                             [np.interp(t1, time, value)]))
    return times, values


# ------------------------------------------------------------------------------
# Eye width
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Slack:
    """Worst setup and hold slack over the judged clock edges."""
    setup_s: float
    hold_s:  float
    ui_s:    float
    edges:   int

    @property
    def width_ui(self):
        return (self.setup_s + self.hold_s) / self.ui_s

    @property
    def negative_sides(self):
        """Names of the sides whose slack is below zero."""
        return [name for name, slack in (("setup", self.setup_s), ("hold", self.hold_s)) if slack < 0]


def _distances(data_edges, clock_edges, ui_s):
    data = _edges("data edges", data_edges)
    clock = _edges("clock edges", clock_edges)
    if data.size == 0 or clock.size == 0:
        return np.empty(0), np.empty(0)

    # a transition at the clock edge itself counts as before it
    after_index = np.searchsorted(data, clock, side="right")
    judged = (after_index > 0) & (after_index < data.size)
    clock = clock[judged]
    after_index = after_index[judged]
    before = np.minimum(clock - data[after_index - 1], ui_s)
    after = np.minimum(data[after_index] - clock, ui_s)
    return before, after


def worst_slack(pairs, setup_s, hold_s, ui_s):
    """Worst setup and hold slack over several (data_edges, clock_edges) pairs.

    Each pair is one flop input with its own clock edges. For each clock edge
    the setup side is the distance to the latest data transition at or before
    it and the hold side the distance to the earliest one after it, each at
    most one UI. A clock edge is judged only when the record holds a data
    transition on both sides of it.
    """
    setup_s = _finite("setup_s", setup_s)
    hold_s = _finite("hold_s", hold_s)
    ui_s = _finite("ui_s", ui_s)
    if ui_s <= 0:
        raise MeasureError(f"ui_s must be positive, got {ui_s}")
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no (data_edges, clock_edges) pairs given")

    befores = []
    afters = []
    for number, pair in enumerate(pairs):
        try:
            data_edges, clock_edges = pair
        except (TypeError, ValueError):
            raise MeasureError(f"pair {number} is not (data_edges, clock_edges)") from None
        before, after = _distances(data_edges, clock_edges, ui_s)
        befores.append(before)
        afters.append(after)
    before = np.concatenate(befores)
    after = np.concatenate(afters)
    if before.size == 0:
        raise MeasureError("no clock edge has a data transition on both sides, "
                           "so no eye width can be judged")
    return Slack(setup_s=float(before.min() - setup_s), hold_s=float(after.min() - hold_s),
                 ui_s=ui_s, edges=int(before.size))


def eye_width_ui(data_edges, clock_edges, setup_s, hold_s, ui_s):
    """Smallest setup slack plus smallest hold slack at one flop input, in UI."""
    return worst_slack([(data_edges, clock_edges)], setup_s, hold_s, ui_s).width_ui


def eye_width_ui_pairs(pairs, setup_s, hold_s, ui_s):
    """Eye width over several flop inputs, from the worst setup and worst hold."""
    return worst_slack(pairs, setup_s, hold_s, ui_s).width_ui


# ------------------------------------------------------------------------------
# Eye height
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class EyeHeight:
    """Eye height at the comparator input. valid is False at zero or less."""
    height_mv:           float
    smallest_lobe_mv:    float
    largest_residual_mv: float
    lobe_index:          int
    residual_index:      int
    valid:               bool


def eye_height_mv(time, vdiff, lobes, holdoff_ends):
    """Smallest lobe peak minus largest opposite residual outside hold-off.

    lobes is a list of (start_time, polarity) in time order, polarity +1 for
    a lobe that sets the comparator and -1 for one that clears it. The peak of
    lobe i is the largest polarity * vdiff from its start to the next lobe's
    start (or the end of record). The residual after lobe i is the largest
    -polarity * vdiff from holdoff_ends[i] to the onset of the next lobe, the
    last low point before that lobe's peak, found by walking back from the
    peak while the next lobe's polarity * vdiff keeps falling. The last lobe
    has no residual window. vdiff is in volts and every lobe must start
    inside the record, with the last hold-off ending inside it too.
    """
    time, vdiff = _record(time, vdiff, "vdiff")
    lobes = list(lobes)
    holdoff_ends = list(holdoff_ends)
    if not lobes:
        raise MeasureError("no lobes given")
    if len(holdoff_ends) != len(lobes):
        raise MeasureError(f"{len(lobes)} lobes but {len(holdoff_ends)} hold-off ends")

    starts = []
    polarities = []
    for number, lobe in enumerate(lobes):
        try:
            start, polarity = lobe
        except (TypeError, ValueError):
            raise MeasureError(f"lobe {number} is not (start_time, polarity)") from None
        if isinstance(polarity, bool) or polarity not in (1, -1):
            raise MeasureError(f"lobe {number} polarity must be +1 or -1, got {polarity!r}")
        starts.append(_finite(f"lobe {number} start", start))
        polarities.append(int(polarity))
    ends = [_finite(f"hold-off end {number}", end) for number, end in enumerate(holdoff_ends)]

    # timing checks
    if starts[0] < time[0] or starts[-1] >= time[-1]:
        raise MeasureError(f"lobe starts {starts[0]:.6g} to {starts[-1]:.6g} s leave the record "
                           f"{time[0]:.6g} to {time[-1]:.6g} s")
    for number in range(len(starts)):
        if ends[number] <= starts[number]:
            raise MeasureError(f"hold-off end {number} is not after its lobe start")
        if number + 1 < len(starts):
            if starts[number + 1] <= starts[number]:
                raise MeasureError(f"lobe {number + 1} does not start after lobe {number}")
            if ends[number] >= starts[number + 1]:
                raise MeasureError(f"hold-off {number} ends at or after the start of lobe "
                                   f"{number + 1}, so no residual window is left")
    if ends[-1] > time[-1]:
        raise MeasureError("the record ends inside the last lobe's hold-off, "
                           "so its peak may be cut off")
    if len(starts) < 2:
        raise MeasureError("one lobe leaves no residual window, at least two are needed")

    # peaks, and the time of each
    peaks = []
    peak_times = []
    for number, (start, polarity) in enumerate(zip(starts, polarities)):
        stop = starts[number + 1] if number + 1 < len(starts) else time[-1]
        times, values = _window(time, vdiff, start, stop)
        peaks.append(float(np.max(polarity * values)))
        peak_times.append(float(times[np.argmax(polarity * values)]))

    # A received lobe begins before its launch time, so a window that ran to
    # the next launch would read the next lobe's leading edge as a residual.
    residuals = []
    for number in range(len(starts) - 1):
        times, values = _window(time, vdiff, ends[number], peak_times[number + 1])
        rising = polarities[number + 1] * values
        onset = len(rising) - 1
        while onset > 0 and rising[onset - 1] < rising[onset]:
            onset -= 1
        residuals.append(float(np.max(-polarities[number] * values[:onset + 1])))

    lobe_index = int(np.argmin(peaks))
    residual_index = int(np.argmax(residuals))
    smallest = peaks[lobe_index] * 1e3
    largest = residuals[residual_index] * 1e3
    height = smallest - largest
    return EyeHeight(height_mv=height, smallest_lobe_mv=smallest, largest_residual_mv=largest,
                     lobe_index=lobe_index, residual_index=residual_index, valid=height > 0)


def agreement_pct(model, transistor):
    """Model against transistor figure, 100 * |model - transistor| / |transistor|."""
    model = _finite("model figure", model)
    transistor = _finite("transistor figure", transistor)
    if transistor <= 0:
        raise MeasureError(f"transistor figure {transistor:.6g} is zero or less, "
                           "a failed figure cannot be a denominator")
    return 100.0 * abs(model - transistor) / abs(transistor)


# ------------------------------------------------------------------------------
# Energy and ripple
# ------------------------------------------------------------------------------

def energy_pj_per_bit(time, power_w, t0, t1, bits):
    """Trapezoidal energy of power_w over [t0, t1] per bit, in pJ.

    power_w is the power drawn from the supplies, positive when drawn. Note
    that ngspice reports the current of a supply that delivers power as
    negative, so vdd * i(vdd) must be negated. Zero or negative energy is
    refused.
    """
    time, power = _record(time, power_w, "power")
    bits = _integer("bits", bits)
    if bits <= 0:
        raise MeasureError(f"bits must be positive, got {bits}")
    times, values = _window(time, power, t0, t1)
    energy = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))
    if energy <= 0:
        raise MeasureError(f"energy over the window is {energy:.6g} J, zero or less "
                           "(check the sign of the supply current)")
    return energy * 1e12 / bits


def ripple_pp_mv(time, value, t0, t1):
    """Peak-to-peak of value (volts) over [t0, t1], in mV."""
    time, value = _record(time, value)
    _, values = _window(time, value, t0, t1)
    return float(np.max(values) - np.min(values)) * 1e3
