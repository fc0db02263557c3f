# ==============================================================================
# lane_case.py            Synthetic lane record for the whole measurement
# ==============================================================================
# Writes a wrdata record with every vector the lane bench reads, built from an
# ideal lane with known delays, lobes, flop chain and supplies. The tests write
# it into their own folder; nothing generated here is committed.

import numpy as np

from kilt import lane_bench

VDD        = 1.2
RATE_MBPS  = 1200
UI         = 1e-6 / RATE_MBPS
PLAN       = lane_bench.Plan(preamble=4, prbs_bits=32, tail=12, start=2e-9)
GRID       = 10e-12
RAMP       = 40e-12

# ------------------------------------------------------------------------------
# Ideal lane
# ------------------------------------------------------------------------------

TRANSMIT_LATENCY = 1.8e-9      # phase edge to data coil drive, more than two UI
FIRST_LAUNCH     = -2          # the clock starts two bits ahead of the data
CLOCK_COMPARATOR = 900e-12     # clock launch to comparator edge, more than one UI
DATA_COMPARATOR  = 900e-12
REPLICA          = 500e-12
DESKEW           = 500e-12
CLK_RISE_SKEW    = 60e-12      # clk rising edges late against the data centre
CLK_FALL_SKEW    = -30e-12
CLKB_RISE_LAG    = 15e-12      # clkb rises after clk falls
CLKB_FALL_LEAD   = 25e-12      # clkb falls before clk rises
CLOCK_TO_Q       = 50e-12
DIVIDER          = 80e-12
DESERIALISER     = 60e-12

LATE_EDGE        = 20e-12      # data edge ahead of one bit that clkb samples
EARLY_EDGE       = 15e-12      # data edge after one bit that clk samples

RX_DELAY         = 30e-12      # transmit pulse to receive lobe
LOBE_WIDTH       = 90e-12
TAU              = 240e-12
LOBE_MV          = 150.0
TAIL_MV          = 50.0
PREAMBLE_LOBE_MV = 120.0       # outside the judged window
SMALL_LOBE_MV    = 140.0
LARGE_TAIL_MV    = 60.0
HOLDOFF          = 400e-12
RELEASE_DELAY    = 100e-12

TX_MA, RX_MA     = 2.0, 1.0
RIPPLE_MV        = 10.0
RIPPLE_HZ        = 300e6

FLIPPED_BITS     = (2, 21)     # one preamble bit and one PRBS bit decided wrong


def _ramps(time, times, levels, start_level, ramp=RAMP):
    """Logic wave: steps to each level at each time, each a linear ramp centred there."""
    value = np.full(time.shape, float(start_level))
    previous = float(start_level)
    for when, level in zip(times, levels):
        fraction = np.clip((time - when) / ramp + 0.5, 0.0, 1.0)
        value += (level - previous) * fraction
        previous = level
    return value


def _pulses(time, starts, signs, negative=VDD, width=90e-12, ramp=20e-12):
    """Coil drive of pulses to VDD and to -negative whose leading edges cross
    half their peak at each start."""
    drive = np.zeros(time.shape)
    for start, sign in zip(starts, signs):
        rise = np.clip((time - start) / ramp + 0.5, 0.0, 1.0)
        fall = np.clip((time - start - width) / ramp + 0.5, 0.0, 1.0)
        drive += (VDD if sign > 0 else -negative) * (rise - fall)
    return drive


def _held(times, values, at):
    """values[0] before times[0], then values[i] from times[i - 1], read just before each of at."""
    return np.asarray(values)[np.searchsorted(times, at, side="left")]


