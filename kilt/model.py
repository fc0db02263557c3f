# ==============================================================================
# model.py                Peak-distortion model of the lane and its table
# ==============================================================================
import argparse
import json
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np
from scipy import signal

from kilt import measure, prbs

# ------------------------------------------------------------------------------
# Assumptions of the margins
# ------------------------------------------------------------------------------

Q_1E12      = 7.03            # Gaussian tail at a bit error ratio of 1e-12
NOISE_RMS   = 2e-3            # V, comparator input noise
JITTER_RMS  = 8e-12           # s, random jitter
TAIL_FLOOR  = 0.5e-3          # V, a response below this is taken as decayed
MAX_SPAN_UI = 5               # longest history the peak distortion searches

UI          = 1 / 1.2e9
WORD_CLOCK  = 1 / 150e6
CODES       = 64
TRIM_CODES  = 32
MID_DESKEW  = 32              # the data path's replica code

BLOCK_KEYS = ("corner", "vdd", "channels", "frontend", "threshold", "trim", "decision", "holdoff",
              "cal", "settle", "ripple", "launch", "deskew", "split", "flop")
CHANNEL_KEYS = ("grid_step", "lead", "rise", "fall", "aggressor_rise", "aggressor_fall",
                "to_clock_rise", "to_clock_fall", "clock_ratio", "drive_rise", "drive_fall")
KINDS = ("rise", "fall")
DETECTORS = {"rise": "set", "fall": "reset"}


class ModelError(ValueError):
    """Missing, garbled or unusable block figures."""


class EyeError(ModelError):
    """An eye height that cannot be predicted; the width is kept."""

    def __init__(self, width, reason):
        super().__init__(f"no eye height: {reason}")
        self.width = width


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} must be a finite number, got {value!r}")
    return float(value)


def _numbers(where, values, least=1):
    if not isinstance(values, (list, tuple)) or len(values) < least:
        raise ModelError(f"{where} must be a list of at least {least} numbers")
    return np.array([_number(f"{where}[{i}]", v) for i, v in enumerate(values)])


def _section(blocks, key):
    part = blocks[key]
    if not isinstance(part, dict):
        raise ModelError(f"{key} must be a mapping")
    return part


def run_channels(blocks):
    return [name for name in ("long", "short") if not blocks["channels"][name].get("not_run")]


def check_blocks(blocks, margins=True):
    """Every figure the model reads must be there and be a number of the right kind.

    Without margins the supply ripple, which only the margins read, may be left out.
    """
    if not isinstance(blocks, dict):
        raise ModelError("block figures must be a mapping")
    missing = [key for key in BLOCK_KEYS if key not in blocks and (margins or key != "ripple")]
    if missing:
        raise ModelError("block figures lack " + ", ".join(missing))
    _number("vdd", blocks["vdd"])
    channels = _section(blocks, "channels")
    for name in ("long", "short"):
        part = channels.get(name)
        if not isinstance(part, dict):
            raise ModelError(f"block figures lack the {name} channel")
        if part.get("not_run") is True and name != "long":
            continue
        lacking = [key for key in CHANNEL_KEYS if key not in part]
        if lacking:
            raise ModelError(f"{name} channel lacks " + ", ".join(lacking))
        for key in ("rise", "fall", "aggressor_rise", "aggressor_fall", "to_clock_rise", "to_clock_fall"):
            _numbers(f"{name}.{key}", part[key], least=100)
        for key in ("grid_step", "lead", "clock_ratio", "drive_rise", "drive_fall"):
            _number(f"{name}.{key}", part[key])
        holdoff = _section(blocks, "holdoff").get(name)
        if not isinstance(holdoff, dict):
            raise ModelError(f"holdoff.{name} must give the hold-off after each kind of lobe")
        for kind in KINDS:
            if _number(f"holdoff.{name}.{kind}", holdoff.get(kind)) <= 0:
                raise ModelError(f"holdoff.{name}.{kind} must be positive")

    frontend = _section(blocks, "frontend")
    if _number("frontend.gain", frontend.get("gain")) <= 0:
        raise ModelError("frontend.gain must be positive")
    poles = _numbers("frontend.poles", frontend.get("poles"), least=1)
    if np.any(poles <= 0):
        raise ModelError("frontend.poles must be positive frequencies")
    if "zeros" in frontend:
        zeros = _numbers("frontend.zeros", frontend["zeros"], least=0)
        if np.any(zeros <= 0) or zeros.size >= poles.size:
            raise ModelError("frontend.zeros must be positive frequencies, fewer than the poles")
    if _number("frontend.highpass", frontend.get("highpass")) < 0:
        raise ModelError("frontend.highpass must be a time constant, or 0 for none")
    if _number("frontend.delay", frontend.get("delay")) < 0:
        raise ModelError("frontend.delay must not be negative")

    threshold = _section(blocks, "threshold")
    codes = _numbers("threshold.codes", threshold.get("codes"), least=2)
    if np.any(np.diff(codes) <= 0):
        raise ModelError("threshold codes must rise")
    for detector in ("set", "reset"):
        volts = _numbers(f"threshold.{detector}", threshold.get(detector), least=2)
        if volts.size != codes.size or np.any(volts <= 0):
            raise ModelError(f"threshold.{detector} needs one positive threshold per code")
    if "rebound" in threshold:
        volts = _numbers("threshold.rebound", threshold["rebound"], least=2)
        if volts.size != codes.size or np.any(volts <= 0):
            raise ModelError("threshold.rebound needs one positive level per code")
    trim = _section(blocks, "trim")
    if _number("trim.step", trim.get("step")) <= 0:
        raise ModelError("trim.step must be positive")
    _number("trim.centre", trim.get("centre"))

    decision = _section(blocks, "decision")
    for kind in KINDS:
        part = decision.get(kind)
        if not isinstance(part, dict):
            raise ModelError(f"decision.{kind} must give overdrives and delays")
        over = _numbers(f"decision.{kind}.overdrive", part.get("overdrive"), least=2)
        delay = _numbers(f"decision.{kind}.delay", part.get("delay"), least=2)
        if over.size != delay.size or np.any(over <= 0) or np.any(delay <= 0):
            raise ModelError(f"decision.{kind} needs positive overdrives and delays, one each")

    cal = _section(blocks, "cal")
    for detector in ("set", "reset"):
        bits = cal.get(detector)
        if not isinstance(bits, list) or len(bits) != TRIM_CODES or any(bit not in (0, 1) for bit in bits):
            raise ModelError(f"cal.{detector} must hold {TRIM_CODES} outputs of 0 or 1")
    for key in ("cold", "idle"):
        if _number(f"settle.{key}", _section(blocks, "settle").get(key)) < 0:
            raise ModelError(f"settle.{key} must not be negative")
    if margins or "ripple" in blocks:
        ripple = _section(blocks, "ripple")
        for key in ("relative", "jitter"):
            if _number(f"ripple.{key}", ripple.get(key)) < 0:
                raise ModelError(f"ripple.{key} must not be negative")
    for key in ("serialiser_rise", "serialiser_fall", "mux_rise", "mux_fall"):
        _number(f"launch.{key}", _section(blocks, "launch").get(key))
    deskew_codes = _numbers("deskew.codes", blocks["deskew"].get("codes"), least=2)
    for kind in KINDS:
        if _numbers(f"deskew.{kind}", blocks["deskew"].get(kind), least=2).size != deskew_codes.size:
            raise ModelError(f"deskew.{kind} needs one delay per code")
    for kind in KINDS:
        _number(f"split.{kind}", _section(blocks, "split").get(kind))
    for key in ("setup", "hold"):
        _number(f"flop.{key}", _section(blocks, "flop").get(key))
    return blocks


