# ==============================================================================
# alignment.py            Labels received bits with the bits sent
# ==============================================================================
# Every received bit is labelled from the record itself. The data lane's
# transmit latency is read from its coil drive, the clock lane's launch-to-edge
# latency from its comparator's edges, and the flop chain is followed from the
# clock edges. No search over receive latencies is made, so a bit that slips by a UI
# counts as an error.

import dataclasses

import numpy as np

from kilt.measure import MeasureError


def latest_before(times, marks):
    """Index into marks (sorted) of the latest mark strictly before each time; -1 where none."""
    marks = np.asarray(marks, dtype=float)
    if marks.size > 1 and np.any(np.diff(marks) <= 0):
        raise MeasureError("marks must be strictly increasing")
    return np.searchsorted(marks, np.asarray(times, dtype=float), side="left") - 1


# ------------------------------------------------------------------------------
# Transmit side
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Origin:
    """Boundary of sent bit 0 at the data coil drive, and how well the pulses fit it."""

    time: float
    matched: int
    transitions: int


def transmit_origin(starts, signs, bits, ui, rest=0):
    """Find where sent bit 0 starts at the data lane's coil drive.

    A pulse starts at origin + k * ui, with the sign of the new level, for every
    bit k that differs from bit k - 1 (bit -1 is the rest level). The phase
    within the UI is the circular mean of the pulse starts. The whole-UI part is
    the offset at which the signed pulses match the most sent transitions, so
    a stray pulse ahead of the stream (a latch's power-up state) is outvoted.
    The offset must be unique and match at least half of them, or the record
    is refused.
    """
    starts = np.asarray(starts, dtype=float)
    signs = np.asarray(signs, dtype=int)
    if ui <= 0:
        raise MeasureError(f"unit interval must be positive, not {ui}")
    if starts.size == 0 or starts.shape != signs.shape:
        raise MeasureError("the data coil drive shows no pulse")
    if np.any(np.diff(starts) <= 0):
        raise MeasureError("data pulse starts must be strictly increasing")

    levels = np.concatenate(([rest], np.asarray(bits, dtype=int)))
    expected = np.diff(levels)
    transitions = int(np.count_nonzero(expected))

    # phase, then whole UIs
    angle = 2 * np.pi * (starts - starts[0]) / ui
    phase = starts[0] + ui * np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi)
    slots = np.rint((starts - phase) / ui).astype(int)
    offsets = np.arange(-len(bits), len(bits))
    scores = np.zeros(offsets.size, dtype=int)
    for number, offset in enumerate(offsets):
        index = slots + offset
        inside = (index >= 0) & (index < len(bits))
        scores[number] = np.count_nonzero(expected[index[inside]] == signs[inside])
    best = int(np.argmax(scores))
    if np.count_nonzero(scores == scores[best]) > 1:
        raise MeasureError("the data pulses fit the sent bits equally well at more than one latency")
    if 2 * scores[best] < transitions:
        raise MeasureError(f"the data pulses match {scores[best]} of {transitions} sent transitions at best")
    return Origin(time=float(phase - offsets[best] * ui), matched=int(scores[best]), transitions=transitions)


def sampled_bits(launches, origin, ui):
    """Sent bit that each clock launch samples: launches sit half a UI into their bit."""
    if ui <= 0:
        raise MeasureError(f"unit interval must be positive, not {ui}")
    return np.rint((np.asarray(launches, dtype=float) - origin) / ui - 0.5).astype(int)


# ------------------------------------------------------------------------------
# Receive clock
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class ClockEdges:
    """Receive clock edges, each with the sent bit that it samples."""

    rising: np.ndarray
    rising_bit: np.ndarray
    falling: np.ndarray
    falling_bit: np.ndarray
    latency: float


