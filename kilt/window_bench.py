# ==============================================================================
# window_bench.py         Comparator threshold window on both channels
# ==============================================================================
import dataclasses
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

import numpy as np

from kilt import channel, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

UI          = 1e-6 / 1200          # 1.2 Gb/s
EDGE        = 50e-12               # bench source edges
SOURCE_OHMS = 100                  # bench source impedance
ENABLE_AT   = 0.3e-9               # en rises, bias and front end start
CAL_FALL    = 18.0e-9              # cal falls and the latch leaves its rest level
RELEASE_TIME = 1.0e-9             # out follows the latch this long after cal falls
START       = 22.0e-9              # first bit
TAIL_TIME   = 2.0e-9               # simulated after the last bit
STEP        = 5e-12                # largest transient step
MAX_DELAY   = 2.0e-9               # a decision later than this after its edge is lost

# Isolated edges, runs of seven and 1-0-1 toggles.
PATTERN = [int(bit) for bit in "100001111111000000010101100110"]

CHANNELS = {"long": {"gap_um": 40.0, "short": 0}, "short": {"gap_um": 15.0, "short": 1}}
CODES    = 64
COARSE   = (6, 12, 18, 24, 32, 44) # first look at each channel's window

# Scaled-lobe threshold runs: a set attempt at each scale, then a full reset lobe.
SCALE_STEPS  = 14
SCALE_PERIOD = 2.0e-9
RESET_SCALE  = 1.0

# Records of a pattern run
VECTORS = ["v(data)", "v(rxd_a)", "v(rxd_b)", "v(out)", "v(xcmp.go_set)", "v(xcmp.go_reset)",
           "i(vcmp)", "i(l.xchannel.ltx_data)"]
LOBE_VECTORS = ["v(rxd_a)", "v(rxd_b)", "v(out)"]

# Preamplifier outputs, for the bandwidth run
PREAMP = ("xcmp.fep", "xcmp.fen")
AC_POINTS = 40                     # per decade, 10 MHz to 100 GHz


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Conditions:
    corner: str
    vdd: float
    temp: float
    rs_tm1: float
    rs_tm2: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path


