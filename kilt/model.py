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

from kilt import measure, prbs

# ------------------------------------------------------------------------------
# Assumptions of the margins
# ------------------------------------------------------------------------------

Q_1E12          = 7.03        # Gaussian tail at a bit error ratio of 1e-12
NOISE_RMS       = 2e-3        # V, comparator input noise
JITTER_RMS      = 8e-12       # s, random jitter
SUPPLY_RIPPLE   = 0.03        # relative supply ripple, moves lobe and tail alike
RIPPLE_JITTER   = 24e-12      # s peak to peak, transmit timing under the ripple
OFFSET_RESIDUAL = 5e-3        # V, offset after trim, worst mismatch sample
TAIL_FLOOR      = 0.5e-3      # V, a response below this is taken as decayed
MAX_SPAN_UI     = 5           # longest history the peak distortion searches

UI          = 1 / 1.2e9
WORD_CLOCK  = 1 / 150e6
CODES       = 64
TRIM_CODES  = 32

BLOCK_KEYS = ("corner", "vdd", "channels", "threshold", "decision", "cal", "settle",
              "launch", "deskew", "split", "flop", "window", "clock")
CHANNEL_KEYS = ("grid_step", "lead", "rise", "fall", "aggressor_rise", "aggressor_fall",
                "to_clock_rise", "to_clock_fall", "clock_ratio", "holdoff_rise", "holdoff_fall",
                "drive_rise", "drive_fall")


class ModelError(ValueError):
    """Missing, garbled or unusable block figures."""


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


def check_blocks(blocks):
    """Every figure the model reads must be there and be a number of the right kind."""
    if not isinstance(blocks, dict):
        raise ModelError("block figures must be a mapping")
    missing = [key for key in BLOCK_KEYS if key not in blocks]
    if missing:
        raise ModelError("block figures lack " + ", ".join(missing))
    _number("vdd", blocks["vdd"])
    for name in ("long", "short"):
        part = blocks["channels"].get(name) if isinstance(blocks["channels"], dict) else None
        if not isinstance(part, dict):
            raise ModelError(f"block figures lack the {name} channel")
        if part.get("not_run") is True and name != "long":
            continue
        lacking = [key for key in CHANNEL_KEYS if key not in part]
        if lacking:
            raise ModelError(f"{name} channel lacks " + ", ".join(lacking))
        for key in ("rise", "fall", "aggressor_rise", "aggressor_fall", "to_clock_rise", "to_clock_fall"):
            _numbers(f"{name}.{key}", part[key], least=100)
        for key in ("grid_step", "lead", "clock_ratio", "holdoff_rise", "holdoff_fall",
                    "drive_rise", "drive_fall"):
            _number(f"{name}.{key}", part[key])
        if part["holdoff_rise"] <= 0 or part["holdoff_fall"] <= 0:
            raise ModelError(f"{name} hold-off must be positive")
    codes = _numbers("threshold.codes", blocks["threshold"].get("codes"), least=2)
    volts = _numbers("threshold.volts", blocks["threshold"].get("volts"), least=2)
    if codes.size != volts.size or np.any(np.diff(codes) <= 0) or np.any(volts <= 0):
        raise ModelError("threshold codes must rise, with one positive threshold each")
    over = _numbers("decision.overdrive", blocks["decision"].get("overdrive"), least=2)
    delay = _numbers("decision.delay", blocks["decision"].get("delay"), least=2)
    if over.size != delay.size or np.any(over <= 0) or np.any(delay <= 0):
        raise ModelError("decision delay needs positive overdrives and delays, one each")
    cal = blocks["cal"]
    if not isinstance(cal, list) or len(cal) != TRIM_CODES or any(bit not in (0, 1) for bit in cal):
        raise ModelError(f"cal must hold {TRIM_CODES} outputs of 0 or 1")
    for key in ("cold", "idle"):
        if _number(f"settle.{key}", blocks["settle"].get(key)) < 0:
            raise ModelError(f"settle.{key} must not be negative")
    for key in ("serialiser_rise", "serialiser_fall", "mux_rise", "mux_fall"):
        _number(f"launch.{key}", blocks["launch"].get(key))
    deskew_codes = _numbers("deskew.codes", blocks["deskew"].get("codes"), least=2)
    for key in ("rise", "fall"):
        if _numbers(f"deskew.{key}", blocks["deskew"].get(key), least=2).size != deskew_codes.size:
            raise ModelError(f"deskew.{key} needs one delay per code")
    for key in ("rise", "fall"):
        _number(f"split.{key}", blocks["split"].get(key))
    for key in ("setup", "hold"):
        _number(f"flop.{key}", blocks["flop"].get(key))
    for name in ("long", "short"):
        window = blocks["window"].get(name) if isinstance(blocks["window"], dict) else None
        if not isinstance(window, dict) or "low" not in window or "high" not in window:
            raise ModelError(f"window.{name} must give the lowest and highest working codes")
        low, high = window["low"], window["high"]
        if low is None and high is None:
            continue
        if any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES
               for code in (low, high)) or low > high:
            raise ModelError(f"window.{name} must hold two codes in 0..{CODES - 1}, lowest first, "
                             f"or none, got {low!r} and {high!r}")
    for name in ("long", "short"):
        clock = blocks["clock"].get(name) if isinstance(blocks["clock"], dict) else None
        if not isinstance(clock, dict) or "lost" not in clock or not isinstance(clock.get("tried", {}), dict):
            raise ModelError(f"clock.{name} must give the code from which clock edges are lost")
        lost = clock["lost"]
        if lost is not None and (isinstance(lost, bool) or not isinstance(lost, int) or not 0 < lost <= CODES):
            raise ModelError(f"clock.{name}.lost must be a code in 1..{CODES} or none, got {lost!r}")
        for code, found in clock.get("tried", {}).items():
            if (not str(code).isdigit() or not isinstance(found, (list, tuple)) or len(found) != 2
                    or any(isinstance(v, bool) or not isinstance(v, int) or v < 0 for v in found)):
                raise ModelError(f"clock.{name}.tried must map codes to added and lost counts")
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


