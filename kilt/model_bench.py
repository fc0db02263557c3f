# ==============================================================================
# model_bench.py          Block runs that feed the lane model
# ==============================================================================
import dataclasses
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from kilt import channel, model, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

UI          = 1 / 1.2e9
START       = 1.0e-9          # first bit boundary of the pulse run
EDGE        = 50e-12          # bench source edges
SOURCE_OHMS = 100             # bench source impedance
TIE_OHMS    = 10              # code and mode tie-offs
STEP        = 10e-12          # largest transient step

CHANNELS = {"long": (40.0, 0), "short": (15.0, 1)}      # gap in um, short mode

# Bits of the pulse run: an isolated rise and fall of the data lane, then of
# the aggressor, then on the long channel a short pattern for the
# superposition check. Edges sit three UI apart, and each response must have
# decayed below TAIL_FLOOR before the next edge.
DATA_EDGES      = (1, 4)
AGGRESSOR_EDGES = (7, 10)
PATTERN_FIRST   = 13
PATTERN         = (1, 0, 1, 1, 0, 0, 1, 0)
SETTLE_BITS     = 3

# Pulse run code; the comparator there is the coil's load and need not decide.
PULSE_THRESHOLD = {"long": 22, "short": 22}

# Threshold bisection on the scaled lobe
THRESHOLD_CODES  = (16, 48)
FALLBACK_SPAN    = 8
BISECTIONS       = 7
SCALE_TOP        = 0.40          # V, largest lobe peak tried in the bisection

# Deskew codes, interpolated between
DESKEW_CODES = (0, 32, 63)
DESKEW_SLOT  = 4.0e-9

CAL_STOP   = 150e-9
CAL_READ   = 20e-9
EN_RISE    = 0.5e-9


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Conditions:
    corner:  str
    vdd:     float
    temp:    float
    rs_tm1:  float
    rs_tm2:  float
    header:  pathlib.Path
    netlist: pathlib.Path
    folder:  pathlib.Path


def _environment():
    names = ["CORNER", "VDD", "TEMP", "RS_TM1", "RS_TM2", "HEADER", "NETLIST", "DIR"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    value = {name: os.environ[f"SIGNOFF_{name}"] for name in names}
    try:
        return Conditions(value["CORNER"], float(value["VDD"]), float(value["TEMP"]),
                          float(value["RS_TM1"]), float(value["RS_TM2"]),
                          pathlib.Path(value["HEADER"]), pathlib.Path(value["NETLIST"]),
                          pathlib.Path(value["DIR"]))
    except ValueError as error:
        raise BenchError(f"a condition is not a number: {error}") from None


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

FAILURE = re.compile(r"(^\s*error|\berror:|timestep too small|simulation\(s\) aborted|"
                     r"singular matrix|no such vector|measurement .* failed)", re.IGNORECASE)
ECHO = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

cpu_seconds = {}


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, name, text):
    """Run one deck with ngspice in folder and return its log; any error fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    before = _children_cpu()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, check=False)
    cpu_seconds[name] = _children_cpu() - before
    output = log.read_text(errors="replace")
    bad = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}); see {log}\n"
                         + "\n".join(bad[:6]))
    return output


def echoed(log, names, where):
    found = {}
    for line in log.splitlines():
        match = ECHO.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no value printed for {', '.join(missing)}")
    return found


def _head(conditions, title, extra=()):
    lines = [f"* {title}",
             f'.include "{conditions.header}"',
             f'.include "{conditions.netlist}"']
    lines += [f'.include "{path}"' for path in extra]
    return lines


def _tail(stop, step, vectors, output, first_step=None):
    return [f".tran {first_step or step:.3g} {stop:.6e} 0 {step:.3g}",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=12",
            "run",
            f"wrdata {output} " + " ".join(vectors),
            ".endc",
            ".end", ""]


def _pwl(name, node, levels, times, vdd):
    points = [(0.0, levels[0] * vdd)]
    for level, at in zip(levels[1:], times[1:]):
        points += [(at - EDGE / 2, points[-1][1]), (at + EDGE / 2, level * vdd)]
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"V{name} {node}_src 0 pwl({text})", f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def _steps(bits, start, period):
    levels, times = [bits[0]], [0.0]
    for index, bit in enumerate(bits[1:], 1):
        if bit != levels[-1]:
            levels.append(bit)
            times.append(start + index * period)
    return levels, times


def _clock(name, node, vdd, delay, period):
    high = period / 2 - EDGE
    return [f"V{name} {node}_src 0 pulse(0 {vdd:.4g} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{high:.6e} {period:.6e})",
            f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def code_nodes(value, width, high="hi", low="lo"):
    return " ".join(high if value >> bit & 1 else low for bit in reversed(range(width)))


def _supply(vdd):
    return [f"Vdd vdd 0 {vdd:.4g}",
            f"Rhi hi vdd {TIE_OHMS}",
            f"Rlo lo 0 {TIE_OHMS}"]


# ------------------------------------------------------------------------------
# Pulse run: transmitter, channel, coil bias and comparators
# ------------------------------------------------------------------------------

def pulse_bits(pattern=True):
    """Data and aggressor streams of the pulse run, bit by bit."""
    count = PATTERN_FIRST + (len(PATTERN) if pattern else 0) + SETTLE_BITS
    data = [0] * count
    for index in range(DATA_EDGES[0], DATA_EDGES[1]):
        data[index] = 1
    for index, bit in enumerate(PATTERN if pattern else ()):
        data[PATTERN_FIRST + index] = bit
    aggressor = [0] * count
    for index in range(AGGRESSOR_EDGES[0], AGGRESSOR_EDGES[1]):
        aggressor[index] = 1
    return data, aggressor


PULSE_VECTORS = ["v(txd_a)", "v(txd_b)", "v(txa_a)", "v(txa_b)",
                 "v(rxd_a)", "v(rxd_b)", "v(rxc_a)", "v(rxc_b)", "v(rxa_a)", "v(rxa_b)"]


def pulse_deck(conditions, name, channel_file):
    short = CHANNELS[name][1]
    vdd = conditions.vdd
    data, aggressor = pulse_bits(pattern=name == "long")
    th = code_nodes(PULSE_THRESHOLD[name], 6)
    mode = "hi" if short else "lo"
    stop = START + len(data) * UI
    lines = _head(conditions, f"model pulse run, {name} channel at {conditions.corner}",
                  [ROOT / "blocks" / "lane.sp", channel_file])
    lines += [""] + _supply(vdd) + [
        "",
        "* transmit die; the clock coil is held by an idle bridge",
        f"Xtxd data {mode} txd_a txd_b vdd 0 lane_tx_aggressor",
        f"Xtxa aggressor {mode} txa_a txa_b vdd 0 lane_tx_aggressor",
        f"Xtxc hi hi hi hi {mode} txc_a txc_b vdd 0 hbridge",
        "",
        "Xchannel txd_a txd_b txc_a txc_b txa_a txa_b rxd_a rxd_b rxc_a rxc_b rxa_a rxa_b 0 channel",
        "",
        "* receive die",
        "Xbias_data hi rxd_a rxd_b vmid_data vdd 0 coil_bias",
        f"Xcmp_data rxd_a rxd_b hi lo {mode} lo lo lo lo lo {th} out_data vdd 0 comparator",
        "Xload_data out_data load_data vdd 0 deskew_inverter wn=0.5u wp=1u",
        "XCw_data out_data 0 cparasitic c=3f",
        "Xbias_clock hi rxc_a rxc_b vmid_clock vdd 0 coil_bias",
        "Xbias_aggressor hi rxa_a rxa_b vmid_aggressor vdd 0 coil_bias",
        ""]
    levels, times = _steps(data, START, UI)
    lines += _pwl("data", "data", levels, times, vdd)
    levels, times = _steps(aggressor, START, UI)
    lines += _pwl("aggressor", "aggressor", levels, times, vdd)
    lines += [""] + _tail(stop, STEP, PULSE_VECTORS, "pulse.txt")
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

GRID_STEP    = 2e-12
LEAD         = 100e-12        # kept ahead of each launch
RESPONSE_SPAN = 2.25e-9       # kept after each launch, ending before the next edge's lead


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


def pulse_figures(data, vdd):
    """Isolated edge responses, crosstalk, drive delays and the pattern launches of the pulse run."""
    time = data["time"]
    own = data["v(rxd_a)"] - data["v(rxd_b)"]
    beside = data["v(rxc_a)"] - data["v(rxc_b)"]
    rising, falling = launches(time, data["v(txd_a)"] - data["v(txd_b)"], vdd)
    aggressor_rising, aggressor_falling = launches(time, data["v(txa_a)"] - data["v(txa_b)"], vdd)
    if rising.size < 1 or falling.size < 1 or aggressor_rising.size != 1 or aggressor_falling.size != 1:
        raise BenchError(f"pulse run: {rising.size} rising and {falling.size} falling data launches, "
                         f"{aggressor_rising.size} and {aggressor_falling.size} aggressor launches")
    rise, fall = rising[0], falling[0]
    aggressor = {"rise": aggressor_rising[0], "fall": aggressor_falling[0]}

    figures = {
        "grid_step": GRID_STEP, "lead": LEAD,
        "rise": response(time, own, rise).tolist(),
        "fall": response(time, own, fall).tolist(),
        "aggressor_rise": response(time, own, aggressor["rise"]).tolist(),
        "aggressor_fall": response(time, own, aggressor["fall"]).tolist(),
        "to_clock_rise": response(time, beside, rise).tolist(),
        "to_clock_fall": response(time, beside, fall).tolist(),
        "drive_rise": float(rise - (START + DATA_EDGES[0] * UI)),
        "drive_fall": float(fall - (START + DATA_EDGES[1] * UI)),
    }
    for key in ("rise", "fall", "aggressor_rise", "aggressor_fall"):
        ending = np.abs(figures[key][-int(100e-12 / GRID_STEP):])
        if np.max(ending) > model.TAIL_FLOOR:
            raise BenchError(f"pulse run: the {key} response is {np.max(ending) * 1e3:.2f} mV "
                             f"{RESPONSE_SPAN * 1e9:.1f} ns after launch, still above "
                             f"{model.TAIL_FLOOR * 1e3:.1f} mV")
    pattern = [(float(at), +1) for at in rising[1:]] + [(float(at), -1) for at in falling[1:]]
    return figures, sorted(pattern), time, own


# ------------------------------------------------------------------------------
# Comparator decisions on the channel's own pattern
# ------------------------------------------------------------------------------
# One comparator a run, fed with the pattern of the window bench built from the
# channel's isolated responses. en rises from rest, and nothing is judged until
# the settling time that a wake from idle allows. A falling lobe then puts the
# latch at its rest level whatever the start-up left, and the pattern follows.
# Output edges are matched to the launches as the window bench matches them.
# The clock's toggles are judged the same way after a short lead-in.

JUDGED_BITS   = tuple(int(bit) for bit in "100001111111000000010101100110")
WORD_CLOCK    = 8 * UI
SETTLE_WORDS  = 4             # wake from idle, the shorter of the two
PATTERN_EN    = 0.5e-9
PRIME_AT      = PATTERN_EN + SETTLE_WORDS * WORD_CLOCK
PRIME_GAP     = 3             # UI from the prime lobe to the first bit
PATTERN_STEP  = 50e-12        # largest transient step
RETRY_STEP    = 20e-12        # after a time step too small
FIRST_STEP    = 5e-12         # print step; at the largest step, slow runs trip on PWL corners
PATTERN_BREAK = 5e-12         # pattern corners closer than this to the last breakpoint set none
PATTERN_ERROR = 0.5e-3        # V, PWL fit of the pattern
TAIL_BITS     = 3             # simulated after the last bit
START_CODE    = 24            # first code of the window search
GALLOP        = 4             # first step from a working code towards a window end
CLOCK_BITS    = (1, 0) * 6    # the forwarded clock's toggles
LEAD_IN       = 4             # clock lobes that may be lost while the front end picks up
CLOCK_GUESS   = 1.45          # first clock code over the data window's top; a start only
CHECK_MARGIN  = 2 * PATTERN_STEP   # read past a decision window before a lost edge stops a run


def pattern_wave(part, bits=JUDGED_BITS):
    """Input of a pattern run: (times, volts) on a 2 ps grid, the launches, and the first bit's time."""
    response = model.responses(part)
    first = PRIME_AT + PRIME_GAP * UI
    edges = [(PRIME_AT, "fall")] + model.nrz_edges((0,) + tuple(bits), first - UI, UI, "")
    stop = first + (len(bits) + TAIL_BITS) * UI
    time = np.arange(0.0, stop, GRID_STEP)
    volts = model.superpose(response, edges, time)
    launches = [(at, 1 if kind == "rise" else -1) for at, kind in edges[1:]]
    return time, volts, launches, first