def environment_conditions(environment=os.environ):
    names = ["CORNER", "VDD", "TEMP", "RS_TM1", "RS_TM2", "HEADER", "NETLIST", "DIR"]
    missing = [name for name in names if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    value = {name: environment[f"SIGNOFF_{name}"] for name in names}
    try:
        return Conditions(value["CORNER"], float(value["VDD"]), float(value["TEMP"]),
                          float(value["RS_TM1"]), float(value["RS_TM2"]),
                          pathlib.Path(value["HEADER"]), pathlib.Path(value["NETLIST"]),
                          pathlib.Path(value["DIR"]))
    except ValueError as error:
        raise BenchError(f"a condition is not a number: {error}") from None


# ------------------------------------------------------------------------------
# Decisions judged by output edges
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Judgement:
    errors: int
    delays: list          # data edge to output edge, one per expected decision
    note: str
    added: int = 0        # output edges that match no decision
    lost: int = 0         # decisions with no output edge


def expected_decisions(levels, times, rest_level=0):
    """(time, direction) of every data change that the output must follow.

    levels[0] is the data before the first change. The output starts at its
    rest level, so a first change towards that level asks for no edge.
    """
    decisions = []
    state = rest_level
    for level, time in zip(levels[1:], times[1:]):
        if level != state:
            decisions.append((time, 1 if level else -1))
            state = level
    return decisions


def judge(decisions, rising, falling, max_delay=MAX_DELAY):
    """Match output edges to the expected decisions, in order.

    Each decision needs exactly one output edge of its direction after it and
    before both the next decision and max_delay. An edge that matches no
    decision, or a decision with no edge, is an error.
    """
    edges = sorted([(float(t), 1) for t in rising] + [(float(t), -1) for t in falling])
    if not decisions:
        raise BenchError("no decisions to judge")
    added, lost, delays, notes = 0, 0, [], []
    index = 0
    for number, (time, direction) in enumerate(decisions):
        limit = time + max_delay
        if number + 1 < len(decisions):
            limit = min(limit, decisions[number + 1][0] + max_delay)
        while index < len(edges) and edges[index][0] <= time:
            added += 1
            notes.append(f"extra edge at {edges[index][0] * 1e9:.3f} ns")
            index += 1
        if index < len(edges) and edges[index][0] < limit and edges[index][1] == direction:
            delays.append(edges[index][0] - time)
            index += 1
        else:
            lost += 1
            notes.append(f"no {'rise' if direction > 0 else 'fall'} after {time * 1e9:.3f} ns")
            delays.append(float("nan"))
    added += len(edges) - index
    if index < len(edges):
        notes.append(f"{len(edges) - index} extra edges at the end")
    return Judgement(added + lost, delays, "; ".join(notes), added, lost)


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def pwl_source(name, node, points):
    text = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return [f"V{name} {node}_src 0 pwl({text})", f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def data_points(bits, first_level, vdd):
    """Bench data: first_level until START, then one bit a UI, 50 ps edges."""
    levels = [first_level] + list(bits)
    times = [0.0] + [START + k * UI for k in range(len(bits))]
    points = [(0.0, first_level * vdd)]
    for previous, level, time in zip(levels, levels[1:], times[1:]):
        if level != previous:
            points += [(time - EDGE / 2, previous * vdd), (time + EDGE / 2, level * vdd)]
    return points, levels, times


def code_nodes(value, width):
    return " ".join("hi" if value >> bit & 1 else "lo" for bit in reversed(range(width)))


def receiver_lines(mode, code, suffix="", cal=0, os_code=0):
    """Coil bias and comparator on receive coil pair rxd{suffix}."""
    s = suffix
    return [
        f"XBIAS{s}  hi rxd{s}_a rxd{s}_b vmid{s} vrx 0 coil_bias",
        f"XCMP{s}   rxd{s}_a rxd{s}_b en {'hi' if cal else 'cal'} {'hi' if mode else 'lo'} "
        f"{code_nodes(os_code, 5)} {code_nodes(code, 6)} out{s} vcmp 0 comparator",
        f"XCWA{s}   rxd{s}_a 0 cparasitic c=3f",
        f"XCWB{s}   rxd{s}_b 0 cparasitic c=3f",
        f"XCL{s}    out{s} 0 cparasitic c=10f",
    ]


def channel_lines(suffix=""):
    """Channel with its idle neighbours: bridges at rest, receive coils biased."""
    s = suffix
    return [
        f"Xchannel{s} txd{s}_a txd{s}_b txc{s}_a txc{s}_b txa{s}_a txa{s}_b "
        f"rxd{s}_a rxd{s}_b rxc{s}_a rxc{s}_b rxa{s}_a rxa{s}_b 0 channel",
        f"Rtxc{s}_a txc{s}_a 0 4", f"Rtxc{s}_b txc{s}_b 0 4",
        f"Rtxa{s}_a txa{s}_a 0 4", f"Rtxa{s}_b txa{s}_b 0 4",
        f"XBIASC{s} hi rxc{s}_a rxc{s}_b vmidc{s} vrx 0 coil_bias",
        f"XBIASG{s} hi rxa{s}_a rxa{s}_b vmidg{s} vrx 0 coil_bias",
    ]


def common_lines(title, conditions, channel_file, header=None):
    vdd = conditions.vdd
    return [
        f"* {title}",
        f'.include "{header or conditions.header}"',
        f'.include "{conditions.netlist}"',
        f'.include "{channel_file}"',
        "",
        f"Vtx   vtx  0 {vdd:.4g}",
        f"Vrx   vrx  0 {vdd:.4g}",
        f"Vcmp  vcmp 0 {vdd:.4g}",
        "Rhi   hi   vrx 10",
        "Rlo   lo   0   10",
        *pwl_source("en", "en", [(0.0, 0.0), (ENABLE_AT - EDGE / 2, 0.0), (ENABLE_AT + EDGE / 2, vdd)]),
        *pwl_source("cal", "cal", [(0.0, vdd), (CAL_FALL - EDGE / 2, vdd), (CAL_FALL + EDGE / 2, 0.0)]),
    ]


def transmitter_lines(mode):
    return [
        f"Rshort short_tx {'vtx' if mode else '0'} 1k",
        "XPRE  data short_tx pa na pb nb vtx 0 predriver",
        "XHB   pa na pb nb short_tx txd_a txd_b vtx 0 hbridge",
        "XCWPA pa 0 cparasitic c=5f",
        "XCWNA na 0 cparasitic c=5f",
        "XCWPB pb 0 cparasitic c=5f",
        "XCWNB nb 0 cparasitic c=5f",
        "XCWTA txd_a 0 cparasitic c=12f",
        "XCWTB txd_b 0 cparasitic c=12f",
    ]


def current_lines(points, suffix=""):
    """A bench current source through the transmit coil, standing for a transmitter."""
    s = suffix
    text = " ".join(f"{t:.6e} {i:.6g}" for t, i in points)
    return [f"Itx{s} txd{s}_b txd{s}_a pwl({text})",
            f"Rtxd{s}_a txd{s}_a 0 10k", f"Rtxd{s}_b txd{s}_b 0 10k"]


def control_lines(stop, record, vectors):
    return [
        f".tran 1p {stop:.6e} 0 {STEP:.3g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "run",
        f"wrdata {record} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]


def pattern_deck(conditions, channel_file, mode, code, bits, first_level, header=None,
                 current=None, title="pattern", extra=()):
    points, _, _ = data_points(bits, first_level, conditions.vdd)
    stop = START + len(bits) * UI + TAIL_TIME
    lines = common_lines(f"window bench {title}, {conditions.corner}, code {code}",
                         conditions, channel_file, header)
    if current is None:
        lines += pwl_source("data", "data", points) + transmitter_lines(mode)
        vectors = VECTORS + list(extra)
    else:
        lines += pwl_source("data", "data", points) + current_lines(current)
        vectors = [v for v in VECTORS if not v.startswith("i(l.")] + list(extra)
    lines += channel_lines() + receiver_lines(mode, code)
    lines += control_lines(stop, "pattern.txt", vectors)
    return "\n".join(lines), vectors


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(folder, name, text, record, vectors):
    folder.mkdir(parents=True, exist_ok=True)
    init = folder.parent / ".spiceinit"
    if init.exists():
        (folder / ".spiceinit").write_text(init.read_text())
    path = folder / f"{name}.sp"
    path.write_text(text)
    output = folder / record
    output.unlink(missing_ok=True)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    failed = done.returncode != 0 or re.search(r"\berror\b|timestep too small|aborted", text, re.I)
    if failed or not output.exists():
        lines = "\n".join(line for line in text.splitlines() if re.search("error|abort|too small", line, re.I))
        raise BenchError(f"ngspice failed on {path} (exit {done.returncode})\n{lines[:600]}")
    return waves.read_wrdata(output, vectors)


@dataclasses.dataclass
class PatternResult:
    code: int
    judgement: Judgement
    data: dict
    decisions: list

    @property
    def works(self):
        return self.judgement.errors == 0


class Bench:
    def __init__(self, conditions):
        self.conditions = conditions
        self.runs = 0
        self.channel_files = {}
        for name, settings in CHANNELS.items():
            path = conditions.folder / f"channel_{name}.sp"
            channel.write_channel(path, settings["gap_um"], conditions.rs_tm1, conditions.rs_tm2,
                                  conditions.temp)
            self.channel_files[name] = path
        self.cache = {}

    def pattern(self, name, code, bits=PATTERN, first_level=0, tag="sweep", current=None, header=None,
                channel_file=None, extra=()):
        key = (name, code, tuple(bits), first_level, tag)
        if key in self.cache:
            return self.cache[key]
        mode = CHANNELS[name]["short"]
        text, vectors = pattern_deck(self.conditions, channel_file or self.channel_files[name], mode, code,
                                     bits, first_level, header=header, current=current, title=f"{name} {tag}",
                                     extra=extra)
        folder = self.conditions.folder / f"{name}_{tag}_{code:02d}"
        data = run_deck(folder, "pattern", text, "pattern.txt", vectors)
        self.runs += 1
        _, levels, times = data_points(bits, first_level, self.conditions.vdd)
        decisions = expected_decisions(levels, times)
        half = self.conditions.vdd / 2
        # out carries the cal readout until it has switched to the latch
        rising = waves.crossings(data["time"], data["v(out)"], half, +1)
        falling = waves.crossings(data["time"], data["v(out)"], half, -1)
        settled = CAL_FALL + RELEASE_TIME
        verdict = judge(decisions, rising[rising > settled], falling[falling > settled])
        result = PatternResult(code, verdict, data, decisions)
        self.cache[key] = result
        return result



# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def lobes(time, vin, decisions, ui=UI):
    """(start, peak time, peak volts) of the lobe after each data edge.

    The lobe is the extreme of the edge's own sign within 0.8 UI after the
    edge (the transmitter's own delay is about half a UI at slow), and it
    starts where it last rose through a tenth of its peak.
    """
    found = []
    for edge, direction in decisions:
        inside = (time >= edge) & (time <= edge + 0.8 * ui)
        if not inside.any():
            raise BenchError(f"no samples after the edge at {edge * 1e9:.3f} ns")
        times, values = time[inside], direction * vin[inside]
        peak = int(np.argmax(values))
        if values[peak] <= 0:
            raise BenchError(f"no lobe of the right sign after the edge at {edge * 1e9:.3f} ns")
        below = np.nonzero(values[:peak] < 0.1 * values[peak])[0]
        start = times[below[-1]] if below.size else times[0]
        found.append((float(start), float(times[peak]), float(values[peak])))
    return found


def blanking(data, vdd):
    """High while either detector is blanked: the hold-off as the latch sees it."""
    return np.where(np.minimum(data["v(xcmp.go_set)"], data["v(xcmp.go_reset)"]) < vdd / 2, vdd, 0.0)


def holdoff_margins(time, window, half, lobe_list, ui=UI):
    """(length, margin) of the hold-off that follows each lobe, in seconds.

    The margin is the next lobe's start at the bench rate, one UI after this
    lobe's start, less the end of this lobe's hold-off.
    """
    rises = waves.crossings(time, window, half, +1)
    falls = waves.crossings(time, window, half, -1)
    results = []
    for start, _, _ in lobe_list:
        after = rises[(rises > start) & (rises < start + ui)]
        if after.size == 0:
            raise BenchError(f"no hold-off follows the lobe at {start * 1e9:.3f} ns")
        ends = falls[falls > after[0]]
        if ends.size == 0:
            raise BenchError(f"the hold-off after {start * 1e9:.3f} ns never ends")
        results.append((float(ends[0] - after[0]), float(start + ui - ends[0])))
    return results


def bandwidth_hz(frequency, gain):
    """Upper -3 dB frequency of a band-pass response, above its peak."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or gain.shape != frequency.shape or frequency.size < 3:
        raise BenchError("a response needs matching frequency and gain arrays")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)):
        raise BenchError("frequency must rise and gain must be finite")
    peak = int(np.argmax(gain))
    level = gain[peak] / math.sqrt(2)
    above = np.nonzero(gain[peak:] < level)[0]
    if above.size == 0:
        raise BenchError("the response never falls 3 dB above its peak")
    k = peak + int(above[0])
    # interpolate on a log frequency scale
    f0, f1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    g0, g1 = gain[k - 1], gain[k]
    return 10 ** (f0 + (level - g0) * (f1 - f0) / (g1 - g0))


def first_set_scale(time, out, half, scales, starts, period):
    """Smallest scale whose set attempt raised the output, or None.

    A set counts when the output rises within half a period of its attempt.
    The scales must rise, and every scale above the first that sets must
    also set, else the run is refused.
    """
    rising = waves.crossings(time, out, half, +1)
    sets = [bool(np.any((rising > t) & (rising < t + period / 2))) for t in starts]
    if any(b <= a for a, b in zip(scales, scales[1:])):
        raise BenchError("scales must rise")
    if True not in sets:
        return None
    first = sets.index(True)
    if not all(sets[first:]):
        raise BenchError(f"set attempts are not monotonic in scale: {sets}")
    return scales[first]


# ------------------------------------------------------------------------------
# Other decks
# ------------------------------------------------------------------------------

def scale_points(shape_time, shape_current, scales, first, period):
    """Current of a set attempt at each scale and a full reset half a period later."""
    events = []
    for k, scale in enumerate(scales):
        events.append((first + k * period, scale))
        events.append((first + k * period + period / 2, -RESET_SCALE))
    grid = np.arange(0.0, first + len(scales) * period + TAIL_TIME, 2e-12)
    total = np.zeros_like(grid)
    for start, scale in events:
        total += scale * np.interp(grid - start, shape_time, shape_current, left=0.0, right=0.0)
    keep = np.concatenate(([True], np.abs(np.diff(total, 2)) > 1e-9, [True]))
    return list(zip(grid[keep], total[keep])), grid[-1]


def threshold_deck(conditions, channel_file, mode, code, points, stop):
    lines = common_lines(f"window bench scaled lobes, {conditions.corner}, code {code}",
                         conditions, channel_file)
    lines += current_lines(points) + channel_lines() + receiver_lines(mode, code)
    lines += control_lines(stop, "lobes.txt", LOBE_VECTORS)
    return "\n".join(lines)


def ac_deck(conditions, code):
    vdd = conditions.vdd
    vectors = ["vdb(gain)"]
    lines = [
        f"* window bench preamplifier response, {conditions.corner}",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        "",
        f"Vrx   vrx  0 {vdd:.4g}",
        f"Vcmp  vcmp 0 {vdd:.4g}",
        f"Ven   en   0 {vdd:.4g}",
        "Rhi   hi   vrx 10",
        "Rlo   lo   0   10",
        "Rcal  cal  0   10",
        "Vpos  drive_a 0 dc 0 ac 0.5",
        "Vneg  drive_b 0 dc 0 ac -0.5",
        "Cpos  drive_a rxd_a 10p",
        "Cneg  drive_b rxd_b 10p",
        *receiver_lines(0, code),
        f".ac dec {AC_POINTS} 10meg 100g",
        ".control",
        "set num_threads=1",
        "run",
        f"let gain = (v({PREAMP[0]}) - v({PREAMP[1]})) / (v(rxd_a) - v(rxd_b))",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata response.txt mag(gain)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), ["mag(gain)"]


def slow_header(header_text, limits_file=channel.LIMITS_FILE):
    """The slow corner's header, made from another corner's by its library sections."""
    with open(limits_file, "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle).get("corner", [])}
    if "slow" not in corners:
        raise BenchError("no slow corner in the limits")
    slow = corners["slow"]
    process = slow["process"]
    swaps = {"mos": process, "res": slow["res"], "cap": slow["cap"], "hbt": slow["hbt"],
             "dio": {"tt": "tt", "ss": "ss", "ff": "ff"}[process]}
    text, count = header_text, 0
    for kind, value in swaps.items():
        text, done = re.subn(rf"(\.lib\s+\S+\s+){kind}_[a-z]+\b", rf"\g<1>{kind}_{value}", text, flags=re.I)
        count += done
    text, done_t = re.subn(r"^\.temp\s+\S+", f".temp {slow['temp']}", text, flags=re.M | re.I)
    text, done_v = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={slow['vdd']}", text, flags=re.M | re.I)
    for name, value in slow.get("params", {}).items():
        text = re.sub(rf"^\.param\s+{name}\s*=\s*\S+", f".param {name}={value}", text, flags=re.M | re.I)
    if count < 4 or done_t != 1 or done_v != 1:
        raise BenchError("the header's corner lines were not all found")
    return text, slow


# ------------------------------------------------------------------------------
# Bench steps
# ------------------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclasses.dataclass
class Window:
    low: int
    high: int
    best: int             # the code with the fewest errors
    errors: dict          # errors of each coarse code


def side(judgement):
    """Where a failing code lies against the window: -1 below, +1 above.

    Added edges are tail crossings, which a code below the window lets
    through, and lost edges are lobes that a code above it misses. A code
    that does both is judged by the larger count, and a tie counts as above.
    """
    if judgement.errors == 0:
        raise BenchError("a working code lies inside the window")
    return -1 if judgement.added > judgement.lost else +1


def find_window(bench, name):
    """Lowest and highest working codes: a coarse look, then bisection at each end.

    The working codes are taken to be one run of codes, as the thresholds rise
    with the code.
    """
    runs = {code: bench.pattern(name, code).judgement for code in COARSE}
    errors = {code: judgement.errors for code, judgement in runs.items()}
    good = [code for code in COARSE if errors[code] == 0]
    if not good:
        # A window narrower than the coarse step lies on the side that the
        # best code's errors point to.
        best = min(COARSE, key=lambda code: (errors[code], code))
        index = COARSE.index(best) + side(runs[best])
        if 0 <= index < len(COARSE):
            middle = (COARSE[index] + best) // 2
            if middle not in errors:
                errors[middle] = bench.pattern(name, middle).judgement.errors
        good = sorted(code for code in errors if errors[code] == 0)
        if not good:
            return Window(None, None, min(errors, key=lambda code: (errors[code], code)), errors)

    def bisect(inside, outside):
        for _ in range(8):
            if abs(inside - outside) <= 1:
                break
            middle = (inside + outside) // 2
            if bench.pattern(name, middle).works:
                inside = middle
            else:
                outside = middle
        return inside

    tried = sorted(errors)
    low_out = max([c for c in tried if c < good[0]], default=-1)
    high_out = min([c for c in tried if c > good[-1]], default=CODES)
    low = bisect(good[0], low_out) if low_out >= 0 else bisect(good[0], -1)
    high = bisect(good[-1], high_out)
    low = max(low, 0)
    high = min(high, CODES - 1)
    return Window(low, high, (low + high) // 2, errors)


def isolated_rise(result):
    """Time of the isolated rise of the pattern (a 0-run of four before it)."""
    text = "".join(str(b) for b in PATTERN)
    index = text.index("00001")
    return result.decisions[[t for t, d in result.decisions].index(START + (index + 4) * UI)][0]


def current_onset(time, current, fraction=0.02):
    """First time at which the current has moved by fraction of its largest move."""
    time, current = waves.checked_record(time, current, "current", BenchError)
    move = np.abs(current - current[0])
    if move.max() <= 0:
        raise BenchError("the transmit current never moves")
    return float(time[np.nonzero(move >= fraction * move.max())[0][0]])


def lobe_shape(result):
    """Transmit coil current of the isolated rise, from 100 ps before it starts to 1.6 ns after.

    The current starts a transmitter delay after the data edge (up to half a
    UI at slow). That delay is cut off, because the slot of a set attempt
    must hold the comparator's own decision delay.
    """
    data = result.data
    edge = isolated_rise(result)
    after = (data["time"] >= edge) & (data["time"] <= edge + UI)
    begin = current_onset(data["time"][after], data["i(l.xchannel.ltx_data)"][after]) - 100e-12
    inside = (data["time"] >= begin) & (data["time"] <= begin + 1.6e-9)
    time = data["time"][inside] - begin
    current = data["i(l.xchannel.ltx_data)"][inside]
    current = current - current[0]
    vin = data["v(rxd_a)"] - data["v(rxd_b)"]
    peak = float(np.max(vin[inside]))
    return time, current, peak


def threshold_mv(bench, name, code, shape):
    time, current, peak = shape
    top = min(1.2, 0.26 / peak)
    bottom = 0.008 / peak
    scales = list(np.linspace(bottom, top, SCALE_STEPS))
    first = START
    points, stop = scale_points(time, current, scales, first, SCALE_PERIOD)
    text = threshold_deck(bench.conditions, bench.channel_files[name], CHANNELS[name]["short"], code,
                          points, stop)
    folder = bench.conditions.folder / f"{name}_threshold_{code:02d}"
    data = run_deck(folder, "lobes", text, "lobes.txt", LOBE_VECTORS)
    bench.runs += 1
    starts = [first + k * SCALE_PERIOD for k in range(len(scales))]
    scale = first_set_scale(data["time"], data["v(out)"], bench.conditions.vdd / 2, scales, starts,
                            SCALE_PERIOD)
    step = (top - bottom) / (SCALE_STEPS - 1) * peak * 1e3
    return (None if scale is None else scale * peak * 1e3), step


def pattern_figures(result, vdd):
    data = result.data
    time = data["time"]
    vin = data["v(rxd_a)"] - data["v(rxd_b)"]
    found = lobes(time, vin, result.decisions)
    rising = waves.crossings(time, data["v(out)"], vdd / 2, +1)
    falling = waves.crossings(time, data["v(out)"], vdd / 2, -1)
    outputs = np.sort(np.concatenate([rising, falling]))
    from_peak = []
    for (edge, _), (_, peak, _) in zip(result.decisions, found):
        after = outputs[outputs > edge]
        from_peak.append(after[0] - peak)
    holds = holdoff_margins(time, blanking(data, vdd), vdd / 2, found)
    current = -np.mean(data["i(vcmp)"][time > START])
    return {
        "delay_edge_ps": 1e12 * max(result.judgement.delays),
        "delay_peak_ps": 1e12 * max(from_peak),
        "holdoff_ps": 1e12 * max(length for length, _ in holds),
        "holdoff_margin_ps": 1e12 * min(margin for _, margin in holds),
        "current_ma": 1e3 * current,
        "lobe_mv": 1e3 * min(v for _, _, v in found),
    }


def read_response(path):
    """Frequency and gain columns of an ac wrdata record."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != ["frequency", "mag(gain)"]:
        raise BenchError(f"{path}: header must be 'frequency mag(gain)'")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 3:
        raise BenchError(f"{path}: a response needs two columns and three rows")
    return table[:, 0], table[:, 1]


def run_bandwidth(conditions, code):
    text, _ = ac_deck(conditions, code)
    folder = conditions.folder / "bandwidth"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "response.sp").write_text(text)
    (folder / "response.txt").unlink(missing_ok=True)
    with open(folder / "response.log", "w") as stream:
        done = subprocess.run(["ngspice", "-b", "response.sp"], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, check=False)
    log = (folder / "response.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"\berror\b", log, re.I):
        raise BenchError(f"ngspice failed on {folder / 'response.sp'} (exit {done.returncode})")
    frequency, gain = read_response(folder / "response.txt")
    return bandwidth_hz(frequency, gain), float(np.max(gain))


def run_fast_against_slow(bench, code):
    """Fast receiver, slow transmitter: the slow bridge's current drives the coil."""
    conditions = bench.conditions
    text, slow = slow_header(conditions.header.read_text())
    header = conditions.folder / "header_slow.sp"
    header.write_text(text)
    slow_rs = (slow["params"]["rs_tm1"], slow["params"]["rs_tm2"])
    slow_channel = conditions.folder / "channel_long_slow.sp"
    channel.write_channel(slow_channel, CHANNELS["long"]["gap_um"], *slow_rs, slow["temp"])
    slow_conditions = dataclasses.replace(conditions, vdd=float(slow["vdd"]), temp=float(slow["temp"]))
    slow_bench = Bench.__new__(Bench)
    slow_bench.conditions, slow_bench.runs, slow_bench.cache = slow_conditions, 0, {}
    slow_bench.channel_files = {"long": slow_channel}
    transmitted = slow_bench.pattern("long", code, tag="slow_tx", header=header)
    bench.runs += 1
    current = list(zip(transmitted.data["time"], transmitted.data["i(l.xchannel.ltx_data)"]))
    return bench.pattern("long", code, tag="against_slow", current=current)


def main():
    try:
        conditions = environment_conditions()
        bench = Bench(conditions)
        figures, failures = {}, []
        for name in CHANNELS:
            window = find_window(bench, name)
            middle = window.best
            figures[f"{name}_code_used"] = middle
            figures |= {f"{name}_errors_code_{code}": count for code, count in window.errors.items()}
            if window.low is None:
                failures.append(f"{name}: no working code among {list(COARSE)}, fewest errors at {middle}")
            else:
                figures |= {f"{name}_code_low": window.low, f"{name}_code_high": window.high}
            result = bench.pattern(name, middle)
            figures[f"{name}_errors"] = result.judgement.errors
            if result.works:
                shape = lobe_shape(result)
                low_mv, step = threshold_mv(bench, name, window.low, shape)
                high_mv, _ = threshold_mv(bench, name, window.high, shape)
                if low_mv is None or high_mv is None:
                    failures.append(f"{name}: a window end sets at no scale")
                else:
                    figures |= {f"{name}_threshold_low_mv": low_mv, f"{name}_threshold_high_mv": high_mv,
                                f"{name}_window_mv": high_mv - low_mv, f"{name}_threshold_step_mv": step}
                measured = pattern_figures(result, conditions.vdd)
                figures |= {f"{name}_{key}": value for key, value in measured.items()}

            # T2: the first lobe confirms the rest level, and its tail must not flip it
            confirm = bench.pattern(name, middle, bits=[1 - b for b in PATTERN], first_level=1,
                                    tag="confirm")
            figures[f"{name}_confirm_errors"] = confirm.judgement.errors
            if not confirm.works:
                failures.append(f"{name} confirm case: {confirm.judgement.note}")

        bandwidth, gain = run_bandwidth(conditions, figures["long_code_used"])
        figures |= {"preamp_bandwidth_ghz": bandwidth / 1e9, "preamp_gain": gain}
        current = bench.pattern("long", figures["long_code_used"]).data
        figures["current_ma"] = -1e3 * float(np.mean(current["i(vcmp)"][current["time"] > START]))

        if conditions.corner == "fast":
            # A bench current source stands for the other die's slow transmitter.
            against = run_fast_against_slow(bench, figures["long_code_used"])
            figures["long_slow_tx_errors"] = against.judgement.errors
            if not against.works:
                failures.append(f"fast receiver, slow transmitter: {against.judgement.note}")
            else:
                try:
                    measured = pattern_figures(against, conditions.vdd)
                    figures["long_slow_tx_holdoff_margin_ps"] = measured["holdoff_margin_ps"]
                except BenchError as error:
                    failures.append(f"fast receiver, slow transmitter, hold-off: {error}")
        figures |= {"simulations": bench.runs, "cpu_s": cpu_seconds()}
    except (BenchError, ValueError, OSError) as error:
        print(f"window bench failed: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"window bench, not met: {failure}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