# ------------------------------------------------------------------------------
# Edge responses and superposition
# ------------------------------------------------------------------------------

@dataclass
class Responses:
    """Isolated edge responses at the comparator input, sampled from LEAD before launch."""
    step:   float
    lead:   float
    shapes: dict

    def at(self, kind, offset):
        shape = self.shapes[kind]
        index = (np.asarray(offset, dtype=float) + self.lead) / self.step
        return np.interp(index, np.arange(shape.size), shape, left=0.0, right=0.0)


def responses(part):
    shapes = {key: np.asarray(part[key], dtype=float)
              for key in ("rise", "fall", "aggressor_rise", "aggressor_fall")}
    ratio = part["clock_ratio"]
    shapes["clock_rise"] = shapes["aggressor_rise"] * ratio
    shapes["clock_fall"] = shapes["aggressor_fall"] * ratio
    shapes["to_clock_rise"] = np.asarray(part["to_clock_rise"], dtype=float)
    shapes["to_clock_fall"] = np.asarray(part["to_clock_fall"], dtype=float)
    return Responses(part["grid_step"], part["lead"], shapes)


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


def tail_span_ui(response):
    """UIs after launch beyond which every response stays under TAIL_FLOOR."""
    offsets = np.arange(response.shapes["rise"].size) * response.step - response.lead
    loud = np.zeros_like(offsets, dtype=bool)
    for kind in ("rise", "fall"):
        loud |= np.abs(response.shapes[kind]) >= TAIL_FLOOR
    last = offsets[np.nonzero(loud)[0][-1]] if loud.any() else 0.0
    return int(min(MAX_SPAN_UI, max(1, math.ceil(last / UI))))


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
    smallest_lobe: float          # V, magnitude
    largest_tail:  float          # V, magnitude of the opposite sign after the hold-off
    lobe_range:    dict           # kind -> (smallest, largest) lobe magnitude
    span_ui:       int


