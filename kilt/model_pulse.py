# ==============================================================================
# model_pulse.py          Transmit pulse and supply ripple runs of the model
# ==============================================================================
import numpy as np

from kilt import channel, model, prbs, waves
from kilt.model_comparator import cal_source
from kilt.model_spice import (CHANNELS, EDGE, GRID_STEP, ROOT, TIE_OHMS, UI, BenchError, clock, code_nodes,
                              head, pwl, run_deck, short_pin, steps, supply, tail)

# ------------------------------------------------------------------------------
# Pulse run settings
# ------------------------------------------------------------------------------
# Isolated edges sit three UI apart, and each response must have decayed below
# TAIL_FLOOR before the next edge. Six alternating edges one UI apart follow,
# for the superposition check. The aggressor and clock lanes' crosstalk is the
# data lane's own response scaled by the channel model's coupling ratios, so
# no second transmitter is run.

START           = 1.0e-9
STEP            = 20e-12      # a 10 ps step cost 35 % more CPU
DATA_EDGES      = (1, 4)
PATTERN_FIRST   = 7
PATTERN         = (1, 0, 1, 0, 1, 0)
SETTLE_BITS     = 3
LOAD_CODE       = 22          # the data comparator, the coil's load, is also the pattern check
CAL_FALL        = 0.3e-9      # cal holds the latch at rest through the operating point

LEAD          = 100e-12       # kept ahead of each launch
RESPONSE_SPAN = 2.25e-9       # kept after each launch, ending before the next edge's lead

PEAK_LIMIT = 5e-3             # superposed against simulated lobe peaks
TIME_LIMIT = 7e-12            # and their times


def pulse_bits():
    """Data stream of the pulse run, bit by bit."""
    data = [0] * (PATTERN_FIRST + len(PATTERN) + SETTLE_BITS)
    for index in range(DATA_EDGES[0], DATA_EDGES[1]):
        data[index] = 1
    for index, bit in enumerate(PATTERN):
        data[PATTERN_FIRST + index] = bit
    return data


PULSE_VECTORS = ["v(txd_a)", "v(txd_b)", "v(rxd_a)", "v(rxd_b)", "v(rxc_a)", "v(rxc_b)", "v(out_data)"]


def pulse_deck(conditions, name, channel_file):
    short = CHANNELS[name][1]
    vdd = conditions.vdd
    data = pulse_bits()
    mode = "hi" if short else "lo"
    stop = START + len(data) * UI
    lines = head(conditions, f"model pulse run, {name} channel at {conditions.corner}",
                 [ROOT / "blocks" / "lane.sp", channel_file])
    lines += [""] + supply(vdd) + cal_source(vdd, CAL_FALL)
    lines += short_pin("short_tx", short) + [
        "",
        "* transmit die; the clock and aggressor coils are held by idle bridges",
        "Xtxd data short_tx txd_a txd_b vdd 0 lane_tx_aggressor",
        "Xtxc hi hi hi hi short_tx txc_a txc_b vdd 0 hbridge",
        "Xtxa hi hi hi hi short_tx txa_a txa_b vdd 0 hbridge",
        "",
        "Xchannel txd_a txd_b txc_a txc_b txa_a txa_b rxd_a rxd_b rxc_a rxc_b rxa_a rxa_b 0 channel",
        "",
        "* receive die",
        "Xbias_data hi rxd_a rxd_b vmid_data vdd 0 coil_bias",
        f"Xcmp_data rxd_a rxd_b hi cal {mode} lo lo lo lo lo {code_nodes(LOAD_CODE, 6)} out_data vdd 0 comparator",
        "Xload_data out_data load_data vdd 0 deskew_inverter wn=0.5u wp=1u",
        "XCw_data out_data 0 cparasitic c=3f",
        "Xbias_clock hi rxc_a rxc_b vmid_clock vdd 0 coil_bias",
        "Xbias_aggressor hi rxa_a rxa_b vmid_aggressor vdd 0 coil_bias",
        ""]
    levels, times = steps(data, START, UI)
    lines += pwl("data", "data", levels, times, vdd)
    lines += [""] + tail(stop, STEP, PULSE_VECTORS, "pulse.txt")
    return "\n".join(lines)


def pulse_run(conditions, name):
    gap, _ = CHANNELS[name]
    folder = conditions.folder / f"pulse_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    channel_file = folder / "channel.sp"
    parameters = channel.write_channel(channel_file, gap, conditions.rs_tm1, conditions.rs_tm2,
                                       conditions.temp)
    run_deck(folder, f"pulse_{name}", pulse_deck(conditions, name, channel_file))
    return waves.read_wrdata(folder / "pulse.txt", PULSE_VECTORS), parameters


# ------------------------------------------------------------------------------
# Responses of the pulse run
# ------------------------------------------------------------------------------