def pattern_deck(conditions, code, short, time, volts, title, step=PATTERN_STEP, nodeset=None, checks=None):
    vdd = conditions.vdd
    stop = float(time[-1])
    kept = _corners(time, volts, PATTERN_ERROR)
    text = " ".join(f"{time[i]:.5e} {volts[i]:.5g}" for i in kept)
    mode = "hi" if short else "lo"
    lines = _head(conditions, f"model comparator pattern, {title}, code {code}, at {conditions.corner}")
    lines += [""] + _supply(vdd) + [
        f"Ven en_src 0 pwl(0 0 {PATTERN_EN - EDGE / 2:.4e} 0 {PATTERN_EN + EDGE / 2:.4e} {vdd:.4g})",
        f"Ren en_src en {TIE_OHMS}",
        f"Vmid mid 0 {vdd / 2:.4g}",
        f"Vpattern pattern 0 pwl({text})",
        "Rpattern pattern 0 1k",
        "Bp inp_src 0 v = v(mid) + 0.5*v(pattern)",
        "Bn inn_src 0 v = v(mid) - 0.5*v(pattern)",
        f"Rp inp_src inp {TIE_OHMS}",
        f"Rn inn_src inn {TIE_OHMS}",
        f"Xcmp inp inn en lo {mode} lo lo lo lo lo {code_nodes(code, 6)} out vdd 0 comparator",
        "Xload out load vdd 0 deskew_inverter wn=0.5u wp=1u",
        "XCw out 0 cparasitic c=3f",
        "",
        # Each PWL corner cuts the step to a tenth of the gap to the next, so
        # lobe corners 2 to 10 ps apart cost about four steps each.
        f".options minbreak={PATTERN_BREAK:.3g}",
        ""]
    if nodeset:
        lines += [f".nodeset v({node})={value:.10g}" for node, value in nodeset.items()] + [""]
    tail = _tail(stop, step, ["v(out)"], "out.txt", FIRST_STEP)
    if checks:
        lines += ["Velapsed elapsed 0 pwl(0 0 1 1)", ""]
        run = tail.index("run")
        tail[run:run + 1] = checked_run(checks, vdd)
    return "\n".join(lines + tail)


# ------------------------------------------------------------------------------
# Early stop of a failing pattern run
# ------------------------------------------------------------------------------
# Where only the verdict counts, a run is paused at checkpoints and ended at
# the first error that no later output can undo: a decision whose output never
# crossed half the supply within its window, or an output on the wrong side
# between windows. The pauses are set on a node that follows time, because a
# stop on time itself sets a breakpoint and moves the time points after it.
# Paused that way, a working run writes the same record as an unpaused one.

def pattern_checks(launches, stop, max_delay=None):
    """(checkpoint, kind, start, end, level) of every check on a pattern run.

    kind is "window" for a decision, whose output must reach level somewhere
    between start and end, or "gap" for a stretch between windows, where the
    output must stay at level. A window is read CHECK_MARGIN past the judge's
    limit, so that the time point after a crossing just inside it is seen.
    """
    if max_delay is None:
        from kilt import window_bench
        max_delay = window_bench.MAX_DELAY
    checks = []
    for index, (at, sign) in enumerate(launches):
        level = 1 if sign > 0 else 0
        limit = at + max_delay
        checks.append((limit + CHECK_MARGIN, "window", at, limit + CHECK_MARGIN, level))
        following = launches[index + 1][0] if index + 1 < len(launches) else stop
        if limit < following:
            checks.append((following, "gap", limit, following, level))
    return sorted((check for check in checks if check[0] < stop), key=lambda check: check[0])


def checked_run(checks, vdd):
    """Control lines that run the transient in pieces and stop at the first failed check."""
    half = f"{vdd / 2:.4g}"
    lines = ["let failed = 0", "let stopped_at = 0"]
    highest = "vecmax(v(out)*span)"
    lowest = f"vecmin(v(out) + {2 * vdd:.4g}*(1 - span))"

    # A window must reach its level somewhere and a gap must hold it
    # throughout. The script's if takes a plain comparison, so the extreme is
    # made a vector first.
    for number, (point, kind, start, end, level) in enumerate(checks):
        if kind == "window":
            seen = highest if level else lowest
        else:
            seen = lowest if level else highest
        bad = "lt" if level else "gt"
        lines += ["if failed eq 0",
                  "  delete all",
                  f"  stop when v(elapsed) > {point:.6e}",
                  "  run" if number == 0 else "  resume",
                  f"  let span = (time gt {start:.6e})*(time lt {end:.6e})",
                  f"  let seen = {seen}",
                  f"  if seen {bad} {half}",
                  "    let failed = 1",
                  f"    let stopped_at = {point:.6e}",
                  "  end",
                  "end"]
    lines += ["if failed eq 0", "  delete all", "  resume" if checks else "  run", "end",
              "echo stopped_early = $&failed", "echo stopped_at = $&stopped_at"]
    return lines