def peak_distortion(response, holdoff, ui=UI, span=None):
    """Smallest lobe and largest late tail over every run-length history within the tail span.

    For an edge of each kind at t = 0, the earlier edges alternate in sign at
    -D1, -(D1 + D2), ... The lobe is the largest signed value in [0, ui]; the
    late tail is the largest opposite value from the hold-off end until the
    next edge's launch, r UI later, for every r up to the span.
    """
    span = span or tail_span_ui(response)
    grid = np.arange(0.0, (span + 1) * ui, response.step)
    smallest, largest_tail = np.inf, 0.0
    lobe_range = {}
    for kind, sign in (("rise", +1), ("fall", -1)):
        low, high = np.inf, 0.0
        for history in run_histories(span):
            signal = response.at(kind, grid)
            position, previous = 0.0, kind
            for run in history:
                position -= run * ui
                previous = _other(previous)
                signal = signal + response.at(previous, grid - position)
            lobe = float(np.max(sign * signal[grid <= ui]))
            low, high = min(low, lobe), max(high, lobe)
            for run in range(1, span + 1):
                window = (grid >= holdoff[kind]) & (grid < run * ui)
                if window.any():
                    largest_tail = max(largest_tail, float(np.max(-sign * signal[window])))
        lobe_range[kind] = (low, high)
        smallest = min(smallest, low)
    return Distortion(smallest, largest_tail, lobe_range, span)


def crosstalk_bound(response, kinds, ui=UI, span=None):
    """Largest magnitude one neighbour adds, summed over a history of edges a UI apart."""
    span = span or tail_span_ui(response)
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
    span = span or tail_span_ui(response)
    grid = np.arange(0.0, 2 * ui, response.step)
    total = np.zeros_like(grid)
    kind = "clock_rise"
    for back in range(span + 2):
        total += response.at(kind, grid + back * ui)
        kind = "clock_fall" if kind == "clock_rise" else "clock_rise"
    return float(np.max(np.abs(total)))


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def threshold_volts(blocks, code):
    """Static threshold at the input, linear between the measured codes and beyond them."""
    codes = np.asarray(blocks["threshold"]["codes"], dtype=float)
    volts = np.asarray(blocks["threshold"]["volts"], dtype=float)
    code = np.asarray(code, dtype=float)
    slope_low = (volts[1] - volts[0]) / (codes[1] - codes[0])
    slope_high = (volts[-1] - volts[-2]) / (codes[-1] - codes[-2])
    inside = np.interp(code, codes, volts)
    below = volts[0] + slope_low * (code - codes[0])
    above = volts[-1] + slope_high * (code - codes[-1])
    return np.where(code < codes[0], below, np.where(code > codes[-1], above, inside))


def judged_limits(blocks, name, distortion):
    """Smallest lobe and largest late tail (V) as the comparator judged them on its pattern run.

    The pattern run gives the lowest and highest codes with no added or lost
    edge. Below the lowest code the late tail, as the preamplifier passes it
    to the detectors, sets the latch, so it is taken as the threshold half a
    step below that code; the lobe likewise half a step above the highest.
    The peak distortion of the input stands where it is the worse, and at a
    window end that is the end of the code range. None when no code works.
    """
    window = blocks["window"][name]
    if window["low"] is None:
        return None
    lobe, tail = distortion.smallest_lobe, distortion.largest_tail
    if window["low"] > 0:
        tail = max(tail, float(threshold_volts(blocks, window["low"] - 0.5)))
    if window["high"] < CODES - 1:
        lobe = min(lobe, float(threshold_volts(blocks, window["high"] + 0.5)))
    return lobe, tail


def decision_fit(blocks):
    """Least-squares t_d = t_0 + k / V_od over the decisions of the threshold run."""
    over = np.asarray(blocks["decision"]["overdrive"], dtype=float)
    delay = np.asarray(blocks["decision"]["delay"], dtype=float)
    design = np.column_stack([np.ones_like(over), 1 / over])
    (base, slope), *_ = np.linalg.lstsq(design, delay, rcond=None)
    return float(base), float(slope)


def decision_delay(blocks, overdrive, kind="rise"):
    """Launch to comparator output at an overdrive in volts.

    The fit is the set detector's. A reset decision adds the difference
    between the falling and rising decisions of the isolated edges.
    """
    base, slope = decision_fit(blocks)
    overdrive = np.maximum(np.asarray(overdrive, dtype=float), 1e-4)
    return base + slope / overdrive + blocks["decision"].get(f"skew_{kind}", 0.0)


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