def launches(time, drive, vdd):
    """Launch times of rising and falling pulses, where the coil drive passes half its peak.

    Long mode drives the full supply across the coil, so this is the lane
    bench's vdd/2. Short mode lowers the drive, and half its own peak is kept.
    At slow the drive undershoots past the opposite half level as leg B
    switches, so a crossing within half a UI of the last launch is dropped.
    """
    rising = waves.crossings(time, drive, min(vdd, np.max(drive)) / 2, +1)
    falling = waves.crossings(time, drive, max(-vdd, np.min(drive)) / 2, -1)
    marks = sorted([(at, +1) for at in rising] + [(at, -1) for at in falling])
    kept = []
    for at, sign in marks:
        if not kept or at - kept[-1][0] >= UI / 2:
            kept.append((at, sign))
    return (np.array([at for at, sign in kept if sign > 0]),
            np.array([at for at, sign in kept if sign < 0]))


def response(time, value, launch):
    grid = np.arange(-LEAD, RESPONSE_SPAN, GRID_STEP)
    return np.interp(launch + grid, time, value)


def pulse_figures(data, vdd, parameters):
    """Isolated edge responses, crosstalk, drive delays and the pattern launches of the pulse run."""
    time = data["time"]
    own = data["v(rxd_a)"] - data["v(rxd_b)"]
    beside = data["v(rxc_a)"] - data["v(rxc_b)"]
    rising, falling = launches(time, data["v(txd_a)"] - data["v(txd_b)"], vdd)
    wanted = 1 + (len(PATTERN) + 1) // 2
    if rising.size != wanted or falling.size != wanted:
        raise BenchError(f"pulse run: {rising.size} rising and {falling.size} falling data launches, "
                         f"expected {wanted} each")
    rise, fall = rising[0], falling[0]
    aggressor = parameters.k("tx_aggr", "rx_data") / parameters.k("tx_data", "rx_data")
    figures = {
        "grid_step": GRID_STEP, "lead": LEAD,
        "rise": response(time, own, rise).tolist(),
        "fall": response(time, own, fall).tolist(),
        "aggressor_rise": (aggressor * response(time, own, rise)).tolist(),
        "aggressor_fall": (aggressor * response(time, own, fall)).tolist(),
        "to_clock_rise": response(time, beside, rise).tolist(),
        "to_clock_fall": response(time, beside, fall).tolist(),
        "drive_rise": float(rise - (START + DATA_EDGES[0] * UI)),
        "drive_fall": float(fall - (START + DATA_EDGES[1] * UI)),
        "clock_ratio": parameters.k("tx_clock", "rx_data") / parameters.k("tx_aggr", "rx_data"),
    }
    for key in ("rise", "fall"):
        ending = np.abs(figures[key][-int(100e-12 / GRID_STEP):])
        if np.max(ending) > model.TAIL_FLOOR:
            raise BenchError(f"pulse run: the {key} response is {np.max(ending) * 1e3:.2f} mV "
                             f"{RESPONSE_SPAN * 1e9:.1f} ns after launch, still above "
                             f"{model.TAIL_FLOOR * 1e3:.1f} mV")
    pattern = sorted([(float(at), +1) for at in rising[1:]] + [(float(at), -1) for at in falling[1:]])
    launched = sorted([(float(at), "rise") for at in rising] + [(float(at), "fall") for at in falling])
    return figures, pattern, launched


# ------------------------------------------------------------------------------
# Superposition check
# ------------------------------------------------------------------------------

def lobe_peaks(time, value, edges):
    """Signed peak and its time of each edge's lobe, looked for within half a UI of its launch."""
    peaks = []
    for at, kind in edges:
        sign = 1 if kind == "rise" else -1
        inside = (time >= at) & (time <= at + UI / 2)
        if not inside.any():
            raise BenchError(f"superposition check: no samples after the launch at {at * 1e9:.3f} ns")
        index = int(np.argmax(sign * value[inside]))
        peaks.append((float(value[inside][index]), float(time[inside][index])))
    return peaks


def superposition_check(figures, pattern, data):
    """Largest lobe peak and peak time differences between the simulated pattern and the superposed
    isolated responses, over the six alternating edges."""
    response = model.responses(figures)
    time, own = data["time"], data["v(rxd_a)"] - data["v(rxd_b)"]
    edges = [(at, "rise" if sign > 0 else "fall") for at, sign in pattern]
    if len(edges) != len(PATTERN):
        raise BenchError(f"superposition check: {len(edges)} pattern launches, expected {len(PATTERN)}")
    start, stop = edges[0][0] - LEAD, edges[-1][0] + UI
    grid = np.arange(start, stop, GRID_STEP / 2)
    predicted = model.superpose(response, edges, grid)
    measured = np.interp(grid, time, own)
    found = lobe_peaks(grid, measured, edges)
    expected = lobe_peaks(grid, predicted, edges)
    peak = max(abs(a[0] - b[0]) for a, b in zip(found, expected))
    shift = max(abs(a[1] - b[1]) for a, b in zip(found, expected))
    return {"peak_mv": peak * 1e3, "time_ps": shift * 1e12,
            "passed": bool(peak <= PEAK_LIMIT and shift <= TIME_LIMIT)}