def judge_pattern(time, out, vdd, launches, first, lead_in=0):
    """Added and lost decisions of a pattern run, the prime lobe's included.

    Between the prime lobe and the first bit the output may fall once and must
    end low; a rise there is an added edge, and a high output is a lost one.
    Decisions lost among the first lead_in launches are not counted.
    """
    from kilt import window_bench
    half = vdd / 2
    rising = waves.crossings(time, out, half, +1)
    falling = waves.crossings(time, out, half, -1)
    added = int(np.count_nonzero((rising >= PRIME_AT) & (rising < first)))
    added += max(0, int(np.count_nonzero((falling >= PRIME_AT) & (falling < first))) - 1)
    lost = int(np.interp(first, time, out) > half)
    verdict = window_bench.judge(launches, rising[rising >= first], falling[falling >= first])
    lost += int(np.count_nonzero(np.isnan(verdict.delays[lead_in:])))
    return added + verdict.added, lost


@dataclasses.dataclass
class Window:
    low:     int              # lowest working code, None if no code works
    high:    int
    tried:   dict             # code -> (added, lost)
    stopped: tuple = ()       # codes whose runs ended at their first error


def search_window(judge, start, codes=model.CODES, ends=("low", "high")):
    """Lowest and highest working codes, searched from start.

    A code that adds edges lies below the window and one that only loses
    edges lies above it, so a working code is looked for in steps that double
    from GALLOP codes, away from the side that failed. From it each end is
    approached the same way and then bisected between the last working code
    and the first failing one. An end left out of ends is not searched and
    given as None. Only whether a code works counts in the ends' searches, so
    their runs take the judge's verdict attribute where it has one.
    """
    tried = {}
    verdict = getattr(judge, "verdict", judge)

    def look(code, ending=False):
        if code not in tried:
            tried[code] = tuple(verdict(code) if ending else judge(code))
        return tried[code]

    below, above = -1, codes
    code = int(np.clip(start, 0, codes - 1))
    step = GALLOP
    while True:
        added, lost = look(code)
        if not added and not lost:
            break
        if added:
            below = max(below, code)
        else:
            above = min(above, code)
        if above - below <= 1:
            return Window(None, None, tried)
        code = code + step if added else code - step
        if not below < code < above:
            code = (below + above) // 2
        step *= 2

    found = {}
    for end, outside, sense in (("low", below, -1), ("high", above, +1)):
        if end not in ends:
            found[end] = None
            continue
        inside, step = code, GALLOP
        while abs(outside - inside) > step:
            probe = inside + sense * step
            if any(look(probe, True)):
                outside = probe
            else:
                inside = probe
                step *= 2
        while abs(outside - inside) > 1:
            middle = (inside + outside) // 2
            if any(look(middle, True)):
                outside = middle
            else:
                inside = middle
        found[end] = inside
    return Window(found["low"], found["high"], tried)


def fallback_codes(window):
    """Threshold run codes when the pattern run leaves fewer than two working codes.

    The lowest code tried that added no edge holds its rest level after the
    prime lobe, and FALLBACK_SPAN codes above it still fires inside the
    bisection's range at every corner seen; with no such code the fixed pair
    is used. A run stopped at its first error may have added edges later, so
    its code is not taken.
    """
    stopped = {int(code) for code in window.get("stopped", ())}
    quiet = sorted(int(code) for code, (added, _) in window.get("tried", {}).items()
                   if not added and int(code) not in stopped)
    if not quiet:
        return THRESHOLD_CODES
    low = min(quiet[0], model.CODES - 1 - FALLBACK_SPAN)
    return (low, low + FALLBACK_SPAN)


def _tried(window):
    stopped = {int(code) for code in window.get("stopped", ())}
    found = ", ".join(f"{code} adds {added} and loses {lost}"
                      + (" before its run stopped" if int(code) in stopped else "")
                      for code, (added, lost) in window.get("tried", {}).items())
    return f"codes tried: {found or 'none'}"


def pattern_judge(conditions, name, part, bits=JUDGED_BITS, lead_in=0, tag="window", stop_early=False):
    """A function of the code that runs the comparator on the pattern and judges it.

    With stop_early its verdict attribute judges a run that may end at its first
    certain error, and whose counts then cover the decisions up to that point;
    the codes so judged are in its stopped attribute.
    """
    short = CHANNELS[name][1]
    time, volts, launches, first = pattern_wave(part, bits)
    folder = conditions.folder / f"{tag}_{name}"

    # The first run's operating point seeds the later ones as .nodeset. On its
    # own each run spent about 1,500 iterations in gmin and source stepping.
    seed = {}
    stopped = set()
    checks = pattern_checks(launches, float(time[-1])) if stop_early else None

    def run(code, checked):
        name_of_run = f"{tag}_{name}_{code:02d}"
        title = f"{name} channel {tag}"
        found = checks if checked else None
        try:
            log = run_deck(folder, name_of_run, pattern_deck(conditions, code, short, time, volts, title,
                                                             nodeset=seed, checks=found))
        except BenchError as error:
            # A latch near balance can trap the step control; a shorter step gets past it.
            if "timestep too small" not in str(error).lower():
                raise
            log = run_deck(folder, f"{name_of_run}_short_step",
                           pattern_deck(conditions, code, short, time, volts, title, RETRY_STEP,
                                        nodeset=seed, checks=found))
        if not seed:
            seed.update(initial_solution(log))
        data = waves.read_wrdata(folder / "out.txt", ["v(out)"])
        return log, data["time"], data["v(out)"]

    def judge(code):
        _, out_time, out = run(code, False)
        return judge_pattern(out_time, out, conditions.vdd, launches, first, lead_in)

    def verdict(code):
        """Added and lost decisions up to the first error when that stops the run, else of the whole run."""
        if not checks:
            return judge(code)
        log, out_time, out = run(code, True)
        found = echoed(log, ["stopped_early", "stopped_at"], f"{tag} run at code {code}")
        if not found["stopped_early"][-1]:
            return judge_pattern(out_time, out, conditions.vdd, launches, first, lead_in)
        at = found["stopped_at"][-1]
        if out_time[-1] < at:
            raise BenchError(f"{tag} run at code {code}: the record ends at {out_time[-1] * 1e9:.3f} ns, "
                             f"before its stop at {at * 1e9:.3f} ns")
        judged = [launch for launch in launches if launch[0] < at]
        added, lost = judge_pattern(out_time, out, conditions.vdd, judged, first, lead_in)
        if not added and not lost:
            # the check and the judge disagree, so the whole run decides
            return judge(code)
        stopped.add(code)
        return added, lost

    judge.verdict = verdict
    judge.stopped = stopped
    return judge


def window_run(conditions, name, part, start, clock=True):
    """Working threshold codes of the comparator on one channel's pattern, and
    the code from which the forwarded clock's toggles lose edges.

    The clock search looks only for the top end, because the logic takes half
    of it, and starts from a guess above the data window, because a running
    clock's lobes are helped by the recovery of the lobe before. The clock's
    steady toggles are judged after LEAD_IN lobes, as the logic counts edges
    on a running clock. Without clock the clock search is not made and None
    stands for it.
    """
    judge = pattern_judge(conditions, name, part, stop_early=True)
    data = search_window(judge, start)
    data.stopped = tuple(sorted(getattr(judge, "stopped", ())))
    if not clock:
        return data, None
    clock_start = round(CLOCK_GUESS * (data.high + 1)) if data.high is not None else start
    clock = search_window(pattern_judge(conditions, name, part, CLOCK_BITS, LEAD_IN, "clock"), clock_start,
                          ends=("high",))
    return data, clock


# ------------------------------------------------------------------------------
# Comparator on the scaled lobe: threshold and decision delay against code
# ------------------------------------------------------------------------------
# Several comparators run side by side, each with its own code and lobe scale.
# en rises from rest, and after the settling time of a wake from idle the
# channel's own falling edge puts every latch at its rest level, whatever the
# start-up left. The test lobe follows PRIME_GAP UI later. The codes are those
# that hold their rest level after such an edge on the pattern run, and a
# latch found set when the test lobe comes fails the run. Test lobes are cut
# before their late tail, so that a test cannot set a latch after it.