def ui_of(blocks):
    return blocks.get("ui", UI)


@dataclass
class ClockPath:
    lobe:  dict                   # kind -> smallest lobe magnitude of the clock lane, V
    tail:  float                  # largest late tail, V
    cross: float                  # crosstalk bound from the data lane, V


def clock_path(blocks, name):
    response = responses(blocks["channels"][name])
    ui = ui_of(blocks)
    span = tail_span_ui(response)
    grid = np.arange(0.0, 2 * ui, response.step)
    signal = np.zeros_like(grid)
    for index in range(-span - 1, 2):
        kind = "rise" if index % 2 == 0 else "fall"
        signal += response.at(kind, grid - index * ui)
    part = blocks["channels"][name]
    lobe = {"rise": float(np.max(signal[grid <= ui])),
            "fall": float(np.max(-signal[grid >= ui]))}
    # a hold-off longer than the UI leaves no tail to judge on that side
    after_rise = (grid >= part["holdoff_rise"]) & (grid <= ui)
    after_fall = grid >= ui + part["holdoff_fall"]
    sides = [-signal[after_rise], signal[after_fall]]
    tail = max([0.0] + [float(np.max(side)) for side in sides if side.size])
    cross = crosstalk_bound(response, ("to_clock_rise", "to_clock_fall"), ui, span)
    return ClockPath(lobe, tail, cross)


def clock_mode_table(blocks, name):
    """0 where clock edges are lost, 2 where a late tail crosses, else 1.

    Edges are lost from the code at which the comparator's steady toggles on
    the pattern run first lose one. A late tail crosses at and below the
    highest code under that one whose toggles added an edge there, and below
    that wherever the input's own late tail reaches the threshold. An edge
    added at or above the code that loses edges comes with lost ones and is
    not taken as a tail crossing, because a tail that crosses a threshold
    crosses every lower one too.
    """
    path = clock_path(blocks, name)
    codes = np.arange(CODES)
    threshold = threshold_volts(blocks, codes)
    strongest_tail = path.tail + path.cross
    clock = blocks["clock"][name]
    if clock["lost"] is None:
        return np.zeros(CODES, dtype=int)
    modes = np.where(threshold <= strongest_tail, 2, 1)
    added = [int(code) for code, (count, _) in clock.get("tried", {}).items()
             if count > 0 and int(code) < clock["lost"]]
    if added:
        modes[codes <= max(added)] = 2
    modes[codes >= clock["lost"]] = 0
    return modes.astype(int)


def trained_clock_code(modes):
    """The logic's rule: raise the code until edges are lost, then take half of it."""
    lost = np.nonzero(np.asarray(modes) == 0)[0]
    first = int(lost[0]) if lost.size else CODES - 1
    return first // 2


@dataclass
class Timing:
    setup_side:  float            # s, clock minus latest data minus setup, before random terms
    hold_side:   float            # s
    latest:      float            # s, latest data transition after its boundary
    earliest:    float            # s
    clock_early: float            # s, earliest sampling edge after the data boundary, wrapped
    clock_late:  float


def timing_window(blocks, name, th_data, th_clock, deskew, distortion, extra_volts, path=None):
    """Setup and hold sides of the sampling point, from the data and clock delay spreads.

    The data edge of each kind reaches the retime flop at launch + decision
    (at the lobe's overdrive) + replica; extra_volts (crosstalk and other
    voltage terms) widens the overdrive range of both lanes.
    """
    ui = ui_of(blocks)
    threshold = float(threshold_volts(blocks, th_data))
    latest, earliest = -np.inf, np.inf
    for kind in ("rise", "fall"):
        low, high = distortion.lobe_range[kind]
        base = data_launch(blocks, name, kind) + deskew_delay(blocks, 32, kind)
        late = base + decision_delay(blocks, max(low - threshold - extra_volts, 1e-4), kind)
        early = base + decision_delay(blocks, high - threshold + extra_volts, kind)
        latest, earliest = max(latest, float(late)), min(earliest, float(early))

    path = path or clock_path(blocks, name)
    clock_threshold = float(threshold_volts(blocks, th_clock))
    edges = []
    for kind in ("rise", "fall"):
        base = (clock_launch(blocks, name, kind) + deskew_delay(blocks, deskew, kind)
                + blocks["split"][kind])
        lobe = path.lobe[kind]
        edges.append(base + decision_delay(blocks, max(lobe - path.cross - clock_threshold, 1e-4), kind))
        edges.append(base + decision_delay(blocks, lobe + path.cross - clock_threshold, kind))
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
    lobe_mv:    float
    tail_mv:    float
    setup_ps:   float
    hold_ps:    float
    smallest_lobe_mv: float
    largest_tail_mv:  float
    threshold_mv:     float
    crosstalk_mv:     float
    judged_lobe_mv:   float
    judged_tail_mv:   float

    @property
    def mv(self):
        return min(self.lobe_mv, self.tail_mv)

    @property
    def ui(self):
        return min(self.setup_ps, self.hold_ps) * 1e-12 / UI


