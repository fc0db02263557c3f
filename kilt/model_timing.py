# ==============================================================================
# model_timing.py         Launch, deskew and flop runs of the model
# ==============================================================================
import math

import numpy as np

from kilt import waves
from kilt.model_spice import UI, BenchError, clock, head, pwl, run_deck, supply, tail

DESKEW_CODES = (0, 32, 63)
DESKEW_SLOT  = 4.0e-9

# Each code is set CODE_LEAD ahead of its slot, after the last slot's edges
# have left the line. Set 0.1 ns ahead, the c5 units were not yet switched in
# at slow, and the rising edge at code 32 came out 100 ps early.
CODE_LEAD    = 0.8e-9

# ------------------------------------------------------------------------------
# Launch stages, deskew line and clock split
# ------------------------------------------------------------------------------
# The serialiser sends 0101 words so its output toggles every UI, the launch
# stage takes a 600 MHz clock, and each drives a copy of the predriver's input
# inverter. The deskew line steps through its codes, one per slot, with the
# clock split and the retime flops' clock pins behind it.
#
# The launch stages and the deskew line share only the supply, so they run as
# two decks. The launch stages are read on their first edges after
# LAUNCH_SETTLE and stop at LAUNCH_STOP. Kept running through the three deskew
# slots, they took half of the timing run's CPU time.

TIMING_START  = 0.3e-9
LAUNCH_SETTLE = 4 * UI
LAUNCH_STOP   = 8 * UI


def launch_deck(conditions):
    vdd = conditions.vdd
    stop = TIMING_START + LAUNCH_STOP
    lines = head(conditions, f"model launch timing at {conditions.corner}")
    lines += [""] + supply(vdd) + [
        "Xser lo hi lo hi ph0 ph90 ph180 ph270 serial vdd 0 serialiser",
        "Xser_load serial serial_load vdd 0 deskew_inverter wn=1u wp=2u",
        "XCw_serial serial 0 cparasitic c=4f",
        "Xmux clk600 hi launch vdd 0 mux_match",
        "Xmux_load launch launch_load vdd 0 deskew_inverter wn=1u wp=2u",
        "XCw_launch launch 0 cparasitic c=4f",
        ""]
    for slot, phase in enumerate(("ph0", "ph90", "ph180", "ph270")):
        lines += clock(phase, phase, vdd, TIMING_START + slot * UI, 4 * UI)
    lines += clock("clk600", "clk600", vdd, TIMING_START, 2 * UI)
    vectors = ["v(ph0)", "v(ph90)", "v(serial)", "v(clk600)", "v(launch)"]
    lines += [""] + tail(stop, 20e-12, vectors, "launch.txt")
    return "\n".join(lines), vectors


def deskew_deck(conditions):
    vdd = conditions.vdd
    stop = TIMING_START + len(DESKEW_CODES) * DESKEW_SLOT
    lines = head(conditions, f"model deskew timing at {conditions.corner}")
    lines += [""] + supply(vdd)

    # deskew codes, one slot each, changed while the line is quiet
    for bit in range(6):
        levels = [code >> bit & 1 for code in DESKEW_CODES]
        times = [0.0] + [TIMING_START + index * DESKEW_SLOT - CODE_LEAD for index in range(1, len(levels))]
        lines += pwl(f"c{bit}", f"c{bit}", levels, times, vdd)
    pulses = []
    for index in range(len(DESKEW_CODES)):
        start = TIMING_START + index * DESKEW_SLOT
        pulses += [(start + 0.2e-9, 1), (start + 0.2e-9 + UI, 0)]
    levels = [0] + [level for _, level in pulses]
    times = [0.0] + [at for at, _ in pulses]
    lines += pwl("edge", "edge", levels, times, vdd)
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
    vectors = ["v(edge)", "v(skewed)", "v(clk)", "v(clkb)"]
    lines += tail(stop, 20e-12, vectors, "deskew.txt")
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
    text, vectors = launch_deck(conditions)
    run_deck(folder, "launch", text)
    data = waves.read_wrdata(folder / "launch.txt", vectors)
    time, vdd = data["time"], conditions.vdd
    settled = TIMING_START + LAUNCH_SETTLE

    # ph90 opens the window of d1, which is high, and ph0 that of d0, which is low
    launch = {}
    launch["serialiser_rise"], _ = _delay(time, data["v(ph90)"], data["v(serial)"], vdd, settled, +1, +1)
    launch["serialiser_fall"], _ = _delay(time, data["v(ph0)"], data["v(serial)"], vdd, settled, +1, -1)
    launch["mux_rise"], _ = _delay(time, data["v(clk600)"], data["v(launch)"], vdd, settled, +1, +1)
    launch["mux_fall"], _ = _delay(time, data["v(clk600)"], data["v(launch)"], vdd, settled, -1, -1)

    text, vectors = deskew_deck(conditions)
    run_deck(folder, "deskew", text)
    data = waves.read_wrdata(folder / "deskew.txt", vectors)
    time = data["time"]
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
# kilt.flop, the lane bench's bisection of one flop, cost 110 CPU s at tt
# against one run of all the flops here.
# Flops side by side on one clock, each with its own data edge. A setup flop
# sees its data change the given time before the test clock edge, a hold flop
# sees it change back the given time after. A flop passes when q holds the new
# value with a clock-to-q within 10 % of the flop whose data came 400 ps early.

FLOP_CLOCKS   = (0.4e-9, 1.6e-9)
FLOP_STOP     = 2.4e-9
SETUP_OFFSETS = tuple(x * 1e-12 for x in range(0, 120, 10))
HOLD_OFFSETS  = tuple(x * 1e-12 for x in range(-30, 40, 10))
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
    # the flops' operating point converges directly, so it is not stepped
    lines = head(conditions, f"model retime flop window at {conditions.corner}", stepped=False)
    lines += [""] + supply(vdd) + [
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
        lines += pwl(f"d{index}", f"d{index}", levels, times, vdd)
        lines += [f"Xflop{index} d{index} clk q{index} vdd 0 retime_flop",
                  f"XCw{index} q{index} 0 cparasitic c=3f"]
    vectors = ["v(clk)"] + [f"v(q{index})" for index in range(len(flop_cases()))]
    lines += [""] + tail(FLOP_STOP, 10e-12, vectors, "flop.txt")
    return "\n".join(lines), vectors


def flop_window(conditions):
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