DECIDE      = 1.35e-9         # test lobe to the judging time
LOBE_CUT    = 0.5e-9
LOBE_TAPER  = 0.15e-9
PWL_TOLERANCE = 2e-3          # of a unit lobe


def _corners(offsets, values, tolerance):
    """Indices of a piecewise-linear fit within tolerance; few corners keep the step count low."""
    kept = [0]
    start = 0
    while start < len(values) - 1:
        end = start + 1
        while end + 1 < len(values):
            span = slice(start, end + 2)
            line = np.interp(offsets[span], offsets[[start, end + 1]], values[[start, end + 1]])
            if np.max(np.abs(line - values[span])) > tolerance:
                break
            end += 1
        kept.append(end)
        start = end
    return kept


def _wave_pwl(name, node, start, offsets, values, stop, tolerance=PWL_TOLERANCE):
    offsets, values = np.asarray(offsets), np.asarray(values)
    kept = _corners(offsets, values, tolerance)
    points = [(0.0, 0.0)] + [(start + offsets[i], values[i]) for i in kept]
    points.append((stop, float(values[-1])))
    text = " ".join(f"{t:.5e} {v:.5g}" for t, v in points)
    return [f"V{name} {node} 0 pwl({text})", f"R{name} {node} 0 1k"]


def unit_lobe(shape):
    """Lobe and early tail of an isolated response, peak scaled to +-1 V, times from its start.

    The response is tapered to zero over LOBE_TAPER before LOBE_CUT after launch,
    inside any hold-off. The late tail is left out so that it cannot set a
    latch that the next test needs at rest; the charge it leaves on the AC
    coupling moves the input by well under a millivolt.
    """
    shape = np.asarray(shape, dtype=float)
    offsets = np.arange(shape.size) * GRID_STEP
    after = offsets - LEAD
    keep = after <= LOBE_CUT
    taper = np.clip((LOBE_CUT - after[keep]) / LOBE_TAPER, 0.0, 1.0)
    lobe = shape[keep] * (0.5 - 0.5 * np.cos(np.pi * taper))
    return offsets[keep], lobe / np.max(np.abs(lobe))


def test_time():
    return PRIME_AT + PRIME_GAP * UI


def _enable(vdd):
    return [f"Ven en_src 0 pwl(0 0 {PATTERN_EN - EDGE / 2:.4e} 0 {PATTERN_EN + EDGE / 2:.4e} {vdd:.4g})",
            f"Ren en_src en {TIE_OHMS}"]


def _prime(fall, stop):
    """The channel's isolated falling edge at PRIME_AT, late tail and all."""
    fall = np.asarray(fall, dtype=float)
    offsets = np.arange(fall.size) * GRID_STEP
    return _wave_pwl("prime", "prime", PRIME_AT - LEAD, offsets, fall, stop, PATTERN_ERROR)