def margins(blocks, name, codes):
    """Voltage and timing margin per side at the trained codes, estimated at 1e-12."""
    part = blocks["channels"][name]
    response = responses(part)
    holdoff = {"rise": part["holdoff_rise"], "fall": part["holdoff_fall"]}
    distortion = peak_distortion(response, holdoff, ui_of(blocks))
    aggressor = crosstalk_bound(response, ("aggressor_rise", "aggressor_fall"), ui_of(blocks))
    clock = clock_crosstalk(response, ui_of(blocks))
    crosstalk = aggressor + clock
    threshold = float(threshold_volts(blocks, codes["th_data"]))
    noise = Q_1E12 * NOISE_RMS
    judged = judged_limits(blocks, name, distortion)
    if judged is None:
        raise ModelError(f"{name} channel: no threshold code works on the comparator's pattern run")
    lobe, tail = judged

    lobe_side = lobe * (1 - SUPPLY_RIPPLE) - threshold - crosstalk - OFFSET_RESIDUAL - noise
    tail_side = threshold - tail * (1 + SUPPLY_RIPPLE) - crosstalk - OFFSET_RESIDUAL - noise

    extra = crosstalk + SUPPLY_RIPPLE * distortion.smallest_lobe + OFFSET_RESIDUAL
    timing = timing_window(blocks, name, codes["th_data"], codes["th_clock"], codes["deskew"],
                           distortion, extra)
    random = Q_1E12 * JITTER_RMS + RIPPLE_JITTER / 2
    return Margins(lobe_mv=lobe_side * 1e3, tail_mv=tail_side * 1e3,
                   setup_ps=(timing.setup_side - random) * 1e12,
                   hold_ps=(timing.hold_side - random) * 1e12,
                   smallest_lobe_mv=distortion.smallest_lobe * 1e3,
                   largest_tail_mv=distortion.largest_tail * 1e3,
                   threshold_mv=threshold * 1e3, crosstalk_mv=crosstalk * 1e3,
                   judged_lobe_mv=lobe * 1e3, judged_tail_mv=tail * 1e3)


# ------------------------------------------------------------------------------
# Lane table
# ------------------------------------------------------------------------------

def data_ok_table(blocks, name):
    """1 where threshold code th and deskew code d give an open eye, without noise."""
    part = blocks["channels"][name]
    response = responses(part)
    holdoff = {"rise": part["holdoff_rise"], "fall": part["holdoff_fall"]}
    distortion = peak_distortion(response, holdoff, ui_of(blocks))
    crosstalk = (crosstalk_bound(response, ("aggressor_rise", "aggressor_fall"), ui_of(blocks))
                 + clock_crosstalk(response, ui_of(blocks)))
    modes = clock_mode_table(blocks, name)
    th_clock = trained_clock_code(modes)
    path = clock_path(blocks, name)
    table = np.zeros((CODES, CODES), dtype=int)
    judged = judged_limits(blocks, name, distortion)
    if judged is None:
        return table
    lobe, tail = judged
    for th in range(CODES):
        threshold = float(threshold_volts(blocks, th))
        if not (lobe - crosstalk > threshold > tail + crosstalk):
            continue
        for deskew in range(CODES):
            timing = timing_window(blocks, name, th, th_clock, deskew, distortion, crosstalk, path)
            table[th, deskew] = int(timing.setup_side > 0 and timing.hold_side > 0)
    return table


