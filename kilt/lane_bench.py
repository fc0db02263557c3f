# ==============================================================================
# lane_bench.py           Whole lane on transistors, PRBS7 through the channel
# ==============================================================================
# Run by signoff as the command bench 'lane'. It writes the corner's deck from
# $SIGNOFF_HEADER, $SIGNOFF_NETLIST, blocks/lane.sp and the channel written for
# the bench's gap, runs ngspice with one thread, and prints the lane figures.

import dataclasses
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from kilt import alignment, channel, flop, measure, prbs, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PREAMBLE_BITS  = 8            # alternating bits ahead of the PRBS
PRBS_BITS      = 127          # one PRBS7 period, every bit compared
TAIL_BITS      = 13           # carry the last compared bit to the deserialiser outputs
START          = 2.0e-9       # first phase edge, after the operating point settles
RESET_RELEASE  = 1.0e-9       # divider reset, before the first receive clock edge
WORD_CHANGE    = 250e-12      # word stage output after ph0 rises
EDGE           = 50e-12       # bench source edges
SOURCE_OHMS    = 100          # bench source impedance
MODE_OHMS      = 1000         # transmitter mode pin, the driver that the bridge assumes
SERIALISER     = 160e-12      # serialiser mux delay at tt, which the aggressor's stream copies
AGGRESSOR_SEED = 0x5A
STEP           = 5e-12        # transient print step
MAX_STEP       = 10e-12       # transient step limit
MIN_BREAK      = 1e-13        # source breakpoints closer than this are one
PULSE_FLOOR    = 0.1          # smallest coil drive peak taken as a pulse, in supplies

# ngspice keeps the breakpoints of two sources apart however close they are,
# and cuts the step to a tenth of their spacing. The edges of ph0 and ph180
# (and of ph90 and ph270) coincide to within the rounding of their times, so
# each pair set off about 17 doubling steps from 1e-16 s, and 12 % of the
# lane's time points were shorter than 0.1 ps. minbreak joins them, and moved
# no edge by more than 0.2 ps on a 25 ns piece of the deck.
#
# KLU factors the lane's matrix in a fifth of the default solver's time and
# leaves the figures unchanged. Keep the default tolerances: reltol 2e-3 with
# trtol 14 moved the comparator's timing by 37 ps and the eye height by 9 %.
SOLVER         = "klu"

# The operating point failed on some corners and channels with the default
# solve and on others with gmin stepped by 100, with singular-matrix warnings
# at the coil nodes. A 1 Tohm shunt on every node (1 pA a volt, about a
# millionth of the threshold DAC's unit current) reaches it on each of them.
OPERATING_POINT = "rshunt=1e12"
READ_DELAY_UI  = 2            # deserialiser outputs read half a divided period after clk_half rises

# Channels by gap; the short channel runs in short mode.
CHANNELS = {"long": 40.0, "short": 15.0}

# Codes until the training logic finds them on the model (block benches at tt).
DEFAULT_CODES = {
    "th_data":  22,           # middle of the error-free codes 16 to 28 at tt
    "th_clock": 22,
    "os_data":  0,            # {os4, os3..os0}, no trim
    "os_clock": 0,
    "deskew":   32,           # clock deskew at mid code, as the data replica
}

# ngspice messages that void a run even when it exits cleanly
RUN_FAILURES = ("timestep too small", "aborted")


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Conditions:
    corner: str
    vdd: float
    temp: float
    gap_um: float
    rate_mbps: float
    rs_tm1: float
    rs_tm2: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path

    @property
    def ui(self):
        return 1e-6 / self.rate_mbps


@dataclasses.dataclass(frozen=True)
class Plan:
    """Bits of one lane run: preamble, the compared PRBS bits, and a tail."""

    preamble: int = PREAMBLE_BITS
    prbs_bits: int = PRBS_BITS
    tail: int = TAIL_BITS
    start: float = START

    @property
    def bits(self):
        return [index % 2 for index in range(self.preamble)] + prbs.prbs7(self.prbs_bits + self.tail)

    @property
    def first(self):
        return self.preamble

    @property
    def last(self):
        return self.preamble + self.prbs_bits - 1

    def stop(self, ui):
        return self.start + len(self.bits) * ui