def label_clock(launches, launch_signs, launch_bits, comparator_edges, edge_signs, clock_rising,
                clock_falling, ui):
    """Follow each clock launch through the clock comparator to the retiming clock.

    A rising comparator edge answers a positive lobe and a falling one a
    negative lobe, and same-sign launches are two UI apart, so each edge is
    laid to the latest launch of its own sign before it. The launch-to-edge
    latency is the mean of those delays, which must spread by no more than
    half a UI. This holds for a latency of up to two UI whatever state the
    comparator starts in. Edges before the first launch answer none and are
    dropped with the retiming clock edges that follow them. The k-th edge of
    the deskewed clock is the comparator's k-th edge, delayed.
    """
    launches = np.asarray(launches, dtype=float)
    launch_signs = np.asarray(launch_signs, dtype=int)
    edges = np.asarray(comparator_edges, dtype=float)
    edge_signs = np.asarray(edge_signs, dtype=int)
    if launches.size == 0 or edges.size == 0:
        raise MeasureError("the clock lane shows no launch or no comparator edge")
    if launch_signs.shape != launches.shape or edge_signs.shape != edges.shape:
        raise MeasureError("every launch and every comparator edge needs a sign")
    if np.any(np.diff(launches) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasureError("clock launches and comparator edges must be strictly increasing")

    # edges ahead of the first launch
    early = int(np.count_nonzero(edges <= launches[0]))
    edges, edge_signs = edges[early:], edge_signs[early:]
    if edges.size == 0:
        raise MeasureError("no clock comparator edge follows a launch")

    # latest launch of the same sign before each edge
    cause = np.full(edges.size, -1)
    for sign in (+1, -1):
        own = np.flatnonzero(launch_signs == sign)
        if own.size == 0 and np.any(edge_signs == sign):
            raise MeasureError(f"the clock lane shows no {'positive' if sign > 0 else 'negative'} launch "
                               "for its comparator's edges of that sign")
        index = latest_before(edges[edge_signs == sign], launches[own])
        cause[edge_signs == sign] = np.where(index >= 0, own[np.maximum(index, 0)], -1)
    if np.any(cause < 0):
        raise MeasureError("a clock comparator edge follows no launch of its own sign")
    delays = edges - launches[cause]
    spread = float(delays.max() - delays.min())
    if spread > 0.5 * ui:
        raise MeasureError(f"launch-to-edge delays spread by {spread / ui:.2f} UI, more than 0.5 UI")
    if np.any(np.diff(cause) <= 0):
        raise MeasureError("two clock comparator edges answer one launch")
    comparator_bit = np.asarray(launch_bits)[cause]

    rising = np.asarray(clock_rising, dtype=float)
    falling = np.asarray(clock_falling, dtype=float)
    clock = np.concatenate([rising, falling])
    order = np.argsort(clock, kind="stable")
    if clock.size - early > edges.size:
        raise MeasureError(f"the retiming clock has {clock.size} edges for {edges.size + early} comparator edges")
    bits = np.full(clock.size, -1, dtype=int)
    bits[order[early:]] = comparator_bit[: clock.size - early]
    return ClockEdges(rising, bits[: rising.size], falling, bits[rising.size:], float(np.mean(delays)))


# ------------------------------------------------------------------------------
# Deserialiser outputs
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Received:
    """Bits read at the deserialiser outputs, each with the sent bit it should hold."""

    bit: np.ndarray
    value: np.ndarray


def label_outputs(clock, half_rising, half_falling, read_delay, outputs):
    """Label the deserialiser outputs from the flop chain of the data lane.

    The rising-edge flop samples at clk rising, the even flop re-times it at the
    next clk falling edge, and the odd flop samples at clk falling. At a rising
    edge of clk_half, q0 takes the flop output present then and q1 the one
    present at the previous falling edge of clk_half. outputs maps q0_even,
    q1_even, q0_odd and q1_odd to a function of read times giving 0, 1 or -1.
    """
    half_rising = np.asarray(half_rising, dtype=float)
    half_falling = np.asarray(half_falling, dtype=float)
    if clock.rising.size == 0 or clock.falling.size == 0 or half_rising.size == 0:
        raise MeasureError("the receive clock or the divided clock has no edges")
    previous_rise = latest_before(clock.falling, clock.rising)
    even_bit = np.where(previous_rise >= 0, clock.rising_bit[previous_rise], -1)
    odd_bit = clock.falling_bit

    def held(update_bits, times):
        index = latest_before(times, clock.falling)
        return np.where(index >= 0, np.asarray(update_bits)[index], -1)

    previous_fall = latest_before(half_rising, half_falling)
    usable = previous_fall >= 0
    rising = half_rising[usable]
    falling = half_falling[previous_fall[usable]]
    read = rising + read_delay
    bits, values = [], []
    for name, update_bits, at in (("q1_even", even_bit, falling), ("q1_odd", odd_bit, falling),
                                  ("q0_even", even_bit, rising), ("q0_odd", odd_bit, rising)):
        bits.append(held(update_bits, at))
        values.append(np.asarray(outputs[name](read), dtype=int))
    bits, values = np.concatenate(bits), np.concatenate(values)
    keep = bits >= 0
    order = np.argsort(bits[keep], kind="stable")
    return Received(bits[keep][order], values[keep][order])


def compare(sent, received, first, last):
    """Errors and bits compared over the sent bits first..last (inclusive).

    Every bit in that range must be labelled, or the comparison is refused. A
    bit read more than once is a slip of the pipeline and counts as an error.
    """
    if last < first:
        raise MeasureError("the compared range is empty")
    if last >= len(sent):
        raise MeasureError(f"bit {last} was never sent")
    wanted = np.arange(first, last + 1)
    missing = wanted[~np.isin(wanted, received.bit)]
    if missing.size:
        shown = ", ".join(str(bit) for bit in missing[:8])
        raise MeasureError(f"{missing.size} of {wanted.size} compared bits are unlabelled (bits {shown})")
    errors = 0
    for bit in wanted:
        where = np.flatnonzero(received.bit == bit)
        if where.size != 1 or received.value[where[0]] != sent[bit]:
            errors += 1
    return errors, int(wanted.size)