def settle_words(seconds):
    return max(1, math.ceil(seconds / WORD_CLOCK - 1e-6))


def lane_latency_ui(blocks, name, codes):
    """Bit boundary to the deserialiser outputs, in whole UI.

    The sampling edge is followed by the falling-edge re-time (one UI) and the
    divided clock, which takes both flops one UI later.
    """
    part = blocks["channels"][name]
    response = responses(part)
    holdoff = {"rise": part["holdoff_rise"], "fall": part["holdoff_fall"]}
    distortion = peak_distortion(response, holdoff, ui_of(blocks))
    timing = timing_window(blocks, name, codes["th_data"], codes["th_clock"], codes["deskew"],
                           distortion, 0.0)
    sample = (timing.clock_early + timing.clock_late) / 2
    return int(round(sample / ui_of(blocks) + 2))


def table_text(blocks, name, data_ok, modes, latency):
    cal = [int(bit) for bit in blocks["cal"]]
    judged = blocks["settle"].get("judged", 0.0)
    cold = settle_words(max(blocks["settle"]["cold"], judged))
    idle = settle_words(max(blocks["settle"]["idle"], judged))
    corner = blocks["corner"]
    lines = [f"// generated by kilt/model.py from the block runs at {corner}, {name} channel; do not edit",
             "@0000"]
    for th in range(CODES):
        lines.append(" ".join(f"{value:02x}" for value in data_ok[th]) + f"  // th {th}")
    lines.append("@1000")
    for start in range(0, CODES, 16):
        lines.append(" ".join(f"{value:02x}" for value in modes[start:start + 16]))
    lines.append("@1040")
    lines.append(" ".join(f"{value:02x}" for value in cal))
    lines.append("@1060")
    lines.append(" ".join(f"{value:02x}" for value in cal))
    lines.append("@1080")
    lines.append(" ".join(f"{value:02x}" for value in (cold, idle, latency, 0)))
    lines.append(f"// settling {blocks['settle']['cold'] * 1e9:.2f} ns cold, "
                 f"{blocks['settle']['idle'] * 1e9:.2f} ns from idle, comparator runs judged from "
                 f"{judged * 1e9:.2f} ns")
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

PREAMBLE_BITS = 16
PRBS_BITS     = 140
AGGRESSOR_SEED = 0x5A


def lane_bits():
    return [index % 2 for index in range(PREAMBLE_BITS)] + prbs.prbs7(PRBS_BITS)