def _environment():
    """The conditions that signoff gives a command bench, all of them required."""
    names = ["CORNER", "VDD", "TEMP", "GAP_UM", "RATE_MBPS", "RS_TM1", "RS_TM2", "HEADER", "NETLIST", "DIR"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    value = {name: os.environ[f"SIGNOFF_{name}"] for name in names}
    try:
        return Conditions(value["CORNER"], float(value["VDD"]), float(value["TEMP"]), float(value["GAP_UM"]),
                          float(value["RATE_MBPS"]), float(value["RS_TM1"]), float(value["RS_TM2"]),
                          pathlib.Path(value["HEADER"]), pathlib.Path(value["NETLIST"]), pathlib.Path(value["DIR"]))
    except ValueError as error:
        raise BenchError(f"a condition is not a number: {error}") from None


# ------------------------------------------------------------------------------
# Channel and codes
# ------------------------------------------------------------------------------

def channel_name(gap_um):
    for name, gap in CHANNELS.items():
        if abs(gap_um - gap) < 0.5:
            return name
    raise BenchError(f"a gap of {gap_um:g} um is neither channel ({', '.join(f'{g:g} um' for g in CHANNELS.values())})")


def model_result(conditions):
    """The model's run at this corner, with the codes that the logic trained on its tables."""
    from kilt import model_bench

    # No margin is read here, so margins is False and the ripple run, which only
    # the margins need, is left out.
    try:
        return model_bench.run_model(conditions.corner, conditions.vdd, conditions.temp, conditions.rs_tm1,
                                     conditions.rs_tm2, conditions.header, conditions.netlist,
                                     conditions.folder / "model", False, names=(channel_name(conditions.gap_um),))
    except (RuntimeError, ValueError, OSError) as error:
        raise BenchError(f"the model run failed, so the lane has no trained codes: {error}") from None


def lane_codes(conditions, model=None):
    """Codes for the run: the logic's, found on the model, when a model result is given."""
    codes = dict(DEFAULT_CODES)
    if model is not None:
        channel = model.channels[channel_name(conditions.gap_um)]
        wake = channel.wake
        if wake is None:
            reason = (getattr(channel, "failure", "") or "no reason given").splitlines()[0]
            raise BenchError(f"the {channel_name(conditions.gap_um)} channel did not train on the model, "
                             f"so the lane has no codes: {reason}")
        try:
            codes.update({name: int(wake[name]) for name in DEFAULT_CODES})
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"the logic's wake gave no usable code: {error!r}") from None
    limits = {"th_data": 64, "th_clock": 64, "os_data": 32, "os_clock": 32, "deskew": 64}
    for name, value in codes.items():
        if not 0 <= value < limits[name]:
            raise BenchError(f"code {name} = {value} is outside 0..{limits[name] - 1}")
    return codes


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def sent_bits():
    return Plan().bits


def _pwl(name, node, levels, times, vdd):
    """A bench source that steps to each level at each time, behind its source resistance."""
    points = [(0.0, levels[0] * vdd)]
    for level, time in zip(levels[1:], times[1:]):
        points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level * vdd)]
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"V{name} {node}_src 0 pwl({text})", f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def _steps(bits, start, period):
    """Levels and change times of a stream that changes only where its value does."""
    levels, times = [bits[0]], [0.0]
    for index, bit in enumerate(bits[1:], 1):
        if bit != levels[-1]:
            levels.append(bit)
            times.append(start + index * period)
    return levels, times