def load_blocks(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no block figures")
    try:
        blocks = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return check_blocks(blocks)


def ui_of(blocks):
    return blocks.get("ui", UI)


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------
# H(s) = G e^(-s d) [s T / (1 + s T)] prod(1 + s / z_j) / prod(1 + s / w_k),
# with the high-pass factor only where T > 0 and the zeros only where given.
# The model works at unit gain, so every voltage stays referred to the
# comparator input.

def front_end_system(frontend):
    poles = [-2 * math.pi * float(f) for f in frontend["poles"]]
    zeros = [-2 * math.pi * float(f) for f in frontend.get("zeros", ())]
    gain = float(np.prod([-p for p in poles]) / np.prod([-z for z in zeros]))
    if frontend["highpass"] > 0:
        zeros.append(0.0)
        poles.append(-1 / frontend["highpass"])
    return signal.ZerosPolesGain(zeros, poles, gain)


def front_end_response(frontend, frequency):
    """Complex gain of the fitted front end, its own gain G included."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    value = frontend["gain"] * np.exp(-s * frontend["delay"])
    for pole in frontend["poles"]:
        value = value / (1 + s / (2 * math.pi * pole))
    for zero in frontend.get("zeros", ()):
        value = value * (1 + s / (2 * math.pi * zero))
    if frontend["highpass"] > 0:
        value = value * s * frontend["highpass"] / (1 + s * frontend["highpass"])
    return value


def through_front_end(shape, step, frontend):
    """A sampled wave as the detectors see it, referred to the input at unit gain."""
    shape = np.asarray(shape, dtype=float)
    time = np.arange(shape.size) * step
    _, output, _ = signal.lsim(front_end_system(frontend).to_ss(), shape, time)
    return np.interp(time - frontend["delay"], time, output, left=0.0)


# ------------------------------------------------------------------------------
# Edge responses and superposition
# ------------------------------------------------------------------------------

@dataclass
class Responses:
    """Isolated edge responses, sampled from LEAD before launch."""
    step:   float
    lead:   float
    shapes: dict

    def at(self, kind, offset):
        shape = self.shapes[kind]
        index = (np.asarray(offset, dtype=float) + self.lead) / self.step
        return np.interp(index, np.arange(shape.size), shape, left=0.0, right=0.0)


def responses(part, frontend=None):
    """Responses at the comparator input, or as its detectors see them when frontend is given."""
    shapes = {key: np.asarray(part[key], dtype=float)
              for key in ("rise", "fall", "aggressor_rise", "aggressor_fall", "to_clock_rise", "to_clock_fall")}
    ratio = part["clock_ratio"]
    shapes["clock_rise"] = shapes["aggressor_rise"] * ratio
    shapes["clock_fall"] = shapes["aggressor_fall"] * ratio
    if frontend is not None:
        shapes = {key: through_front_end(value, part["grid_step"], frontend) for key, value in shapes.items()}
    return Responses(part["grid_step"], part["lead"], shapes)


def seen(blocks, name):
    return responses(blocks["channels"][name], blocks["frontend"])


def superpose(response, edges, time):
    """v(t) = sum over edges (t_k, kind_k) of h_kind(t - t_k)."""
    time = np.asarray(time, dtype=float)
    total = np.zeros_like(time)
    for at, kind in edges:
        total += response.at(kind, time - at)
    return total


def nrz_edges(bits, first, period, prefix):
    """Edge list of an NRZ stream: a rise or fall wherever the bit changes."""
    edges = []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edges.append((first + index * period, f"{prefix}rise" if bits[index] else f"{prefix}fall"))
    return edges


def tail_span_ui(response, ui=UI):
    """UIs after launch beyond which every response stays under TAIL_FLOOR."""
    offsets = np.arange(response.shapes["rise"].size) * response.step - response.lead
    loud = np.zeros_like(offsets, dtype=bool)
    for kind in KINDS:
        loud |= np.abs(response.shapes[kind]) >= TAIL_FLOOR
    last = offsets[np.nonzero(loud)[0][-1]] if loud.any() else 0.0
    return int(min(MAX_SPAN_UI, max(1, math.ceil(last / ui))))


# ------------------------------------------------------------------------------
# Peak distortion
# ------------------------------------------------------------------------------

def run_histories(span):
    """Every sequence of earlier run lengths (in UI) whose sum stays within span."""
    histories = [()]
    frontier = [()]
    while frontier:
        grown = []
        for history in frontier:
            for run in range(1, span + 1):
                if sum(history) + run <= span:
                    grown.append(history + (run,))
        histories += grown
        frontier = grown
    return histories


def _other(kind):
    return "fall" if kind == "rise" else "rise"


@dataclass
class Distortion:
    lobe_range: dict              # kind -> (smallest, largest) lobe magnitude, V
    tail:       dict              # kind -> largest opposite magnitude after that lobe's hold-off, V
    span_ui:    int

    @property
    def smallest_lobe(self):
        return min(low for low, _ in self.lobe_range.values())

    @property
    def largest_tail(self):
        return max(self.tail.values())


def peak_distortion(response, holdoff, ui=UI, span=None):
    """Smallest lobe and largest late tail of each kind over every run-length history within the span.

    For an edge of each kind at t = 0, the earlier edges alternate in sign at
    -D1, -(D1 + D2), ... The lobe is the largest signed value in [0, ui]; the
    late tail is the largest opposite value from the hold-off end until the
    next edge's launch, r UI later, for every r up to the span.
    """
    span = span or tail_span_ui(response, ui)
    grid = np.arange(0.0, (span + 1) * ui, response.step)
    lobe_range, tail = {}, {}
    for kind, sign in (("rise", +1), ("fall", -1)):
        low, high, largest = np.inf, 0.0, 0.0
        for history in run_histories(span):
            wave = response.at(kind, grid)
            position, previous = 0.0, kind
            for run in history:
                position -= run * ui
                previous = _other(previous)
                wave = wave + response.at(previous, grid - position)
            lobe = float(np.max(sign * wave[grid <= ui]))
            low, high = min(low, lobe), max(high, lobe)
            for run in range(1, span + 1):
                window = (grid >= holdoff[kind]) & (grid < run * ui)
                if window.any():
                    largest = max(largest, float(np.max(-sign * wave[window])))
        lobe_range[kind] = (low, high)
        tail[kind] = largest
    return Distortion(lobe_range, tail, span)


def crosstalk_bound(response, kinds, ui=UI, span=None):
    """Largest magnitude one neighbour adds, summed over a history of edges a UI apart."""
    span = span or tail_span_ui(response, ui)
    grid = np.arange(0.0, ui, response.step)
    worst = 0.0
    for kind in kinds:
        total = np.zeros_like(grid)
        for back in range(span + 1):
            total += np.abs(response.at(kind, grid + back * ui))
        worst = max(worst, float(np.max(total)))
    return worst


def clock_crosstalk(response, ui=UI, span=None):
    """Largest magnitude of the clock lane's crosstalk: one edge every UI, signs alternating."""
    span = span or tail_span_ui(response, ui)
    grid = np.arange(0.0, 2 * ui, response.step)
    total = np.zeros_like(grid)
    kind = "clock_rise"
    for back in range(span + 2):
        total += response.at(kind, grid + back * ui)
        kind = "clock_fall" if kind == "clock_rise" else "clock_rise"
    return float(np.max(np.abs(total)))


def crosstalk(response, ui=UI):
    """Both neighbours: the aggressor lane beside the lobe and the clock lane half a UI away."""
    return (crosstalk_bound(response, ("aggressor_rise", "aggressor_fall"), ui)
            + clock_crosstalk(response, ui))


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def threshold_volts(blocks, code, detector="set"):
    """Static threshold of one detector at the input, linear between the measured codes and beyond."""
    codes = np.asarray(blocks["threshold"]["codes"], dtype=float)
    volts = np.asarray(blocks["threshold"][detector], dtype=float)
    code = np.asarray(code, dtype=float)
    slope_low = (volts[1] - volts[0]) / (codes[1] - codes[0])
    slope_high = (volts[-1] - volts[-2]) / (codes[-1] - codes[-2])
    inside = np.interp(code, codes, volts)
    below = volts[0] + slope_low * (code - codes[0])
    above = volts[-1] + slope_high * (code - codes[-1])
    return np.where(code < codes[0], below, np.where(code > codes[-1], above, inside))


def trim_volts(blocks, os_code):
    """What the trim adds to inp - inn: os4 high adds the magnitude in steps, low subtracts it."""
    magnitude = int(os_code) & 0xF
    sign = 1 if int(os_code) & 0x10 else -1
    return sign * magnitude * blocks["trim"]["step"]


def centring_trim(blocks, th):
    """The trim in volts that puts the hysteresis centre of code th on zero."""
    return float(threshold_volts(blocks, th, "set") - threshold_volts(blocks, th, "reset")) / 2


def thresholds(blocks, th, trim=None):
    """Threshold magnitude that a lobe of each kind must pass, with the trim in volts.

    Without a trim the one that centres the two detectors is taken, as the
    logic's offset search sets it.
    """
    trim = centring_trim(blocks, th) if trim is None else trim
    return {"rise": float(threshold_volts(blocks, th, "set")) - trim,
            "fall": float(threshold_volts(blocks, th, "reset")) + trim}


def offset_residual(blocks):
    """Half a trim step: the hysteresis centre of a trimmed sample inside the range lies within it."""
    return blocks["trim"]["step"] / 2


def decision_fit(blocks, kind):
    """Least-squares t_d = t_0 + k / V_od over the decisions of the threshold run."""
    over = np.asarray(blocks["decision"][kind]["overdrive"], dtype=float)
    delay = np.asarray(blocks["decision"][kind]["delay"], dtype=float)
    design = np.column_stack([np.ones_like(over), 1 / over])
    (base, slope), *_ = np.linalg.lstsq(design, delay, rcond=None)
    return float(base), float(slope)


def decision_delay(blocks, overdrive, kind="rise"):
    """Launch to comparator output at an overdrive in volts."""
    base, slope = decision_fit(blocks, kind)
    overdrive = np.maximum(np.asarray(overdrive, dtype=float), 1e-4)
    return base + slope / overdrive


def comparator_decisions(time, wave, launches, levels, holdoff):
    """Output transitions of a state latch set and reset by two detectors, with hold-off.

    Each detector fires while the wave passes its threshold (levels["rise"]
    above, levels["fall"] below), and every firing blanks the other detector
    until holdoff[kind] after the launch of the lobe that fired it. The latch
    starts at rest (0). Returns (time, level) of each change of state.
    """
    state, changes = 0, []
    blanked = {"rise": -np.inf, "fall": -np.inf}
    launch_times = np.array([at for at, _ in launches]) if launches else np.array([])
    for index, now in enumerate(time):
        for kind, sign in (("rise", +1), ("fall", -1)):
            if sign * wave[index] <= levels[kind] or now < blanked[kind]:
                continue
            earlier = launch_times[launch_times <= now]
            start = float(earlier[-1]) if earlier.size else now
            blanked[_other(kind)] = max(blanked[_other(kind)], start + holdoff[kind])
            wanted = 1 if kind == "rise" else 0
            if state != wanted:
                state = wanted
                changes.append((float(now), state))
    return changes


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def deskew_delay(blocks, code, kind):
    codes = np.asarray(blocks["deskew"]["codes"], dtype=float)
    delays = np.asarray(blocks["deskew"][kind], dtype=float)
    return np.interp(np.asarray(code, dtype=float), codes, delays)


def data_launch(blocks, name, kind):
    """Bit boundary to coil drive: serialiser, predriver and bridge."""
    return blocks["launch"][f"serialiser_{kind}"] + blocks["channels"][name][f"drive_{kind}"]


def clock_launch(blocks, name, kind):
    """Clock boundary (half a UI after the data's) to coil drive through the launch stage."""
    return ui_of(blocks) / 2 + blocks["launch"][f"mux_{kind}"] + blocks["channels"][name][f"drive_{kind}"]


@dataclass
class ClockPath:
    lobe:  dict                   # kind -> lobe magnitude of the clock lane's steady toggles, V
    tail:  dict                   # kind -> largest late tail after that lobe, V
    cross: float                  # crosstalk bound from the data lane, V


def clock_path(blocks, name, response=None):
    response = response or seen(blocks, name)
    ui = ui_of(blocks)
    span = tail_span_ui(response, ui)
    grid = np.arange(0.0, 2 * ui, response.step)
    wave = np.zeros_like(grid)
    for index in range(-span - 1, 2):
        kind = "rise" if index % 2 == 0 else "fall"
        wave += response.at(kind, grid - index * ui)
    holdoff = blocks["holdoff"][name]
    lobe = {"rise": float(np.max(wave[grid <= ui])), "fall": float(np.max(-wave[grid >= ui]))}

    # a hold-off longer than the UI leaves no tail to judge on that side
    after_rise = (grid >= holdoff["rise"]) & (grid <= ui)
    after_fall = grid >= ui + holdoff["fall"]
    tail = {"rise": float(np.max(-wave[after_rise])) if after_rise.any() else 0.0,
            "fall": float(np.max(wave[after_fall])) if after_fall.any() else 0.0}
    cross = crosstalk_bound(response, ("to_clock_rise", "to_clock_fall"), ui, span)
    return ClockPath(lobe, {kind: max(0.0, value) for kind, value in tail.items()}, cross)


def clock_mode_table(blocks, name, path=None):
    """0 where clock edges are lost, 2 where a late tail crosses, else 1, with the trim centred."""
    path = path or clock_path(blocks, name)
    modes = np.ones(CODES, dtype=int)
    for th in range(CODES):
        levels = thresholds(blocks, th)
        if any(path.lobe[kind] - path.cross <= levels[kind] for kind in KINDS):
            modes[th] = 0
        elif any(path.tail[kind] + path.cross >= levels[_other(kind)] for kind in KINDS):
            modes[th] = 2
        elif rebounds(blocks, th, max(path.lobe.values()) + path.cross):
            modes[th] = 2
    return modes


def rebounds(blocks, th, largest):
    """True where a lobe of size largest sets the latch and lets it fall back after the hold-off."""
    if "rebound" not in blocks["threshold"]:
        return False
    return bool(largest >= float(threshold_volts(blocks, th, "rebound")))


def trained_clock_code(modes):
    """The logic's rule: the middle of the clean clock codes below the first lost edge.

    The top is the last code before edges are lost, the floor the lowest
    clean code reached downward from three quarters of the top.
    """
    modes = np.asarray(modes)
    lost = np.nonzero(modes == 0)[0]
    top = int(lost[0]) - 1 if lost.size else CODES - 1
    floor = top - top // 4
    while floor > 1 and modes[floor - 1] == 1:
        floor -= 1
    return (floor + top) // 2


@dataclass
class Timing:
    setup_side:  float            # s, earliest clock minus latest data minus setup, before random terms
    hold_side:   float            # s, earliest next data minus latest clock minus hold
    latest:      float            # s, latest data transition after its boundary
    earliest:    float            # s
    clock_early: float            # s, earliest sampling edge after the data boundary, wrapped
    clock_late:  float


def timing_window(blocks, name, levels, clock_levels, deskew, distortion, extra_volts, path=None):
    """Setup and hold sides of the sampling point, from the data and clock delay spreads.

    The data edge of each kind reaches the retime flop at launch + decision
    (at the lobe's overdrive) + replica; extra_volts (crosstalk and other
    voltage terms) widens the overdrive range of both lanes.
    """
    ui = ui_of(blocks)
    latest, earliest = -np.inf, np.inf
    for kind in KINDS:
        low, high = distortion.lobe_range[kind]
        base = data_launch(blocks, name, kind) + deskew_delay(blocks, MID_DESKEW, kind)
        late = base + decision_delay(blocks, max(low - levels[kind] - extra_volts, 1e-4), kind)
        early = base + decision_delay(blocks, high - levels[kind] + extra_volts, kind)
        latest, earliest = max(latest, float(late)), min(earliest, float(early))

    path = path or clock_path(blocks, name)
    edges = []
    for kind in KINDS:
        base = clock_launch(blocks, name, kind) + deskew_delay(blocks, deskew, kind) + blocks["split"][kind]
        lobe = path.lobe[kind]
        edges.append(base + decision_delay(blocks, max(lobe - path.cross - clock_levels[kind], 1e-4), kind))
        edges.append(base + decision_delay(blocks, lobe + path.cross - clock_levels[kind], kind))
    middle = (min(edges) + max(edges)) / 2
    shift = latest + ((middle - latest) % ui) - middle
    early, late = min(edges) + shift, max(edges) + shift
    setup_side = early - latest - blocks["flop"]["setup"]
    hold_side = ui + earliest - late - blocks["flop"]["hold"]
    return Timing(float(setup_side), float(hold_side), latest, earliest, float(early), float(late))


# ------------------------------------------------------------------------------
# Margins at 1e-12
# ------------------------------------------------------------------------------

@dataclass
class Margins:
    lobe_mv:          float       # per side, after noise at 1e-12
    tail_mv:          float
    setup_ps:         float
    hold_ps:          float
    smallest_lobe_mv: float       # through the front end
    largest_tail_mv:  float
    threshold_mv:     dict        # kind -> trimmed threshold
    crosstalk_mv:     float
    ripple_mv:        float
    offset_mv:        float

    @property
    def mv(self):
        return min(self.lobe_mv, self.tail_mv)

    @property
    def ui(self):
        return min(self.setup_ps, self.hold_ps) * 1e-12 / UI


def random_timing(blocks):
    """Random jitter at 1e-12 plus half the ripple jitter, per side."""
    return Q_1E12 * JITTER_RMS + blocks["ripple"]["jitter"] / 2


def margins(blocks, name, codes):
    """Voltage and timing margin per side at the trained codes, estimated at 1e-12."""
    if "ripple" not in blocks:
        raise ModelError("the margins need the supply ripple run, which was left out")
    response = seen(blocks, name)
    ui = ui_of(blocks)
    holdoff = blocks["holdoff"][name]
    distortion = peak_distortion(response, holdoff, ui)
    cross = crosstalk(response, ui)
    levels = thresholds(blocks, codes["th_data"], trim_volts(blocks, codes.get("os_data", 0)))
    clock_levels = thresholds(blocks, codes["th_clock"], trim_volts(blocks, codes.get("os_clock", 0)))
    ripple = blocks["ripple"]["relative"]
    offset = offset_residual(blocks)
    noise = Q_1E12 * NOISE_RMS

    lobe_side = min(distortion.lobe_range[kind][0] * (1 - ripple) - levels[kind] for kind in KINDS)
    tail_side = min(levels[_other(kind)] - distortion.tail[kind] * (1 + ripple) for kind in KINDS)
    lobe_side -= cross + offset + noise
    tail_side -= cross + offset + noise

    extra = cross + ripple * distortion.smallest_lobe + offset
    timing = timing_window(blocks, name, levels, clock_levels, codes["deskew"], distortion, extra,
                           clock_path(blocks, name, response))
    random = random_timing(blocks)
    return Margins(lobe_mv=lobe_side * 1e3, tail_mv=tail_side * 1e3,
                   setup_ps=(timing.setup_side - random) * 1e12,
                   hold_ps=(timing.hold_side - random) * 1e12,
                   smallest_lobe_mv=distortion.smallest_lobe * 1e3,
                   largest_tail_mv=distortion.largest_tail * 1e3,
                   threshold_mv={kind: value * 1e3 for kind, value in levels.items()},
                   crosstalk_mv=cross * 1e3, ripple_mv=ripple * distortion.smallest_lobe * 1e3,
                   offset_mv=offset * 1e3)


# ------------------------------------------------------------------------------
# Lane table
# ------------------------------------------------------------------------------

TABLE_ADDRESSES = {"DATA_OK": 0x0000, "CLOCK_MODE": 0x1000, "CAL_DATA": 0x1040, "CAL_CLOCK": 0x1060,
                   "PARAMETERS": 0x1080, "CAL_DATA_RESET": 0x10A0, "CAL_CLOCK_RESET": 0x10C0}


def data_ok_table(blocks, name):
    """1 where threshold code th and deskew code d give an open eye without noise, trim centred."""
    response = seen(blocks, name)
    ui = ui_of(blocks)
    distortion = peak_distortion(response, blocks["holdoff"][name], ui)
    cross = crosstalk(response, ui)
    path = clock_path(blocks, name, response)
    modes = clock_mode_table(blocks, name, path)
    clock_levels = thresholds(blocks, trained_clock_code(modes))
    table = np.zeros((CODES, CODES), dtype=int)
    for th in range(CODES):
        levels = thresholds(blocks, th)
        lobes = all(distortion.lobe_range[kind][0] - cross > levels[kind] for kind in KINDS)
        lobes = lobes and not rebounds(blocks, th, max(high for _, high in distortion.lobe_range.values()) + cross)
        tails = all(levels[_other(kind)] > distortion.tail[kind] + cross for kind in KINDS)
        if not (lobes and tails):
            continue
        for deskew in range(CODES):
            timing = timing_window(blocks, name, levels, clock_levels, deskew, distortion, cross, path)
            table[th, deskew] = int(timing.setup_side > 0 and timing.hold_side > 0)
    return table


def settle_words(seconds):
    return max(1, math.ceil(seconds / WORD_CLOCK - 1e-6))


def lane_latency_ui(blocks, name, codes):
    """Bit boundary to the deserialiser outputs, in whole UI.

    The sampling edge is followed by the falling-edge re-time (one UI) and the
    divided clock, which takes both flops one UI later.
    """
    response = seen(blocks, name)
    distortion = peak_distortion(response, blocks["holdoff"][name], ui_of(blocks))
    timing = timing_window(blocks, name, thresholds(blocks, codes["th_data"]),
                           thresholds(blocks, codes["th_clock"]), codes["deskew"], distortion, 0.0)
    sample = (timing.clock_early + timing.clock_late) / 2
    return int(round(sample / ui_of(blocks) + 2))


def _row(values):
    return " ".join(f"{int(value):02x}" for value in values)


def table_text(blocks, name, data_ok, modes, latency):
    cold = settle_words(blocks["settle"]["cold"])
    idle = settle_words(blocks["settle"]["idle"])
    lines = [f"// generated by kilt/model.py from the block runs at {blocks['corner']}, {name} channel; do not edit",
             "@0000"]
    for th in range(CODES):
        lines.append(_row(data_ok[th]) + f"  // th {th}")
    lines.append("@1000")
    for start in range(0, CODES, 16):
        lines.append(_row(modes[start:start + 16]))

    # both comparators are the same block, so the data and clock levels match
    for section, detector in (("CAL_DATA", "set"), ("CAL_CLOCK", "set"), ("PARAMETERS", None),
                              ("CAL_DATA_RESET", "reset"), ("CAL_CLOCK_RESET", "reset")):
        lines.append(f"@{TABLE_ADDRESSES[section]:04x}")
        lines.append(_row((cold, idle, latency, 0)) if detector is None else _row(blocks["cal"][detector]))
    lines.append(f"// settling {blocks['settle']['cold'] * 1e9:.2f} ns cold, "
                 f"{blocks['settle']['idle'] * 1e9:.2f} ns from idle")
    return "\n".join(lines) + "\n"


def write_table(blocks, name, path, codes=None):
    """Write lane_<corner>_<channel>.hex for the logic testbench."""
    data_ok = data_ok_table(blocks, name)
    modes = clock_mode_table(blocks, name)
    if codes is None:
        # with no open code the table still goes out, so the logic can show the failure
        codes = (centre_codes(blocks, name, data_ok, modes) if data_ok.any()
                 else {"th_data": CODES // 2, "th_clock": trained_clock_code(modes), "deskew": CODES // 2})
    latency = lane_latency_ui(blocks, name, codes)
    if not 0 < latency < 256:
        raise ModelError(f"lane latency of {latency} UI does not fit a byte")
    path = pathlib.Path(path)
    path.write_text(table_text(blocks, name, data_ok, modes, latency))
    return path


def read_table(path):
    """Address to byte, from a table in the format written here."""
    memory = {}
    address = None
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        text = line.split("//")[0].strip()
        if not text:
            continue
        for field in text.split():
            if field.startswith("@"):
                address = int(field[1:], 16)
                continue
            if address is None:
                raise ModelError(f"{path}:{number}: data before an address")
            memory[address] = int(field, 16)
            address += 1
    return memory


def centre_codes(blocks, name, data_ok=None, modes=None):
    """Middle of the open region of the table: the codes a centring search would find."""
    data_ok = data_ok_table(blocks, name) if data_ok is None else data_ok
    modes = clock_mode_table(blocks, name) if modes is None else modes
    open_codes = np.argwhere(data_ok == 1)
    if open_codes.size == 0:
        raise ModelError(f"{name} channel: no threshold and deskew code opens the eye")
    rows = np.unique(open_codes[:, 0])
    th = int(rows[len(rows) // 2])
    columns = np.nonzero(data_ok[th])[0]
    return {"th_data": th, "th_clock": trained_clock_code(modes),
            "deskew": int(columns[len(columns) // 2])}


# ------------------------------------------------------------------------------
# Lane-bench eye without noise
# ------------------------------------------------------------------------------

PREAMBLE_BITS  = 16
PRBS_BITS      = 140
AGGRESSOR_SEED = 0x5A


def lane_bits():
    return [index % 2 for index in range(PREAMBLE_BITS)] + prbs.prbs7(PRBS_BITS)


def lane_edges(blocks, name, bits):
    """Data, aggressor and clock launches at the coil drives, from bit boundary 0."""
    ui = ui_of(blocks)
    aggressor = prbs.prbs7(len(bits), seed=AGGRESSOR_SEED)
    data = [(time + data_launch(blocks, name, kind), kind) for time, kind in nrz_edges(bits, 0.0, ui, "")]
    others = [(time + data_launch(blocks, name, kind[-4:]), kind)
              for time, kind in nrz_edges(aggressor, 0.0, ui, "aggressor_")]
    clock = []
    kind = "rise"
    for index in range(-2, len(bits) + 2):
        clock.append((index * ui + clock_launch(blocks, name, kind), kind))
        kind = _other(kind)
    return data, others, clock


def clock_edges_at_flops(blocks, name, codes, data, clock, time, response):
    """Sampling edges of each kind that the clock comparator makes, at the flops' clock pins."""
    levels = thresholds(blocks, codes["th_clock"], trim_volts(blocks, codes.get("os_clock", 0)))
    wave = superpose(response, [(at, "to_clock_" + kind) for at, kind in data] + clock, time)
    found = {"rise": [], "fall": []}
    for at, kind in clock:
        sign = 1 if kind == "rise" else -1
        window = (time >= at) & (time <= at + ui_of(blocks))
        if not window.any():
            continue
        peak = float(np.max(sign * wave[window]))
        if peak <= levels[kind]:
            continue
        found[kind].append(at + decision_delay(blocks, peak - levels[kind], kind)
                           + deskew_delay(blocks, codes["deskew"], kind) + blocks["split"][kind])
    return found


def predicted_eye(blocks, name, codes):
    """Eye width (UI) and height (mV) of the lane bench's pattern, as the lane bench measures them.

    The height is read on the input, as the lane bench reads it; the
    decisions use the lobes as the detectors see them.
    """
    ui = ui_of(blocks)
    bits = lane_bits()
    data, others, clock = lane_edges(blocks, name, bits)
    time = np.arange(-2 * ui, (len(bits) + 4) * ui, blocks["channels"][name]["grid_step"])
    first, last = PREAMBLE_BITS * ui, (len(bits) - 2) * ui

    # height on the input, hold-off from each lobe's launch
    raw = responses(blocks["channels"][name])
    edges = data + others + [(at, "clock_" + kind) for at, kind in clock]
    vdiff = superpose(raw, edges, time)
    lobes = [(at, +1 if kind == "rise" else -1) for at, kind in data if first < at < last]
    ends = [at + blocks["holdoff"][name]["rise" if sign > 0 else "fall"] for at, sign in lobes]
    try:
        height = measure.eye_height_mv(time, vdiff, lobes, ends).height_mv
    except measure.MeasureError as error:
        # a hold-off that reaches the next lobe leaves no height to predict
        height = None
        failure = str(error)

    # decisions on the lobes as the detectors see them
    response = seen(blocks, name)
    wave = superpose(response, edges, time)
    levels = thresholds(blocks, codes["th_data"], trim_volts(blocks, codes.get("os_data", 0)))
    data_edges = []
    for at, kind in data:
        sign = 1 if kind == "rise" else -1
        window = (time >= at) & (time <= at + ui)
        peak = float(np.max(sign * wave[window]))
        data_edges.append(at + decision_delay(blocks, peak - levels[kind], kind)
                          + deskew_delay(blocks, MID_DESKEW, kind))
    sampling = clock_edges_at_flops(blocks, name, codes, data, clock, time, response)

    def inside(values):
        return np.sort(np.array([v for v in values if first < v < last + ui], dtype=float))

    data_edges = inside(data_edges)
    pairs = [(data_edges, inside(sampling["rise"])), (data_edges, inside(sampling["fall"]))]
    width = measure.eye_width_ui_pairs(pairs, blocks["flop"]["setup"], blocks["flop"]["hold"], ui)
    if height is None:
        raise EyeError(width, failure)
    return width, height


# ------------------------------------------------------------------------------
# Opposite corners
# ------------------------------------------------------------------------------

TRANSMIT_KEYS = ("rise", "fall", "aggressor_rise", "aggressor_fall", "to_clock_rise",
                 "to_clock_fall", "clock_ratio", "drive_rise", "drive_fall")


def pair_blocks(transmitter, receiver):
    """Block figures of a transmitting die from one run and a receiving die from another."""
    paired = json.loads(json.dumps(receiver))
    paired["corner"] = f"{transmitter['corner']} transmitter, {receiver['corner']} receiver"
    paired["launch"] = transmitter["launch"]
    paired["ripple"] = transmitter["ripple"]
    for name in run_channels(transmitter):
        if name not in run_channels(receiver):
            continue
        for key in TRANSMIT_KEYS:
            paired["channels"][name][key] = transmitter["channels"][name][key]
    return check_blocks(paired)


def opposite(first_path, second_path, stream=None):
    """Both pairings, each printed whatever the other gave; False when either has no open code."""
    stream = stream or sys.stdout
    first, second = load_blocks(first_path), load_blocks(second_path)
    every = True
    for transmitter, receiver in ((first, second), (second, first)):
        paired = pair_blocks(transmitter, receiver)
        try:
            codes = centre_codes(paired, "long")
        except ModelError as error:
            print(f"{paired['corner']}: {error}", file=stream)
            every = False
            continue
        found = margins(paired, "long", codes)
        print(f"{paired['corner']}: th {codes['th_data']}, deskew {codes['deskew']}, "
              f"th_clock {codes['th_clock']} (middle of the open codes, trim centred)", file=stream)
        print(f"  margin_long_mv = {found.mv:.4g}  (lobe side {found.lobe_mv:.4g}, tail side {found.tail_mv:.4g})",
              file=stream)
        print(f"  margin_long_ui = {found.ui:.4g}  (setup side {found.setup_ps:.4g} ps, "
              f"hold side {found.hold_ps:.4g} ps)", file=stream)
    print("estimates at a bit error ratio of 1e-12 with 2 mV rms noise and 8 ps rms jitter", file=stream)
    return every


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.model",
                                     description="Peak-distortion model of the Kilt lane")
    commands = parser.add_subparsers(dest="command", required=True)
    pair = commands.add_parser("opposite", help="transmitter of one run against receiver of another, both ways")
    pair.add_argument("first", help="blocks.json of one model run")
    pair.add_argument("second", help="blocks.json of another")
    args = parser.parse_args(argv)
    try:
        every = opposite(args.first, args.second)
    except ModelError as error:
        print(f"kilt.model: {error}", file=sys.stderr)
        return 1
    return 0 if every else 1


if __name__ == "__main__":
    sys.exit(main())