def predicted_eye(blocks, name, codes):
    """Eye width (UI) and height (mV) of the lane bench's pattern, as the lane bench measures them."""
    part = blocks["channels"][name]
    response = responses(part)
    ui = ui_of(blocks)
    bits = lane_bits()
    aggressor = prbs.prbs7(len(bits), seed=AGGRESSOR_SEED)

    # launches at the coil drive, from bit boundary 0
    data = []
    for time, kind in nrz_edges(bits, 0.0, ui, ""):
        data.append((time + data_launch(blocks, name, kind), kind))
    edges = list(data)
    edges += [(time + data_launch(blocks, name, kind[-4:]), kind)
              for time, kind in nrz_edges(aggressor, 0.0, ui, "aggressor_")]
    kind = "clock_rise"
    for index in range(-2, len(bits) + 2):
        edges.append((index * ui + clock_launch(blocks, name, kind[-4:]), kind))
        kind = "clock_fall" if kind == "clock_rise" else "clock_rise"

    time = np.arange(-2 * ui, (len(bits) + 4) * ui, response.step)
    vdiff = superpose(response, edges, time)
    first, last = PREAMBLE_BITS * ui, (len(bits) - 2) * ui
    lobes = [(at, +1 if kind == "rise" else -1) for at, kind in data if first < at < last]
    ends = [at + part[f"holdoff_{'rise' if sign > 0 else 'fall'}"] for at, sign in lobes]
    height = measure.eye_height_mv(time, vdiff, lobes, ends)

    # decisions: each data edge at its own lobe's overdrive, each clock edge at its own
    threshold = float(threshold_volts(blocks, codes["th_data"]))
    clock_threshold = float(threshold_volts(blocks, codes["th_clock"]))
    data_edges = []
    for at, kind in data:
        sign = 1 if kind == "rise" else -1
        window = (time >= at) & (time <= at + ui)
        peak = float(np.max(sign * vdiff[window]))
        data_edges.append(at + decision_delay(blocks, peak - threshold, kind)
                          + deskew_delay(blocks, 32, kind))
    clock_vdiff = superpose(response, [(at, "to_clock_" + kind) for at, kind in data]
                            + [(at, kind[6:]) for at, kind in edges if kind.startswith("clock_")], time)
    rising, falling = [], []
    for at, kind in edges:
        if not kind.startswith("clock_"):
            continue
        kind = kind[6:]
        sign = 1 if kind == "rise" else -1
        window = (time >= at) & (time <= at + ui)
        if not window.any():
            continue
        peak = float(np.max(sign * clock_vdiff[window]))
        if peak <= clock_threshold:
            continue
        edge = (at + decision_delay(blocks, peak - clock_threshold, kind)
                + deskew_delay(blocks, codes["deskew"], kind) + blocks["split"][kind])
        (rising if kind == "rise" else falling).append(edge)
    data_edges = np.sort(np.array(data_edges, dtype=float))
    inside = lambda values: np.sort(np.array([v for v in values if first < v < last + ui]))
    pairs = [(inside(data_edges), inside(rising)), (inside(data_edges), inside(falling))]
    width = measure.eye_width_ui_pairs(pairs, blocks["flop"]["setup"], blocks["flop"]["hold"], ui)
    return width, height.height_mv


# ------------------------------------------------------------------------------
# Opposite corners
# ------------------------------------------------------------------------------

TRANSMIT_KEYS = ("rise", "fall", "aggressor_rise", "aggressor_fall", "to_clock_rise",
                 "to_clock_fall", "clock_ratio", "drive_rise", "drive_fall")


def pair_blocks(transmitter, receiver):
    """Block figures of a transmitting die from one run and a receiving die from another.

    The comparator's window and clock codes stay the receiver's, judged on its
    own corner's pulse, because no pattern run is made for the pair.
    """
    paired = json.loads(json.dumps(receiver))
    paired["corner"] = f"{transmitter['corner']} transmitter, {receiver['corner']} receiver"
    paired["launch"] = transmitter["launch"]
    for name in ("long", "short"):
        for key in TRANSMIT_KEYS:
            paired["channels"][name][key] = transmitter["channels"][name][key]
    return check_blocks(paired)


def opposite(first_path, second_path, stream=sys.stdout):
    first, second = load_blocks(first_path), load_blocks(second_path)
    results = []
    for transmitter, receiver in ((first, second), (second, first)):
        paired = pair_blocks(transmitter, receiver)
        codes = centre_codes(paired, "long")
        found = margins(paired, "long", codes)
        results.append((paired["corner"], codes, found))
        print(f"{paired['corner']}: th {codes['th_data']}, deskew {codes['deskew']}, "
              f"th_clock {codes['th_clock']} (centre of the open codes)", file=stream)
        print(f"  margin_long_mv = {found.mv:.4g}  (lobe side {found.lobe_mv:.4g}, tail side {found.tail_mv:.4g})",
              file=stream)
        print(f"  margin_long_ui = {found.ui:.4g}  (setup side {found.setup_ps:.4g} ps, "
              f"hold side {found.hold_ps:.4g} ps)", file=stream)
    print("estimates at a bit error ratio of 1e-12 with 2 mV rms noise and 8 ps rms jitter", file=stream)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.model",
                                     description="Peak-distortion model of the Kilt lane")
    commands = parser.add_subparsers(dest="command", required=True)
    pair = commands.add_parser("opposite", help="transmitter of one run against receiver of another")
    pair.add_argument("first", help="blocks.json of one model run")
    pair.add_argument("second", help="blocks.json of another")
    args = parser.parse_args(argv)
    try:
        opposite(args.first, args.second)
    except ModelError as error:
        print(f"kilt.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