def comparator_deck(conditions, codes, lobe, test_at, prime, scale_top=None, nodeset=None, operating=False):
    """Bisection on each code's lobe scale, or the operating point alone."""
    vdd = conditions.vdd
    offsets, values = lobe
    judge = test_at + DECIDE
    stop = judge + 20e-12
    count = len(codes)
    lines = _head(conditions, f"model comparator on the scaled lobe at {conditions.corner}")
    lines += [""] + _supply(vdd) + _enable(vdd) + [
        f"Vmid mid 0 {vdd / 2:.4g}",
        *_wave_pwl("lobe", "lobe", test_at, offsets, values, stop),
        *_prime(prime, stop),
        ""]
    for k, th in enumerate(codes):
        lines += [
            f"Vscale{k} scale{k} 0 0.05",
            f"Bp{k} inp{k}_src 0 v = v(mid) + 0.5*(v(scale{k})*v(lobe) + v(prime))",
            f"Bn{k} inn{k}_src 0 v = v(mid) - 0.5*(v(scale{k})*v(lobe) + v(prime))",
            f"Rp{k} inp{k}_src inp{k} {TIE_OHMS}",
            f"Rn{k} inn{k}_src inn{k} {TIE_OHMS}",
            f"Xcmp{k} inp{k} inn{k} en lo lo lo lo lo lo lo {code_nodes(th, 6)} out{k} vdd 0 comparator",
            f"Xload{k} out{k} load{k} vdd 0 deskew_inverter wn=0.5u wp=1u",
            f"XCw{k} out{k} 0 cparasitic c=3f",
            ""]
    if nodeset:
        lines += [f".nodeset v({node})={value:.10g}" for node, value in nodeset.items()]
    lines += [".control", "set num_threads=1"]
    half = f"{vdd / 2:.4g}"
    if operating:
        return "\n".join(lines + ["op", "print all", ".endc", ".end", ""])
    # The scales are sources altered between runs, because alterparam needs a
    # reset, which reads the whole circuit again.
    for k in range(count):
        lines += [f"let low_{k} = 0", f"let high_{k} = {scale_top:.4g}"]
    lines += ["let iteration = 0", f"while iteration < {BISECTIONS}"]
    for k in range(count):
        lines += [f"  let try_{k} = (low_{k} + high_{k})/2", f"  alter @vscale{k}[dc] = $&try_{k}"]
    lines += [f"  tran {FIRST_STEP:.3g} {stop:.4e} 0 {PATTERN_STEP:.3g}"]
    for k in range(count):
        lines += [f"  meas tran out_{k} max v(out{k}) from={test_at:.4e} to={judge:.4e}",
                  f"  meas tran rest_{k} find v(out{k}) at={test_at:.4e}",
                  f"  let diff_{k} = v(inp{k}) - v(inn{k})",
                  f"  meas tran peak_{k} max diff_{k} from={test_at:.4e} to={judge:.4e}",
                  f"  echo try_{k} = $&try_{k}",
                  f"  echo lobe_{k} = $&peak_{k}",
                  f"  echo start_{k} = $&rest_{k}",
                  f"  if out_{k} > {half}",
                  f"    if rest_{k} < {half}",
                  f"      meas tran edge_{k} when v(out{k})={half} rise=1 from={test_at:.4e} to={judge:.4e}",
                  f"      echo fire_{k} = $&edge_{k}",
                  "    else",
                  f"      echo fire_{k} = -1",
                  "    end",
                  f"    let high_{k} = try_{k}",
                  "  else",
                  f"    echo fire_{k} = -1",
                  f"    let low_{k} = try_{k}",
                  "  end"]
    lines += ["  let iteration = iteration + 1", "end"]
    for k in range(count):
        lines += [f"echo low_{k} = $&low_{k}", f"echo high_{k} = $&high_{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(log):
    """Node voltages printed by 'print all' after an op, for .nodeset."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and "#" not in parts[0]:
            try:
                found[parts[0]] = float(parts[2])
            except ValueError:
                continue
    if not found:
        raise BenchError("the operating point printed no node voltages")
    return found


def initial_solution(log):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    lines = log.splitlines()
    heads = [index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    found = {}
    if not heads:
        return found
    for line in lines[heads[0] + 1:]:
        parts = line.split()
        if not parts:
            if found:
                break
            continue
        if len(parts) != 2 or "#" in parts[0] or parts[0] == "Node" or parts[0].startswith("-"):
            continue
        try:
            found[parts[0]] = float(parts[1])
        except ValueError:
            continue
    return found


def threshold_run(conditions, lobe, test_at, prime, codes=THRESHOLD_CODES):
    """Thresholds at the codes and the decisions that the bisection saw.

    The operating point is solved once and handed back as .nodeset, because
    the latch makes each fresh solve take several seconds of gmin stepping.
    """
    folder = conditions.folder / "threshold"
    start = run_deck(folder, "threshold_op",
                     comparator_deck(conditions, codes, lobe, test_at, prime, operating=True))
    log = run_deck(folder, "threshold", comparator_deck(conditions, codes, lobe, test_at, prime, SCALE_TOP,
                                                         nodeset=operating_point(start)))
    count = len(codes)
    names = [f"{kind}_{k}" for k in range(count) for kind in ("low", "high", "try", "lobe", "start", "fire")]
    found = echoed(log, names, "threshold run")
    scales, points = [], []
    for k, code in enumerate(codes):
        if max(found[f"start_{k}"]) > conditions.vdd / 2:
            raise BenchError(f"threshold run: the latch of code {code} was set when the test lobe came, "
                             "so the prime lobe did not leave it at rest")
        low, high = found[f"low_{k}"][-1], found[f"high_{k}"][-1]
        if high >= SCALE_TOP * (1 - 0.5 ** BISECTIONS) or low <= 0:
            raise BenchError(f"threshold run: code {code} did not fire inside 0 to {SCALE_TOP * 1e3:.0f} mV "
                             f"(bracket {low * 1e3:.1f} to {high * 1e3:.1f} mV)")
        tries, peaks, edges = found[f"try_{k}"], found[f"lobe_{k}"], found[f"fire_{k}"]
        if not len(tries) == len(peaks) == len(edges) == BISECTIONS:
            raise BenchError(f"threshold run: {len(tries)} tries for code {code}, expected {BISECTIONS}")
        ratio = float(np.median(np.array(peaks) / np.array(tries)))
        scales.append(((low + high) / 2, ratio))
        for tried, peak, edge in zip(tries, peaks, edges):
            if edge > 0:
                points.append((code, tried, peak, edge - test_at - LEAD))
    return scales, points


# ------------------------------------------------------------------------------
# Hold-off of both modes
# ------------------------------------------------------------------------------
# Two comparators, one in each mode, at the middle of the long channel's
# working codes (the code nearest half the lobe when none works), start as the
# threshold run does and then see the long channel's rising lobe and three UI
# later its falling one, each at its own size. The hold-off is read from
# inside the cell, either from one window net, high while the other detector
# is blanked, or from a release net per detector, low while it is blanked. The
# netlist decides which, and a cell with neither fails.

HOLDOFF_FORMS = {"window": {"rise": ("window", +1), "fall": ("window", +1)},
                 "release": {"rise": ("go_reset", -1), "fall": ("go_set", -1)}}


def holdoff_form(netlist):
    """Which hold-off nets the comparator in this netlist has."""
    text = pathlib.Path(netlist).read_text(errors="replace").lower()
    start = text.find(".subckt comparator inp")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise BenchError(f"{netlist}: no comparator subcircuit")
    body = set()
    for line in text[start:end].splitlines():
        if not line.lstrip().startswith("*"):
            body.update(line.split(";")[0].split())
    if "window" in body:
        return "window"
    if "go_set" in body and "go_reset" in body:
        return "release"
    raise BenchError(f"{netlist}: the comparator has neither a window net nor go_set and go_reset")


def holdoff_run(conditions, part, test_at, code):
    """Hold-off length after each lobe in each mode, and the set and reset decisions.

    The prime lobe comes first, as in the threshold run, so the code must be
    one that holds its rest level after it.
    """
    vdd, half = conditions.vdd, conditions.vdd / 2
    form = holdoff_form(conditions.netlist)
    rise = unit_lobe(part["rise"])
    fall = unit_lobe(part["fall"])
    second = test_at + 3 * UI
    stop = second + 3 * UI
    lines = _head(conditions, f"model comparator hold-off at {conditions.corner}")
    lines += [""] + _supply(vdd) + _enable(vdd) + [
        f"Vmid mid 0 {vdd / 2:.4g}",
        *_wave_pwl("rise", "rise", test_at, *rise, stop),
        *_wave_pwl("fall", "fall", second, *fall, stop),
        *_prime(part["fall"], stop),
        f"Bp inp_src 0 v = v(mid) + 0.5*({np.max(np.abs(part['rise'])):.5g}*v(rise) + "
        f"{np.max(np.abs(part['fall'])):.5g}*v(fall) + v(prime))",
        f"Bn inn_src 0 v = v(mid) - 0.5*({np.max(np.abs(part['rise'])):.5g}*v(rise) + "
        f"{np.max(np.abs(part['fall'])):.5g}*v(fall) + v(prime))",
        f"Rp inp_src inp {TIE_OHMS}",
        f"Rn inn_src inn {TIE_OHMS}"]
    vectors = []
    for short in (0, 1):
        mode = "hi" if short else "lo"
        lines += [f"Xcmp{short} inp inn en lo {mode} lo lo lo lo lo {code_nodes(code, 6)} out{short} vdd 0 comparator",
                  f"Xload{short} out{short} load{short} vdd 0 deskew_inverter wn=0.5u wp=1u",
                  f"XCw{short} out{short} 0 cparasitic c=3f"]
        vectors += [f"v(out{short})"] + sorted({f"v(xcmp{short}.{net})" for net, _ in HOLDOFF_FORMS[form].values()})
    lines += [""] + _tail(stop, PATTERN_STEP, vectors, "holdoff.txt", FIRST_STEP)
    folder = conditions.folder / "holdoff"
    run_deck(folder, "holdoff", "\n".join(lines))
    data = waves.read_wrdata(folder / "holdoff.txt", vectors)
    time = data["time"]

    holdoff, decisions = {}, {}
    for short in (0, 1):
        out = data[f"v(out{short})"]
        for edge, start, sense in (("rise", test_at, +1), ("fall", second, -1)):
            net, level = HOLDOFF_FORMS[form][edge]
            window = data[f"v(xcmp{short}.{net})"]
            opens = waves.crossings(time, window, half, level)
            shuts = waves.crossings(time, window, half, -level)
            opens = opens[(opens > start) & (opens < start + 2 * UI)]
            if opens.size == 0:
                raise BenchError(f"hold-off run: no hold-off follows the {edge} lobe (short {short})")
            shuts = shuts[shuts > opens[0]]
            if shuts.size == 0:
                raise BenchError(f"hold-off run: the hold-off after the {edge} lobe never ends (short {short})")
            holdoff[(short, edge)] = float(shuts[0] - opens[0])
            answer = waves.crossings(time, out, half, sense)
            answer = answer[(answer > start) & (answer < start + 2 * UI)]
            if answer.size == 0:
                raise BenchError(f"hold-off run: no decision on the {edge} lobe (short {short})")
            if short == 0:
                decisions[edge] = float(answer[0] - start - LEAD)
    return holdoff, decisions


# ------------------------------------------------------------------------------
# Cal mode and settling after power-up
# ------------------------------------------------------------------------------
# A comparator sits on a coil bias with a 6 ohm stand-in for the coil. Each
# cal-mode read is the output CAL_READ after en rises from rest, as the logic
# reads it after power-up; the operating point is not used, because a latch
# that keeps some hysteresis in cal mode can solve to either state. The trim
# moves the input monotonically, from -15 LSB (os4 low) through the
# two zero codes to +15 LSB, so the code where the output turns is found by
# bisection on that order, after both ends are read. The operating point with
# en low is solved once and handed to every read as .nodeset, because a fresh
# solve takes many gmin steps.
# Settling comes from a transient in which en rises for the bias and one
# comparator at the trim code next to the turn that reads 1, so that its
# output must leave the rest level.

TRIM_ORDER = tuple(range(15, 0, -1)) + (0, 16) + tuple(range(17, 32))


def _cal_bench(conditions, en, codes):
    vdd = conditions.vdd
    lines = _head(conditions, f"model cal mode at {conditions.corner}")
    lines += [""] + _supply(vdd) + en + [
        f"Ren en_src en {TIE_OHMS}",
        "Xbias en coil_a coil_b vmid vdd 0 coil_bias",
        "Rcoil coil_a coil_b 6",
        ""]
    for k, code in enumerate(codes):
        lines += [f"Xcmp{k} coil_a coil_b en hi lo {code_nodes(code, 5)} {code_nodes(0, 6)} out{k} vdd 0 comparator",
                  f"Xload{k} out{k} load{k} vdd 0 deskew_inverter wn=0.5u wp=1u",
                  f"XCw{k} out{k} 0 cparasitic c=3f"]
    return lines


def cal_run(conditions):
    """Cal-mode output of every trim code, and the settling times after en rises."""
    folder = conditions.folder / "cal"
    vdd, half = conditions.vdd, conditions.vdd / 2
    en = [f"Ven en_src 0 pwl(0 0 {EN_RISE - EDGE / 2:.4e} 0 {EN_RISE + EDGE / 2:.4e} {vdd:.4g})"]
    lines = _cal_bench(conditions, en, (TRIM_ORDER[0],))
    lines += ["", ".control", "set num_threads=1", "op", "print all", ".endc", ".end", ""]
    nodeset = operating_point(run_deck(folder, "cal_op", "\n".join(lines)))

    def read(code):
        lines = _cal_bench(conditions, en, (code,))
        lines += [f".nodeset v({node})={value:.10g}" for node, value in nodeset.items()]
        lines += ["", ".control", "set num_threads=1", f"tran 20p {CAL_READ:.4e} 0 50p",
                  f"meas tran level find v(out0) at={CAL_READ - 0.1e-9:.4e}", "echo read = $&level",
                  ".endc", ".end", ""]
        level = echoed(run_deck(folder, f"cal_{code:02d}", "\n".join(lines)), ["read"], "cal run")["read"][-1]
        if abs(level - half) < 0.3 * vdd:
            raise BenchError(f"cal run: trim code {code:05b} leaves out undecided at {level:.3f} V")
        return int(level > half)

    # the ends, then the turn between them
    low, high = 0, len(TRIM_ORDER) - 1
    first, last = read(TRIM_ORDER[low]), read(TRIM_ORDER[high])
    if first == last:
        print(f"model bench: every trim code reads {first} in cal mode, so the offset lies "
              "outside the trim range", file=sys.stderr)
        table = [first] * 32
    else:
        if first == 1:
            print("model bench: the trim steers the cal-mode output against the sign that os4 "
                  "should give it", file=sys.stderr)
        while high - low > 1:
            middle = (low + high) // 2
            if read(TRIM_ORDER[middle]) == last:
                high = middle
            else:
                low = middle
        table = [last if TRIM_ORDER.index(code) >= high else first for code in range(32)]

    ones = [code for code in TRIM_ORDER if table[code] == 1]
    settle_codes = (ones[0] if last == 1 else ones[-1],) if ones else (TRIM_ORDER[-1],)
    lines = _cal_bench(conditions, en, settle_codes)
    vectors = ["v(vmid)"] + [f"v(out{k})" for k in range(len(settle_codes))]
    lines += [""] + _tail(CAL_STOP, 200e-12, vectors, "settle.txt")
    run_deck(folder, "settle", "\n".join(lines))
    data = waves.read_wrdata(folder / "settle.txt", vectors)
    time = data["time"]
    last_change = EN_RISE
    for k in range(len(settle_codes)):
        changes = waves.crossings(time, data[f"v(out{k})"], half, 0)
        if changes.size:
            last_change = max(last_change, float(changes[-1]))
    vmid = data["v(vmid)"]
    away = np.nonzero(np.abs(vmid - vmid[-1]) > 1e-3)[0]
    bias_settled = float(time[away[-1] + 1]) if away.size else EN_RISE
    if max(last_change, bias_settled) > CAL_STOP - 30e-9:
        raise BenchError(f"cal run: still settling {CAL_STOP * 1e9:.0f} ns after en rose")
    comparator = last_change - EN_RISE
    return table, {"cold": max(comparator, bias_settled - EN_RISE), "idle": comparator,
                   "bias": bias_settled - EN_RISE, "comparator": comparator}


# ------------------------------------------------------------------------------
# Launch stages, deskew line and clock split
# ------------------------------------------------------------------------------
# The serialiser sends 0101 words so its output toggles every UI, the launch
# stage takes a 600 MHz clock, and each drives a copy of the predriver's input
# inverter. The deskew line steps through its codes, one per slot, with the
# clock split and the retime flops' clock pins behind it.

TIMING_START = 0.3e-9


def timing_deck(conditions):
    vdd = conditions.vdd
    stop = TIMING_START + len(DESKEW_CODES) * DESKEW_SLOT
    lines = _head(conditions, f"model launch and deskew timing at {conditions.corner}")
    lines += [""] + _supply(vdd) + [
        "Xser lo hi lo hi ph0 ph90 ph180 ph270 serial vdd 0 serialiser",
        "Xser_load serial serial_load vdd 0 deskew_inverter wn=1u wp=2u",
        "XCw_serial serial 0 cparasitic c=4f",
        "Xmux clk600 hi launch vdd 0 mux_match",
        "Xmux_load launch launch_load vdd 0 deskew_inverter wn=1u wp=2u",
        "XCw_launch launch 0 cparasitic c=4f",
        ""]
    for slot, phase in enumerate(("ph0", "ph90", "ph180", "ph270")):
        lines += _clock(phase, phase, vdd, TIMING_START + slot * UI, 4 * UI)
    lines += _clock("clk600", "clk600", vdd, TIMING_START, 2 * UI)

    # deskew codes, one slot each, changed while the line is quiet
    for bit in range(6):
        levels = [code >> bit & 1 for code in DESKEW_CODES]
        times = [0.0] + [TIMING_START + index * DESKEW_SLOT - 0.1e-9 for index in range(1, len(levels))]
        lines += _pwl(f"c{bit}", f"c{bit}", levels, times, vdd)
    pulses = []
    for index in range(len(DESKEW_CODES)):
        start = TIMING_START + index * DESKEW_SLOT
        pulses += [(start + 0.2e-9, 1), (start + 0.2e-9 + UI, 0)]
    levels = [0] + [level for _, level in pulses]
    times = [0.0] + [at for at, _ in pulses]
    lines += _pwl("edge", "edge", levels, times, vdd)
    lines += [
        "Xdeskew edge c5 c4 c3 c2 c1 c0 skewed vdd 0 deskew",
        "XCw_skewed skewed 0 cparasitic c=3f",
        "Xsplit skewed clk clkb vdd 0 clock_split",
        "XCw_clk clk 0 cparasitic c=8f",
        "XCw_clkb clkb 0 cparasitic c=8f",
        "Xrise_load lo clk rise_q vdd 0 retime_flop",
        "Xhalf_load lo clk half_q vdd 0 retime_flop",
        "Xeven_load lo clkb even_q vdd 0 retime_flop",
        "Xodd_load lo clkb odd_q vdd 0 retime_flop",
        ""]
    vectors = ["v(ph0)", "v(ph90)", "v(serial)", "v(clk600)", "v(launch)", "v(edge)", "v(skewed)",
               "v(clk)", "v(clkb)"]
    lines += _tail(stop, 20e-12, vectors, "timing.txt")
    return "\n".join(lines), vectors


def _delay(time, source, target, vdd, after, source_sense, target_sense):
    start = waves.crossings(time, source, vdd / 2, source_sense)
    start = start[start > after]
    if start.size == 0:
        raise BenchError(f"timing run: no source edge after {after * 1e9:.2f} ns")
    end = waves.crossings(time, target, vdd / 2, target_sense)
    end = end[end > start[0]]
    if end.size == 0:
        raise BenchError(f"timing run: no answer to the edge at {start[0] * 1e9:.2f} ns")
    return float(end[0] - start[0]), float(end[0])


def timing_run(conditions):
    folder = conditions.folder / "timing"
    text, vectors = timing_deck(conditions)
    run_deck(folder, "timing", text)
    data = waves.read_wrdata(folder / "timing.txt", vectors)
    time, vdd = data["time"], conditions.vdd
    settled = TIMING_START + 4 * UI

    # ph90 opens the window of d1, which is high, and ph0 that of d0, which is low
    launch = {}
    launch["serialiser_rise"], _ = _delay(time, data["v(ph90)"], data["v(serial)"], vdd, settled, +1, +1)
    launch["serialiser_fall"], _ = _delay(time, data["v(ph0)"], data["v(serial)"], vdd, settled, +1, -1)
    launch["mux_rise"], _ = _delay(time, data["v(clk600)"], data["v(launch)"], vdd, settled, +1, +1)
    launch["mux_fall"], _ = _delay(time, data["v(clk600)"], data["v(launch)"], vdd, settled, -1, -1)

    rise, fall, split_rise, split_fall = [], [], [], []
    for index in range(len(DESKEW_CODES)):
        start = TIMING_START + index * DESKEW_SLOT
        delay, at = _delay(time, data["v(edge)"], data["v(skewed)"], vdd, start, +1, +1)
        rise.append(delay)
        split_rise.append(_delay(time, data["v(skewed)"], data["v(clk)"], vdd, at - 1e-12, +1, +1)[0])
        delay, at = _delay(time, data["v(edge)"], data["v(skewed)"], vdd, start + 0.2e-9 + UI / 2, -1, -1)
        fall.append(delay)
        split_fall.append(_delay(time, data["v(skewed)"], data["v(clkb)"], vdd, at - 1e-12, -1, +1)[0])
    if np.any(np.diff(rise) <= 0) or np.any(np.diff(fall) <= 0):
        raise BenchError("timing run: deskew delay does not rise with code")
    deskew = {"codes": list(DESKEW_CODES), "rise": rise, "fall": fall}
    split = {"rise": float(np.mean(split_rise)), "fall": float(np.mean(split_fall))}
    return launch, deskew, split


# ------------------------------------------------------------------------------
# Retime flop setup and hold
# ------------------------------------------------------------------------------
# Flops side by side on one clock, each with its own data edge. A setup flop
# sees its data change the given time before the test clock edge, a hold flop
# sees it change back the given time after. A flop passes when q holds the new
# value with a clock-to-q within 10 % of the flop whose data came 400 ps early.

FLOP_CLOCKS   = (0.4e-9, 1.6e-9)
FLOP_STOP     = 2.4e-9
SETUP_OFFSETS = tuple(x * 1e-12 for x in range(-20, 160, 10))
HOLD_OFFSETS  = tuple(x * 1e-12 for x in range(-40, 60, 10))
EARLY         = 400e-12
PUSHOUT       = 1.1


def flop_cases():
    """(name, rising data, setup or hold, offset) of each flop."""
    cases = [("reference_rise", 1, "setup", EARLY), ("reference_fall", 0, "setup", EARLY)]
    for rising in (1, 0):
        for offset in SETUP_OFFSETS:
            cases.append((f"setup_{rising}_{len(cases)}", rising, "setup", offset))
        for offset in HOLD_OFFSETS:
            cases.append((f"hold_{rising}_{len(cases)}", rising, "hold", offset))
    return cases


def flop_deck(conditions):
    vdd = conditions.vdd
    test = FLOP_CLOCKS[1]
    lines = _head(conditions, f"model retime flop window at {conditions.corner}")
    lines += [""] + _supply(vdd) + [
        f"Vclock clock_src 0 pwl(0 0 {FLOP_CLOCKS[0] - 20e-12:.4e} 0 {FLOP_CLOCKS[0] + 20e-12:.4e} {vdd:.4g} "
        f"{FLOP_CLOCKS[0] + 0.5e-9:.4e} {vdd:.4g} {FLOP_CLOCKS[0] + 0.54e-9:.4e} 0 "
        f"{test - 20e-12:.4e} 0 {test + 20e-12:.4e} {vdd:.4g})",
        "Rclock clock_src clk 50",
        ""]
    for index, (name, rising, kind, offset) in enumerate(flop_cases()):
        start, final = (0, 1) if rising else (1, 0)
        if kind == "setup":
            levels, times = [start, final], [0.0, test - offset]
        else:
            levels, times = [start, final, start], [0.0, FLOP_CLOCKS[0] + 0.6e-9, test + offset]
        lines += _pwl(f"d{index}", f"d{index}", levels, times, vdd)
        lines += [f"Xflop{index} d{index} clk q{index} vdd 0 retime_flop",
                  f"XCw{index} q{index} 0 cparasitic c=3f"]
    vectors = ["v(clk)"] + [f"v(q{index})" for index in range(len(flop_cases()))]
    lines += [""] + _tail(FLOP_STOP, 10e-12, vectors, "flop.txt")
    return "\n".join(lines), vectors


def flop_run(conditions):
    folder = conditions.folder / "flop"
    text, vectors = flop_deck(conditions)
    run_deck(folder, "flop", text)
    data = waves.read_wrdata(folder / "flop.txt", vectors)
    time, half = data["time"], conditions.vdd / 2
    clock = waves.crossings(time, data["v(clk)"], half, +1)
    clock = clock[clock > FLOP_CLOCKS[1] - 0.1e-9]
    if clock.size != 1:
        raise BenchError(f"flop run: {clock.size} test clock edges")
    clock = float(clock[0])

    def clock_to_q(index, rising):
        edges = waves.crossings(time, data[f"v(q{index})"], half, +1 if rising else -1)
        edges = edges[edges > clock]
        return float(edges[0] - clock) if edges.size else math.inf

    nominal = {1: clock_to_q(0, 1), 0: clock_to_q(1, 0)}
    if not all(math.isfinite(value) for value in nominal.values()):
        raise BenchError("flop run: the reference flops did not capture")
    window = {}
    for kind in ("setup", "hold"):
        worst = -math.inf
        for rising in (1, 0):
            passing = []
            for index, (name, edge, case, offset) in enumerate(flop_cases()):
                if case != kind or edge != rising or name.startswith("reference"):
                    continue
                delay = clock_to_q(index, rising)
                held = data[f"v(q{index})"][-1] > half if rising else data[f"v(q{index})"][-1] < half
                passing.append((offset, held and delay <= PUSHOUT * nominal[rising]))
            passing.sort()
            offsets = [offset for offset, ok in passing]
            flags = [ok for offset, ok in passing]

            # the smallest offset from which every larger one passes
            good = [i for i in range(len(flags)) if all(flags[i:])]
            if not good or good[0] == 0:
                raise BenchError(f"flop run: {kind} of {'rising' if rising else 'falling'} data "
                                 "is outside the offsets tried")
            value = (offsets[good[0]] + offsets[good[0] - 1]) / 2
            worst = max(worst, value)
        window[kind] = worst
    return window


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def superposition_check(figures, pattern, time, own):
    """Largest difference (V) between the pattern run and the sum of the isolated
    responses, over the whole pattern and at the lobe peaks."""
    response = model.responses(figures)
    edges = [(at, "rise" if sign > 0 else "fall") for at, sign in pattern]
    if not edges:
        raise BenchError("pulse run: the pattern has no launches")
    start, stop = edges[0][0] - LEAD, edges[-1][0] + RESPONSE_SPAN
    inside = (time >= start) & (time <= stop)
    predicted = model.superpose(response, edges, time[inside])
    measured = own[inside]
    peaks = []
    for at, kind in edges:
        lobe = (time[inside] >= at) & (time[inside] <= at + UI)
        sign = 1 if kind == "rise" else -1
        peaks.append(abs(np.max(sign * predicted[lobe]) - np.max(sign * measured[lobe])))
    return float(np.max(np.abs(predicted - measured))), float(max(peaks))


def block_figures(conditions, flop_source="own", names=tuple(CHANNELS)):
    """Run every block bench at the corner and collect what the model reads.

    Pulse and pattern runs are made only for the channels in names, and for
    the long channel, whose lobe the threshold and hold-off runs take and
    whose data codes set the threshold run's codes. A channel left out gets
    no pulse figures, no working code and no clock code, marked as not run.
    """
    blocks = {"corner": conditions.corner, "vdd": conditions.vdd, "ui": UI, "channels": {}}
    checks = {}
    for name in CHANNELS:
        if name not in names and name != "long":
            blocks["channels"][name] = {"not_run": True}
            continue
        data, parameters = pulse_run(conditions, name)
        figures, pattern, time, own = pulse_figures(data, conditions.vdd)
        figures["clock_ratio"] = (parameters.k("tx_clock", "rx_data")
                                  / parameters.k("tx_aggr", "rx_data"))
        blocks["channels"][name] = figures
        if pattern:
            largest, peak = superposition_check(figures, pattern, time, own)
            checks[f"superposition_{name}_mv"] = largest * 1e3
            checks[f"superposition_peak_{name}_mv"] = peak * 1e3

    blocks["cal"], blocks["settle"] = cal_run(conditions)
    blocks["settle"]["judged"] = PRIME_AT - PATTERN_EN

    # the comparator's own decisions on each channel's pattern and clock
    blocks["window"], blocks["clock"] = {}, {}
    for name in CHANNELS:
        if name not in names and name != "long":
            blocks["window"][name] = {"low": None, "high": None, "tried": {}, "not_run": True}
            blocks["clock"][name] = {"lost": None, "tried": {}, "not_run": True}
            continue
        data, clock = window_run(conditions, name, blocks["channels"][name], START_CODE, clock=name in names)
        blocks["window"][name] = {"low": data.low, "high": data.high,
                                  "tried": {str(code): list(found) for code, found in sorted(data.tried.items())},
                                  "stopped": list(data.stopped)}
        if clock is None:
            blocks["clock"][name] = {"lost": None, "tried": {}, "not_run": True}
        else:
            blocks["clock"][name] = {"lost": None if clock.high is None else clock.high + 1,
                                     "tried": {str(code): list(found) for code, found in sorted(clock.tried.items())}}
    long = blocks["channels"]["long"]
    window = blocks["window"]["long"]
    working = window["low"] is not None and window["high"] > window["low"]
    codes = (window["low"], window["high"]) if working else fallback_codes(window)

    test_at = test_time()
    try:
        scales, points = threshold_run(conditions, unit_lobe(long["rise"]), test_at, long["fall"], codes)
    except BenchError as error:
        if working:
            raise
        raise BenchError(f"{error}\n(no two working threshold codes on the long channel's pattern run: "
                         f"{_tried(window)})") from None
    volts = [middle * ratio for middle, ratio in scales]
    blocks["threshold"] = {"codes": list(codes), "volts": volts}
    threshold = dict(zip(codes, volts))
    overdrive = [peak - threshold[code] for code, _, peak, _ in points]
    delay = [edge for _, _, _, edge in points]
    if sum(1 for value in overdrive if value > 0) < 2:
        raise BenchError("threshold run: fewer than two decisions to fit the decision delay")
    keep = [i for i, value in enumerate(overdrive) if value > 0]
    if working:
        code = (window["low"] + window["high"]) // 2
    else:
        half_lobe = 0.5 * min(np.max(long["rise"]), -np.min(long["fall"]))
        code = int(np.clip(round(float(np.interp(half_lobe, volts, codes))), 0, model.CODES - 1))
    holdoff, decisions = holdoff_run(conditions, long, test_at, code)
    for name, (_, short) in CHANNELS.items():
        if blocks["channels"][name].get("not_run"):
            continue
        blocks["channels"][name]["holdoff_rise"] = holdoff[(short, "rise")]
        blocks["channels"][name]["holdoff_fall"] = holdoff[(short, "fall")]
    blocks["decision"] = {"overdrive": [overdrive[i] for i in keep], "delay": [delay[i] for i in keep],
                          "skew_rise": 0.0, "skew_fall": decisions["fall"] - decisions["rise"]}
    blocks["launch"], blocks["deskew"], blocks["split"] = timing_run(conditions)
    blocks["flop"] = flop_window(conditions, flop_source)
    blocks["flop_source"] = flop_source
    blocks["checks"] = checks
    return model.check_blocks(blocks)


def flop_window(conditions, source):
    if source == "kilt.flop":
        from kilt import flop
        setup, hold = flop.measure_flop_window(conditions.header, conditions.netlist,
                                               conditions.folder / "flop", conditions.vdd)
        return {"setup": setup, "hold": hold}
    return flop_run(conditions)


# ------------------------------------------------------------------------------
# Model runner
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class ChannelResult:
    eye_width_ui:  float
    eye_height_mv: float
    table_path:    pathlib.Path
    wake:          dict
    failure:       str = ""


@dataclasses.dataclass
class ModelResult:
    margin_long_mv: float
    margin_long_ui: float
    margins:        model.Margins
    channels:       dict
    blocks_path:    pathlib.Path
    cpu_seconds:    float
    checks:         dict
    window:         dict

    def __getitem__(self, name):
        return self.channels[name]


def run_model(corner, vdd, temp, rs_tm1, rs_tm2, header, netlist, folder, names=tuple(CHANNELS)):
    """Block runs at the corner, the model, its tables and the wakes the logic makes on them.

    Tables, wakes and eyes are made for the channels in names only. The long
    channel's margins need its wake, so without it they are None.
    """
    unknown = [name for name in names if name not in CHANNELS]
    if unknown or not names:
        raise BenchError(f"channels must be among {', '.join(CHANNELS)}, got {list(names)}")
    conditions = Conditions(corner, float(vdd), float(temp), float(rs_tm1), float(rs_tm2),
                            pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(folder))
    conditions.folder.mkdir(parents=True, exist_ok=True)
    before = _children_cpu()
    if tuple(names) == tuple(CHANNELS):
        blocks = block_figures(conditions)
    else:
        blocks = block_figures(conditions, names=tuple(names))
    blocks_path = conditions.folder / "blocks.json"
    blocks_path.write_text(json.dumps(blocks))

    try:
        from kilt import logic
    except ImportError as error:
        raise BenchError(f"kilt.logic cannot be imported, so no wake runs: {error}") from None
    tables = {name: model.write_table(blocks, name, conditions.folder / f"lane_{corner}_{name}.hex")
              for name in CHANNELS if name in names}
    channels = {}
    for name, table in tables.items():
        try:
            wake = logic.run_wake(table, name, conditions.folder / f"wake_{name}")
        except RuntimeError as error:
            # a channel that does not train goes without its wake, eye and
            # margin figures, so its rows fail; the other channel's stand
            failure = f"wake on the {name} table failed: {error}\n" + untrained(blocks, name)
            channels[name] = ChannelResult(None, None, table, None, failure)
            continue
        width, height = model.predicted_eye(blocks, name, wake)
        channels[name] = ChannelResult(width, height, table, wake)
    long = channels.get("long")
    found = model.margins(blocks, "long", long.wake) if long and long.wake else None
    return ModelResult(found.mv if found else None, found.ui if found else None, found, channels,
                       blocks_path, _children_cpu() - before, blocks["checks"], blocks["window"])


def untrained(blocks, name):
    """The model at the middle of its own open codes, said when the logic could not train."""
    try:
        codes = model.centre_codes(blocks, name)
    except model.ModelError as error:
        return f"model, {name} channel: {error}"
    found = model.margins(blocks, name, codes)
    width, height = model.predicted_eye(blocks, name, codes)
    return (f"model, {name} channel, at the middle of the open codes (th {codes['th_data']}, "
            f"deskew {codes['deskew']}, clock th {codes['th_clock']}), not trained codes: "
            f"margin {found.mv:.4g} mV (lobe side {found.lobe_mv:.4g}, tail side {found.tail_mv:.4g}), "
            f"{found.ui:.4g} UI, eye {width:.4g} UI and {height:.4g} mV without noise")


def report(result, stream=sys.stdout):
    found = result.margins
    long, short = result.channels["long"], result.channels["short"]
    lines = []
    if long.wake is not None:
        lines += [f"margin_long_mv = {result.margin_long_mv:.6g}",
                  f"margin_long_ui = {result.margin_long_ui:.6g}",
                  f"margin_lobe_side_mv = {found.lobe_mv:.6g}",
                  f"margin_tail_side_mv = {found.tail_mv:.6g}",
                  f"margin_setup_side_ps = {found.setup_ps:.6g}",
                  f"margin_hold_side_ps = {found.hold_ps:.6g}",
                  f"smallest_lobe_long_mv = {found.smallest_lobe_mv:.6g}",
                  f"largest_tail_long_mv = {found.largest_tail_mv:.6g}",
                  f"threshold_long_mv = {found.threshold_mv:.6g}",
                  f"crosstalk_long_mv = {found.crosstalk_mv:.6g}",
                  f"judged_lobe_long_mv = {found.judged_lobe_mv:.6g}",
                  f"judged_tail_long_mv = {found.judged_tail_mv:.6g}",
                  f"cold_wake_long = {long.wake['cold_wake']}",
                  f"idle_wake_long = {long.wake['idle_wake']}",
                  f"eye_width_long_ui = {long.eye_width_ui:.6g}",
                  f"eye_height_long_mv = {long.eye_height_mv:.6g}"]
    lines.append(f"model_cpu_s = {result.cpu_seconds:.4g}")
    if short.wake is not None:
        lines += [f"cold_wake_short = {short.wake['cold_wake']}",
                  f"idle_wake_short = {short.wake['idle_wake']}",
                  f"eye_width_short_ui = {short.eye_width_ui:.6g}",
                  f"eye_height_short_mv = {short.eye_height_mv:.6g}"]
    lines += [f"cpu_{name}_s = {seconds:.3g}" for name, seconds in cpu_seconds.items()]
    lines += [f"{name} = {value:.4g}" for name, value in result.checks.items()]
    for name in CHANNELS:
        window = result.window[name]
        if window["low"] is None:
            lines.append(f"window_{name}: no working code ({_tried(window)})")
        else:
            lines.append(f"window_{name}: codes {window['low']} to {window['high']} ({_tried(window)})")
    for name in CHANNELS:
        wake = result.channels[name].wake
        if wake is None:
            continue
        lines.append(f"codes_{name}: th_data {wake['th_data']}, th_clock {wake['th_clock']}, "
                     f"os_data {wake['os_data']}, os_clock {wake['os_clock']}, deskew {wake['deskew']}")
    lines.append("The margins are model estimates at a bit error ratio of 1e-12 with 2 mV rms comparator "
                 "noise, 8 ps rms jitter, both neighbours' crosstalk, 3 % supply ripple and 5 mV of offset "
                 "after trim, at the codes the logic trained; the eyes are model predictions without noise.")
    print("\n".join(lines), file=stream)


def main():
    try:
        conditions = _environment()
        result = run_model(conditions.corner, conditions.vdd, conditions.temp, conditions.rs_tm1,
                           conditions.rs_tm2, conditions.header, conditions.netlist, conditions.folder)
    except (BenchError, model.ModelError, waves.WaveError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        spent = ", ".join(f"{name} {seconds:.3g} s" for name, seconds in cpu_seconds.items())
        print(f"CPU of the runs made: {spent or 'none'}", file=sys.stderr)
        return 1
    report(result)
    for name, part in result.channels.items():
        if part.failure:
            print(f"model bench, no {name} channel wake figures: {part.failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