# ------------------------------------------------------------------------------
# Supply ripple run
# ------------------------------------------------------------------------------
# The data and clock transmitters share one supply entry (pad, bond wire and
# damped decoupling), as in the lane, and send a PRBS7 stream and the 600 MHz
# clock into the long channel. The ripple is read on the on-die supply, and
# the ripple jitter as the spread of each kind of data launch about its mean.

RIPPLE_BITS  = 20
RIPPLE_SKIP  = 70             # PRBS7 bits left out ahead, for a stretch with eleven data edges
RIPPLE_FIRST = 4              # bits before the judged stretch, while the supply settles
RIPPLE_VECTORS = ["v(txd_a)", "v(txd_b)", "v(vdd_tx)", "v(vss_tx)"]


def ripple_deck(conditions, channel_file):
    vdd = conditions.vdd
    bits = prbs.prbs7(RIPPLE_SKIP + RIPPLE_BITS)[RIPPLE_SKIP:]
    stop = START + len(bits) * UI
    lines = head(conditions, f"model supply ripple run at {conditions.corner}",
                 [ROOT / "blocks" / "lane.sp", channel_file])
    lines += [
        "",
        f"Vtx vdd_tx_board 0 {vdd:.4g}",
        f"Vdd vdd 0 {vdd:.4g}",
        f"Rhi hi vdd {TIE_OHMS}",
        "Xsupply_tx vdd_tx_board 0 vdd_tx vss_tx lane_supply",
        *short_pin("short_tx", 0, "vdd_tx", "vss_tx"),
        "Rclock_en clock_en vdd_tx 10",
        "",
        "Xtxd data short_tx txd_a txd_b vdd_tx vss_tx lane_tx_aggressor",
        "Xtxc clk600 clock_en short_tx txc_a txc_b vdd_tx vss_tx lane_tx_clock",
        "Xtxa hi hi hi hi short_tx txa_a txa_b vdd 0 hbridge",
        "",
        "Xchannel txd_a txd_b txc_a txc_b txa_a txa_b rxd_a rxd_b rxc_a rxc_b rxa_a rxa_b 0 channel",
        "Xbias_data hi rxd_a rxd_b vmid_data vdd 0 coil_bias",
        "Xbias_clock hi rxc_a rxc_b vmid_clock vdd 0 coil_bias",
        "Xbias_aggressor hi rxa_a rxa_b vmid_aggressor vdd 0 coil_bias",
        ""]
    levels, times = steps(bits, START, UI)
    lines += pwl("data", "data", levels, times, vdd)
    lines += clock("clk600", "clk600", vdd, START + UI / 2 - EDGE / 2, 2 * UI)
    lines += [""] + tail(stop, STEP, RIPPLE_VECTORS, "ripple.txt")
    return "\n".join(lines), bits


def ripple_run(conditions):
    """Relative supply ripple (half its peak to peak over vdd) and the ripple jitter, peak to peak."""
    folder = conditions.folder / "ripple"
    folder.mkdir(parents=True, exist_ok=True)
    channel_file = folder / "channel.sp"
    channel.write_channel(channel_file, CHANNELS["long"][0], conditions.rs_tm1, conditions.rs_tm2,
                          conditions.temp)
    text, bits = ripple_deck(conditions, channel_file)
    run_deck(folder, "ripple", text)
    data = waves.read_wrdata(folder / "ripple.txt", RIPPLE_VECTORS)
    return ripple_figures(data, bits, conditions.vdd)


def ripple_figures(data, bits, vdd):
    time = data["time"]
    first = START + RIPPLE_FIRST * UI
    judged = time >= first
    rail = data["v(vdd_tx)"] - data["v(vss_tx)"]
    swing = float(np.max(rail[judged]) - np.min(rail[judged]))
    rising, falling = launches(time, data["v(txd_a)"] - data["v(txd_b)"], vdd)
    spreads = []
    for found, level in ((rising, 1), (falling, 0)):
        expected = np.array([START + index * UI for index in range(RIPPLE_FIRST, len(bits))
                             if bits[index] == level and bits[index - 1] != level])
        found = found[found >= first - UI / 4]
        if found.size != expected.size or found.size < 3:
            raise BenchError(f"ripple run: {found.size} {'rising' if level else 'falling'} launches "
                             f"against {expected.size} data edges")
        offsets = found - expected
        spreads.append(float(np.max(offsets) - np.min(offsets)))
    return {"relative": swing / 2 / vdd, "jitter": max(spreads), "swing": swing}