def _clock(name, node, vdd, delay, period):
    high = period / 2 - EDGE
    return [f"V{name} {node}_src 0 pulse(0 {vdd:.4g} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {period:.6e})",
            f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def word_streams(bits):
    """Level of d0..d3 for each word, after the rest word of zeros; d0 carries the first bit."""
    padded = list(bits) + [0] * (-len(bits) % 4)
    return [[0] + padded[slot::4] for slot in range(4)]


def stimulus(conditions, plan):
    """Phases, serialiser words, the quadrature clock, the aggressor and the divider reset."""
    ui, vdd, bits = conditions.ui, conditions.vdd, plan.bits
    lines = []
    for slot, name in enumerate(("ph0", "ph90", "ph180", "ph270")):
        lines += _clock(name, name, vdd, plan.start + slot * ui, 4 * ui)

    # word stage: all four bits change together, once a word, after ph0 rises
    for slot, stream in enumerate(word_streams(bits)):
        levels, times = _steps(stream, plan.start + WORD_CHANGE - 4 * ui, 4 * ui)
        lines += _pwl(f"d{slot}", f"d{slot}", levels, times, vdd)

    lines += _clock("clk600", "clk600", vdd, plan.start + ui / 2, 2 * ui)

    aggressor = prbs.prbs7(len(bits), seed=AGGRESSOR_SEED)
    levels, times = _steps(aggressor, plan.start + SERIALISER, ui)
    lines += _pwl("aggressor", "aggressor", levels, times, vdd)

    lines += _pwl("reset", "reset", [1, 0], [0.0, RESET_RELEASE], vdd)
    return lines


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _code_nodes(value, width):
    """Tie-offs of a code's pins, most significant bit first."""
    return " ".join("hi_rx" if value >> bit & 1 else "lo_rx" for bit in reversed(range(width)))


VECTORS = ["v(txd_a)", "v(txd_b)", "v(txc_a)", "v(txc_b)", "v(rxd_a)", "v(rxd_b)",
           "v(xrxd.data)", "v(xrxd.sample)", "v(xrxc.edge)", "v(clk)", "v(clkb)", "v(clk_half)",
           "v(xrxd.xcmp.go_set)", "v(xrxd.xcmp.go_reset)",
           "v(q0_even)", "v(q1_even)", "v(q0_odd)", "v(q1_odd)",
           "v(vdd_tx)", "v(vss_tx)", "i(vtx)", "i(vrx)"]


def deck(conditions, plan, codes, channel_file):
    short = channel_name(conditions.gap_um) == "short"
    vdd = conditions.vdd
    short_rx = "hi_rx" if short else "lo_rx"
    clock_codes = f"{_code_nodes(codes['os_clock'], 5)} {_code_nodes(codes['th_clock'], 6)}"
    data_codes = f"{_code_nodes(codes['os_data'], 5)} {_code_nodes(codes['th_data'], 6)}"
    lines = [
        f"* lane at {conditions.corner}, gap {conditions.gap_um:g} um, {conditions.rate_mbps:g} Mb/s",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        f'.include "{ROOT / "blocks" / "lane.sp"}"',
        f'.include "{channel_file}"',
        "",
        "* supplies through pads; the aggressor has its own so the lane's energy excludes it",
        f"Vtx  vdd_tx_board 0 {vdd:.4g}",
        f"Vrx  vdd_rx_board 0 {vdd:.4g}",
        f"Vagg vdd_agg_board 0 {vdd:.4g}",
        "Xsupply_tx  vdd_tx_board  0 vdd_tx  vss_tx  lane_supply",
        "Xsupply_rx  vdd_rx_board  0 vdd_rx  vss_rx  lane_supply",
        "Xsupply_agg vdd_agg_board 0 vdd_agg vss_agg lane_supply",
        "Rhi_rx hi_rx vdd_rx 10",
        "Rlo_rx lo_rx vss_rx 10",
        "Rhi_agg hi_agg vdd_agg 10",
        f"Rshort_tx short_tx {'vdd_tx' if short else 'vss_tx'} {MODE_OHMS:g}",
        f"Rshort_agg short_agg {'vdd_agg' if short else 'vss_agg'} {MODE_OHMS:g}",
        "Rclock_en clock_en vdd_tx 10",
        "",
        "* transmit die",
        "Xtxd d0 d1 d2 d3 ph0 ph90 ph180 ph270 short_tx txd_a txd_b vdd_tx vss_tx lane_tx_data",
        "Xtxc clk600 clock_en short_tx txc_a txc_b vdd_tx vss_tx lane_tx_clock",
        "Xtxa aggressor short_agg txa_a txa_b vdd_agg vss_agg lane_tx_aggressor",
        "",
        "* channel, written for this gap and corner",
        "Xchannel txd_a txd_b txc_a txc_b txa_a txa_b rxd_a rxd_b rxc_a rxc_b rxa_a rxa_b 0 channel",
        "",
        "* receive die",
        f"Xrxc rxc_a rxc_b hi_rx lo_rx {short_rx} {clock_codes} {_code_nodes(codes['deskew'], 6)} "
        "reset clk clkb clk_half vdd_rx vss_rx lane_rx_clock",
        f"Xrxd rxd_a rxd_b hi_rx lo_rx {short_rx} {data_codes} "
        "clk clkb clk_half q0_even q1_even q0_odd q1_odd vdd_rx vss_rx lane_rx_data",
        "Xrxa rxa_a rxa_b hi_agg vdd_agg vss_agg lane_rx_aggressor",
        "",
        "* logic inputs behind the deserialisers",
        *[f"XCload_{name} {name} vss_rx cparasitic c=5f" for name in ("q0_even", "q1_even", "q0_odd", "q1_odd")],
        "",
        *stimulus(conditions, plan),
        "",
        f".options {SOLVER} minbreak={MIN_BREAK:.3g} {OPERATING_POINT}",
        ".save " + " ".join(VECTORS),
        f".tran {STEP:.3g} {plan.stop(conditions.ui):.6e} 0 {MAX_STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "rusage all",
        "wrdata lane.txt " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def check_log(text):
    """Refuse a run whose log shows a failed or aborted simulation."""
    lowered = text.lower()
    for failure in RUN_FAILURES:
        if failure in lowered:
            raise BenchError(f"ngspice reports '{failure}'")
    if "Error" in text:
        lines = [line for line in text.splitlines() if "Error" in line]
        raise BenchError("ngspice reports an error: " + "; ".join(lines[:3])[:600])


def run_ngspice(conditions, text):
    """Run the deck; return the record and the child's CPU seconds (user and system, from rusage)."""
    path = conditions.folder / "lane.sp"
    path.write_text(text)
    log = conditions.folder / "lane.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=conditions.folder, stdout=stream,
                              stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed (exit {done.returncode}); see {log}")
    check_log(log.read_text(errors="replace"))
    record = conditions.folder / "lane.txt"
    if not record.exists():
        raise BenchError(f"ngspice wrote no record; see {log}")
    return record, cpu


# ------------------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------------------

def _pulses(time, drive, vdd, short=False, lane="data"):
    """Start and sign of each transmit pulse, from the coil drive voltage.

    A long-mode pulse is timed where the drive crosses half the supply. In
    short mode the drive peaks only near half the supply (0.52 to 0.62 V), so
    each sign is timed at half of its own peak instead. The pulses follow the edges of one logic
    node, so their signs must alternate, and a pulse that is not found shows
    as two of the other sign in a row.
    """
    starts, signs = [], []
    for sign in (+1, -1):
        peak = float(np.max(sign * drive))
        if peak < PULSE_FLOOR * vdd:
            raise BenchError(f"the {lane} coil drive shows no {'positive' if sign > 0 else 'negative'} pulse "
                             f"(largest {peak * 1e3:.0f} mV)")
        found = waves.crossings(time, sign * drive, peak / 2 if short else vdd / 2, +1)
        starts.append(found)
        signs.append(np.full(found.size, sign, dtype=int))
    starts, signs = np.concatenate(starts), np.concatenate(signs)
    order = np.argsort(starts, kind="stable")
    starts, signs = starts[order], signs[order]
    repeated = np.flatnonzero(signs[1:] == signs[:-1])
    if repeated.size:
        at = starts[repeated[0] + 1]
        raise BenchError(f"the {lane} coil drive has {repeated.size} pulses of the same sign as the one before "
                         f"(first at {at * 1e9:.3f} ns), so a launch was not found")
    return starts, signs


def _edges(time, value, level):
    """Crossings of a logic wave in time order, +1 where it rises and -1 where it falls."""
    rising = waves.crossings(time, value, level, +1)
    falling = waves.crossings(time, value, level, -1)
    times = np.concatenate([rising, falling])
    signs = np.concatenate([np.ones(rising.size, int), -np.ones(falling.size, int)])
    order = np.argsort(times)
    return times[order], signs[order]


def _releases(time, data, vdd):
    """Falls and rises of each detector's release, keyed by the sign of the lobe that blanks it."""
    found = {}
    for sign, name in ((+1, "v(xrxd.xcmp.go_reset)"), (-1, "v(xrxd.xcmp.go_set)")):
        found[sign] = (waves.crossings(time, data[name], vdd / 2, -1), waves.crossings(time, data[name], vdd / 2, +1))
    return found


def _holdoff_end(releases, start, sign):
    """End of the hold-off that follows a lobe, as seen at the comparator input.

    The opposite detector is blanked from its release signal's fall to its rise,
    which lag the input by the detector's delay, so the window's length is laid
    from the lobe's start.
    """
    falls, rises = releases[sign]
    falls = falls[falls > start]
    if falls.size == 0:
        raise BenchError(f"no hold-off follows the lobe at {start * 1e9:.3f} ns")
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise BenchError(f"the hold-off after the lobe at {start * 1e9:.3f} ns never ends")
    return start + float(rises[0] - falls[0])


@dataclasses.dataclass
class Labels:
    """Pulses, latencies and labelled bits of one record."""

    starts: np.ndarray
    signs: np.ndarray
    origin: alignment.Origin
    clock: alignment.ClockEdges
    received: alignment.Received


def read_record(conditions, plan, path):
    """The record's vectors, refused when it stops short of the stop time."""
    data = waves.read_wrdata(path, VECTORS)
    stop = plan.stop(conditions.ui)
    if data["time"][-1] < stop - STEP:
        raise BenchError(f"the record ends at {data['time'][-1] * 1e9:.3f} ns, before the stop time {stop * 1e9:.3f} ns")
    return data


def label_record(conditions, plan, data):
    """Label every deserialiser output with the sent bit that it should hold."""
    ui, vdd = conditions.ui, conditions.vdd
    half = vdd / 2
    time = data["time"]

    # transmit latency of the data lane, then the clock path edges
    short = channel_name(conditions.gap_um) == "short"
    starts, signs = _pulses(time, data["v(txd_a)"] - data["v(txd_b)"], vdd, short, "data")
    origin = alignment.transmit_origin(starts, signs, plan.bits, ui)
    launches, launch_signs = _pulses(time, data["v(txc_a)"] - data["v(txc_b)"], vdd, short, "clock")
    edges, edge_signs = _edges(time, data["v(xrxc.edge)"], half)
    clock = alignment.label_clock(launches, launch_signs, alignment.sampled_bits(launches, origin.time, ui),
                                  edges, edge_signs, waves.crossings(time, data["v(clk)"], half, +1),
                                  waves.crossings(time, data["v(clk)"], half, -1), ui)

    # deserialiser outputs, read in the middle of each divided clock period
    outputs = {name: (lambda at, name=name: waves.sample(time, data[f"v({name})"], at, 0.3 * vdd, 0.7 * vdd))
               for name in ("q0_even", "q1_even", "q0_odd", "q1_odd")}
    half_rising = waves.crossings(time, data["v(clk_half)"], half, +1)
    half_rising = half_rising[half_rising + READ_DELAY_UI * ui <= time[-1]]
    received = alignment.label_outputs(clock, half_rising, waves.crossings(time, data["v(clk_half)"], half, -1),
                                       READ_DELAY_UI * ui, outputs)
    return Labels(starts, signs, origin, clock, received)


def measure_lane(conditions, plan, path, flop_window):
    """Lane figures from one record, and the figures that could not be taken."""
    ui, vdd = conditions.ui, conditions.vdd
    half = vdd / 2
    data = read_record(conditions, plan, path)
    time = data["time"]
    labels = label_record(conditions, plan, data)
    starts, signs, origin, clock = labels.starts, labels.signs, labels.origin, labels.clock
    errors, compared = alignment.compare(plan.bits, labels.received, plan.first, plan.last)

    # PRBS bits at the transmitter, for energy, ripple and lobes
    t0, t1 = origin.time + plan.first * ui, origin.time + (plan.last + 1) * ui
    power = -vdd * (data["i(vtx)"] + data["i(vrx)"])
    figures = {"bit_errors": errors, "bits_compared": compared,
               "energy_pj_bit": measure.energy_pj_per_bit(time, power, t0, t1, compared),
               "supply_ripple_mv": measure.ripple_pp_mv(time, data["v(vdd_tx)"] - data["v(vss_tx)"], t0, t1),
               "transmit_latency_ui": (origin.time - plan.start) / ui,
               "clock_latency_ps": clock.latency * 1e12}
    failures = []

    # Eye width at the retiming flop inputs against their own clock edges
    try:
        setup_s, hold_s = flop_window
        judged = np.concatenate([clock.rising[(clock.rising_bit >= plan.first) & (clock.rising_bit <= plan.last)],
                                 clock.falling[(clock.falling_bit >= plan.first) & (clock.falling_bit <= plan.last)]])
        if judged.size == 0:
            raise BenchError("no clock edge samples a PRBS bit")
        inside = lambda edges: edges[(edges > judged.min() - ui / 2) & (edges < judged.max() + ui / 2)]
        data_edges = waves.crossings(time, data["v(xrxd.sample)"], half, 0)
        pairs = [(data_edges, inside(waves.crossings(time, data[net], half, +1))) for net in ("v(clk)", "v(clkb)")]
        slack = measure.worst_slack(pairs, setup_s, hold_s, ui)
        figures |= {"flop_setup_ps": setup_s * 1e12, "flop_hold_ps": hold_s * 1e12,
                    "setup_slack_ps": slack.setup_s * 1e12, "hold_slack_ps": slack.hold_s * 1e12}
        if slack.negative_sides:
            failures.append(f"eye width: {' and '.join(slack.negative_sides)} slack below zero")
        else:
            figures["eye_width_ui"] = slack.width_ui
    except (BenchError, ValueError) as error:
        failures.append(f"eye width: {error}")

    # Eye height at the comparator input
    try:
        keep = (starts >= t0) & (starts < t1)
        releases = _releases(time, data, vdd)
        ends = [_holdoff_end(releases, start, sign) for start, sign in zip(starts[keep], signs[keep])]
        height = measure.eye_height_mv(time, data["v(rxd_a)"] - data["v(rxd_b)"],
                                       list(zip(starts[keep], signs[keep])), ends)
        figures |= {"eye_height_mv": height.height_mv, "smallest_lobe_mv": height.smallest_lobe_mv,
                    "largest_residual_mv": height.largest_residual_mv}
        if not height.valid:
            failures.append(f"eye height: closed, {height.height_mv:.4g} mV")
    except (BenchError, ValueError) as error:
        failures.append(f"eye height: {error}")
    return figures, failures


def agreement(figures, predicted):
    """width_error_pct and height_error_pct against the model's predicted eye."""
    found, failures = {}, []
    for name, figure in (("width_error_pct", "eye_width_ui"), ("height_error_pct", "eye_height_mv")):
        if figure not in figures:
            failures.append(f"{name}: the lane gave no {figure}")
            continue
        try:
            found[name] = measure.agreement_pct(getattr(predicted, figure), figures[figure])
        except ValueError as error:
            failures.append(f"{name}: {error}")
    return found, failures


def main():
    """Print the lane's figures. A figure that can't be measured is left out and
    said on stderr, so the rows that read it fail; a failed model run, simulation
    or bit comparison fails the bench."""
    try:
        conditions = _environment()
        plan = Plan()
        model = model_result(conditions)
        codes = lane_codes(conditions, model)
        flop_window = flop.measure_flop_window(conditions.header, conditions.netlist,
                                               conditions.folder / "flop", conditions.vdd)
        channel_file = conditions.folder / "channel.sp"
        channel.write_channel(channel_file, conditions.gap_um, conditions.rs_tm1, conditions.rs_tm2, conditions.temp)
        path, cpu = run_ngspice(conditions, deck(conditions, plan, codes, channel_file))
        figures, failures = measure_lane(conditions, plan, path, flop_window)
        figures["cpu_s_per_bit"] = cpu / len(plan.bits)
        found, missed = agreement(figures, model.channels[channel_name(conditions.gap_um)])
        figures |= found
        failures += missed
    except (BenchError, flop.FlopError, ValueError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"lane bench, not measured: {failure}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("codes: " + ", ".join(f"{name} {value}" for name, value in codes.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