def _merged(ups, downs):
    """Change times and levels of a wave that rises at ups and falls at downs."""
    times = np.concatenate([ups, downs])
    levels = np.concatenate([np.ones(len(ups)), np.zeros(len(downs))])
    order = np.argsort(times)
    return times[order], levels[order]


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def lane_waves(truncate_at=None, drop_clock_edge=None, negative=VDD, drop_launch=None):
    """Every vector of the lane bench as arrays, keyed by the bench's names."""
    bits = PLAN.bits
    origin = PLAN.start + TRANSMIT_LATENCY
    stop = PLAN.stop(UI) if truncate_at is None else truncate_at
    decided = list(bits)
    for index in FLIPPED_BITS:
        decided[index] ^= 1

    # transmit side
    levels = [0] + bits
    data_starts = [origin + k * UI for k in range(len(bits)) if levels[k + 1] != levels[k]]
    data_signs = [1 if bits[k] else -1 for k in range(len(bits)) if levels[k + 1] != levels[k]]
    launch_slots = np.arange(FIRST_LAUNCH, len(bits) + 4)
    launches = origin + (launch_slots + 0.5) * UI
    launch_signs = [1 if n % 2 == 0 else -1 for n in range(launch_slots.size)]
    driven = [n for n in range(launch_slots.size) if n != drop_launch]

    # clock comparator, deskew and splitter
    # a missed lobe leaves the latch in place, so the next lobe finds it set too
    comparator = launches + CLOCK_COMPARATOR
    if drop_clock_edge is not None:
        comparator = np.delete(comparator, [drop_clock_edge, drop_clock_edge + 1])
    rising = comparator[0::2] + DESKEW + CLK_RISE_SKEW
    falling = comparator[1::2] + DESKEW + CLK_FALL_SKEW

    # data path, with two edges moved against their sampling clock
    decided_levels = [0] + decided
    changes = {k: origin + k * UI + DATA_COMPARATOR for k in range(len(bits))
               if decided_levels[k + 1] != decided_levels[k]}
    rising_bits = launch_slots[0::2]
    falling_bits = launch_slots[1::2]
    late = next(k for k in falling_bits if k > PLAN.first and k in changes)
    early = next(k + 1 for k in rising_bits if k > late + 2 and k + 1 in changes)
    assert late < early <= PLAN.last
    changes[late] += LATE_EDGE
    changes[early] -= EARLY_EDGE
    change_bits = sorted(changes)
    data_times = np.array([changes[k] for k in change_bits])
    data_levels = [decided[k] for k in change_bits]
    sample_times = data_times + REPLICA

    # flop chain and deserialisers
    rise_q = _held(sample_times, [0] + data_levels, rising)
    odd_q = _held(sample_times, [0] + data_levels, falling)
    even_q = _held(rising + CLOCK_TO_Q, [0] + list(rise_q), falling)
    half_rising = rising[0::2] + DIVIDER
    half_falling = rising[1::2] + DIVIDER
    outputs = {}
    for name, updates, values in (("even", falling + CLOCK_TO_Q, even_q), ("odd", falling + CLOCK_TO_Q, odd_q)):
        present = lambda at: _held(updates, [0] + list(values), at)
        stored = present(half_falling)
        q1 = _held(half_falling, [0] + list(stored), half_rising)
        outputs[f"q0_{name}"] = (half_rising + DESERIALISER, present(half_rising))
        outputs[f"q1_{name}"] = (half_rising + DESERIALISER, q1)

    # receive lobes and the detectors' release windows
    first_judged = origin + PLAN.first * UI
    last_judged = origin + (PLAN.last + 1) * UI
    judged = [number for number, start in enumerate(data_starts) if first_judged <= start < last_judged]
    lobes = [PREAMBLE_LOBE_MV if start < first_judged else LOBE_MV for start in data_starts]
    tails = [TAIL_MV] * len(data_starts)
    lobes[judged[3]] = SMALL_LOBE_MV
    tails[judged[-4]] = LARGE_TAIL_MV

    special = [start + RX_DELAY + LOBE_WIDTH / 2 for start in data_starts]
    time = np.union1d(np.arange(0.0, stop + GRID / 2, GRID), [t for t in special if t < stop])
    vdiff = np.zeros(time.shape)
    bounds = [start + RX_DELAY for start in data_starts] + [time[-1] + GRID]
    for number, start in enumerate(data_starts):
        inside = (time >= bounds[number]) & (time < bounds[number + 1])
        age = time[inside] - bounds[number]
        lobe = lobes[number] * 1e-3 * np.sin(np.pi * age / LOBE_WIDTH)
        tail = -tails[number] * 1e-3 * np.exp(-(age - LOBE_WIDTH) / TAU)
        vdiff[inside] = data_signs[number] * np.where(age < LOBE_WIDTH, lobe, tail)

    releases = {+1: ([], []), -1: ([], [])}
    for start, sign in zip(data_starts, data_signs):
        fall = start + RX_DELAY + RELEASE_DELAY
        releases[sign][0].extend([fall, fall + HOLDOFF])
        releases[sign][1].extend([0, 1])

    # supplies
    vdd_tx = VDD + RIPPLE_MV / 2e3 * np.sin(2 * np.pi * RIPPLE_HZ * time)
    vdd_tx[(time > origin - 3 * UI) & (time < origin - 2 * UI)] += 0.1

    comparator_levels = [1 if n % 2 == 0 else 0 for n in range(comparator.size)]
    waves = {
        "time": time,
        "v(txd_a)": VDD / 2 + _pulses(time, data_starts, data_signs, negative) / 2,
        "v(txd_b)": VDD / 2 - _pulses(time, data_starts, data_signs, negative) / 2,
        "v(txc_a)": VDD / 2 + _pulses(time, launches[driven], np.take(launch_signs, driven), negative) / 2,
        "v(txc_b)": VDD / 2 - _pulses(time, launches[driven], np.take(launch_signs, driven), negative) / 2,
        "v(rxd_a)": VDD / 2 + vdiff / 2,
        "v(rxd_b)": VDD / 2 - vdiff / 2,
        "v(xrxd.data)": VDD * _ramps(time, data_times, data_levels, 0),
        "v(xrxd.sample)": VDD * _ramps(time, sample_times, data_levels, 0),
        "v(xrxc.edge)": VDD * _ramps(time, comparator, comparator_levels, 0),
        "v(clk)": VDD * _ramps(time, *_merged(rising, falling), 0),
        "v(clkb)": VDD * _ramps(time, *_merged(falling + CLKB_RISE_LAG, rising - CLKB_FALL_LEAD), 1),
        "v(clk_half)": VDD * _ramps(time, *_merged(half_rising, half_falling), 0),
        "v(xrxd.xcmp.go_set)": VDD * _ramps(time, releases[-1][0], releases[-1][1], 1),
        "v(xrxd.xcmp.go_reset)": VDD * _ramps(time, releases[+1][0], releases[+1][1], 1),
        "v(vdd_tx)": vdd_tx,
        "v(vss_tx)": np.zeros(time.shape),
        "i(vtx)": np.full(time.shape, -TX_MA * 1e-3),
        "i(vrx)": np.full(time.shape, -RX_MA * 1e-3),
    }
    for name, (times, values) in outputs.items():
        waves[f"v({name})"] = VDD * _ramps(time, times, values, 0)
    return waves


def write_case(path, truncate_at=None, drop_clock_edge=None, negative=VDD, drop_launch=None):
    """Write the record as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    waves = lane_waves(truncate_at, drop_clock_edge, negative, drop_launch)
    names = ["time"] + lane_bench.VECTORS
    table = np.column_stack([waves[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.10e")
    return path
