# ==============================================================================
# model_comparator.py     Comparator runs that feed the lane model
# ==============================================================================
import math

import numpy as np
from scipy import optimize

from kilt import model, waves
from kilt.model_spice import (EDGE, GRID_STEP, TIE_OHMS, BenchError, code_nodes, echoed, head,
                              operating_point, pwl, run_deck, supply, tail, wave_pwl)

FRONT_END = ("fep", "fen")

# ------------------------------------------------------------------------------
# Inputs through the coil bias
# ------------------------------------------------------------------------------
# Every comparator here sits on its own coil bias. The input is a differential
# wave riding on the bias's vmid, each half through a 3 ohm source, about the
# coil's own resistance, so the bias sets the common mode as in the lane.

SOURCE_HALF_OHMS = 3


def biased_input(k, expression, en="hi"):
    return [f"Xbias{k} {en} inp{k} inn{k} vmid{k} vdd 0 coil_bias",
            f"Bp{k} inp{k}_src vmid{k} v = 0.5*({expression})",
            f"Bn{k} inn{k}_src vmid{k} v = -0.5*({expression})",
            f"Rp{k} inp{k}_src inp{k} {SOURCE_HALF_OHMS}",
            f"Rn{k} inn{k}_src inn{k} {SOURCE_HALF_OHMS}"]


def comparator(k, cal, short, os_code, th_code, en="hi"):
    mode = "hi" if short else "lo"
    return [f"Xcmp{k} inp{k} inn{k} {en} {cal} {mode} {code_nodes(os_code, 5)} {code_nodes(th_code, 6)} "
            f"out{k} vdd 0 comparator",
            f"Xload{k} out{k} load{k} vdd 0 deskew_inverter wn=0.5u wp=1u",
            f"XCw{k} out{k} 0 cparasitic c=3f"]


def node(k, name):
    return f"v(xcmp{k}.{name})"


def front_end_difference(k):
    return f"({node(k, FRONT_END[0])} - {node(k, FRONT_END[1])})"


# ------------------------------------------------------------------------------
# Rest operating point and trim step
# ------------------------------------------------------------------------------
# The operating point of one comparator at rest (en and cal high, quiet
# input) seeds the front-end run as .nodeset, which cut that run from 4.2 to
# 1.2 s at tt. Transients are not started from it by .ic and uic, because the
# devices' internal nodes are not set that way and the detectors then did
# not fire at all. Decks of several comparators needed 12 s or more of gmin
# and source stepping for their operating point, so each transient run
# holds one comparator.
#
# A second operating point at trim TRIM_TEST gives the trim step as the
# shift of fep - fen, where the trim acts and the detectors judge, divided by
# the front end's gain.

TRIM_TEST = 0b11111           # +15 steps added to inp - inn


def rest_deck(conditions):
    vdd = conditions.vdd
    lines = head(conditions, f"model comparator rest point at {conditions.corner}")
    lines += [""] + supply(vdd) + biased_input(0, "0")
    trim = " ".join(f"trim{bit}" for bit in reversed(range(5)))
    lines += [f"Xcmp0 inp0 inn0 hi hi lo {trim} {code_nodes(0, 6)} out0 vdd 0 comparator",
              "Xload0 out0 load0 vdd 0 deskew_inverter wn=0.5u wp=1u",
              "XCw0 out0 0 cparasitic c=3f"]
    for bit in range(5):
        lines += [f"Vtrim{bit} trim{bit}_src 0 0", f"Rtrim{bit} trim{bit}_src trim{bit} {TIE_OHMS}"]
    front = f"{node(0, FRONT_END[0])} - {node(0, FRONT_END[1])}"
    lines += ["", ".control", "set num_threads=1", "op", "print all",
              f"let front_rest = {front}", "echo front_rest = $&front_rest"]
    lines += [f"alter vtrim{bit} dc = {vdd:.4g}" for bit in range(5) if TRIM_TEST >> bit & 1]
    lines += ["op", f"let front_trim = {front}", "echo front_trim = $&front_trim", ".endc", ".end", ""]
    return "\n".join(lines)


def rest_point(conditions):
    return operating_point(run_deck(conditions.folder / "rest", "rest", rest_deck(conditions)))


def trim_step(rest, gain):
    """Input-referred trim step from the rest point's fep - fen at trim 0 and at TRIM_TEST."""
    missing = [name for name in ("front_rest", "front_trim") if name not in rest]
    if missing:
        raise BenchError("rest point: no value printed for " + ", ".join(missing))
    values = (rest["front_rest"], rest["front_trim"], gain)
    if not all(math.isfinite(value) for value in values) or not gain > 0:
        raise BenchError(f"rest point: the trim reading {values} is not usable")
    step = (rest["front_trim"] - rest["front_rest"]) / gain / (TRIM_TEST & 0xF)
    if step <= 0:
        raise BenchError(f"rest point: the trim moves fep - fen by {step * 1e3:.3f} mV a step at the input, "
                         "against the sign that os4 should give it")
    return step


def cal_source(vdd, fall):
    """cal high through the operating point, so the latch starts at rest, and low from fall on."""
    return [f"Vcal cal_src 0 pwl(0 {vdd:.4g} {fall - EDGE / 2:.4e} {vdd:.4g} {fall + EDGE / 2:.4e} 0)",
            f"Rcal cal_src cal {TIE_OHMS}"]


# ------------------------------------------------------------------------------
# Front-end response
# ------------------------------------------------------------------------------
# An AC run from the comparator's input to its front-end outputs, fitted with
# a gain, a delay, two real poles and, where the response falls at low
# frequency, one high-pass corner. Where two poles leave more than
# FIT_LIMIT of the peak unexplained, one real zero is added: the wideband
# front end behind its coupling network rolls off more slowly than two poles
# above its corner.

AC_START  = 1e6
AC_STOP   = 1e11
AC_POINTS = 20                # a decade
FIT_TOP   = 40e9              # fitted up to here
FIT_LIMIT = 0.05              # of the peak, largest error taken without a zero
HIGHPASS_DROP = 0.9           # |H| at AC_START below this share of its peak means AC coupling
LOWEST    = 1e7               # Hz, bounds of the fitted poles and zero
HIGHEST   = 1e12


def frontend_deck(conditions, code, rest):
    lines = head(conditions, f"model comparator front end at {conditions.corner}")
    lines += [""] + supply(conditions.vdd) + [
        "Xbias hi coil_a coil_b vmid vdd 0 coil_bias",
        "Rcoil coil_a coil_b 6",
        "Iac coil_b coil_a dc 0 ac 1m",
        f"Xcmp coil_a coil_b hi lo lo {code_nodes(0, 5)} {code_nodes(code, 6)} out vdd 0 comparator",
        "Xload out load vdd 0 deskew_inverter wn=0.5u wp=1u",
        "XCw out 0 cparasitic c=3f",
        ""]
    lines += [f".nodeset v({name.replace('0.', '.', 1)})={value:.10g}" for name, value in rest.items()
              if name.startswith("xcmp0.")]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"ac dec {AC_POINTS} {AC_START:.3g} {AC_STOP:.3g}",
        f"let h = (v(xcmp.{FRONT_END[0]}) - v(xcmp.{FRONT_END[1]})) / (v(coil_a) - v(coil_b))",
        "let h_real = real(h)",
        "let h_imag = imag(h)",
        "wrdata frontend.txt h_real h_imag",
        ".endc",
        ".end", ""]
    return "\n".join(lines)


def _fit(frequency, response, peak, sign, highpass, zero, start):
    kept = frequency <= FIT_TOP

    def unpack(x):
        return {"gain": float(np.exp(x[0])), "delay": float(np.exp(x[1])),
                "poles": [float(np.exp(x[2])), float(np.exp(x[3]))],
                "zeros": [float(np.exp(x[5]))] if zero else [],
                "highpass": float(np.exp(x[4])) if highpass else 0.0}

    def residual(x):
        error = (sign * model.front_end_response(unpack(x), frequency[kept]) - response[kept]) / peak
        return np.concatenate([error.real, error.imag])

    low = [math.log(peak / 10), math.log(1e-15), math.log(LOWEST), math.log(LOWEST), math.log(1e-10)]
    high = [math.log(peak * 10), math.log(1e-9), math.log(HIGHEST), math.log(HIGHEST), math.log(1e-5)]
    if zero:
        low.append(math.log(LOWEST))
        high.append(math.log(HIGHEST))
    start = np.clip(start[:len(low)], np.array(low) + 1e-9, np.array(high) - 1e-9)
    best = optimize.least_squares(residual, start, bounds=(low, high), method="trf")
    found = unpack(best.x)
    found["fit_error"] = float(np.max(np.abs(residual(best.x))))
    return found


def fit_front_end(frequency, response):
    """Gain, delay, two poles, an optional zero and an optional high-pass corner fitted to a measured response."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    magnitude = np.abs(response)
    peak = float(np.max(magnitude))
    if not peak > 0:
        raise BenchError("front-end run: no response at the front-end outputs")
    above = np.nonzero(magnitude >= peak / math.sqrt(2))[0]
    top = float(frequency[above[-1]])
    highpass = magnitude[0] < HIGHPASS_DROP * peak
    low = float(frequency[above[0]]) if highpass else 0.0
    sign = 1.0 if response[int(np.argmax(magnitude))].real >= 0 else -1.0
    start = [math.log(peak), math.log(5e-12), math.log(top), math.log(3 * top),
             math.log(1 / (2 * math.pi * max(low, AC_START))), math.log(2 * top)]

    found = _fit(frequency, response, peak, sign, highpass, False, start)
    if found["fit_error"] > FIT_LIMIT:
        start = [math.log(found["gain"]), math.log(max(found["delay"], 1e-13)), math.log(0.7 * top),
                 math.log(6 * top), start[4], math.log(1.4 * top)]
        zeroed = _fit(frequency, response, peak, sign, highpass, True, start)
        if zeroed["fit_error"] < found["fit_error"]:
            found = zeroed
    found["poles"] = sorted(found["poles"])
    found["sign"] = sign
    found["bandwidth"] = top
    found["low_corner"] = low
    figures = [found["gain"], found["delay"], found["highpass"], *found["poles"], *found["zeros"]]
    if not all(math.isfinite(value) for value in figures):
        raise BenchError(f"front-end run: the fit did not converge ({found})")
    return found


def read_ac(path):
    """Frequency, real and imaginary part of the front end's gain, as wrdata writes them."""
    lines = path.read_text().splitlines() if path.is_file() else []
    if not lines or lines[0].split() != ["frequency", "h_real", "h_imag"]:
        raise BenchError(f"{path}: no front-end response, or not in the columns written by the AC run")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 20 or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: the front-end response is garbled")
    return rows


def frontend_run(conditions, code, rest):
    folder = conditions.folder / "frontend"
    run_deck(folder, "frontend", frontend_deck(conditions, code, rest))
    data = read_ac(folder / "frontend.txt")
    found = fit_front_end(data[:, 0], data[:, 1] + 1j * data[:, 2])
    if found["sign"] < 0:
        raise BenchError(f"front-end run: {FRONT_END[0]} - {FRONT_END[1]} falls as inp - inn rises")
    return found


# ------------------------------------------------------------------------------
# Test lobes
# ------------------------------------------------------------------------------

LEAD          = 100e-12       # of every response, ahead of its launch
LOBE_CUT      = 0.5e-9
LOBE_TAPER    = 0.15e-9
PWL_TOLERANCE = 1e-2          # of a unit lobe


def unit_lobe(shape, lead):
    """Lobe and early tail of an isolated response, peak scaled to +-1 V, times from LEAD before launch.

    The response is tapered to zero over LOBE_TAPER before LOBE_CUT after launch,
    so a test lobe has no late tail of its own.
    """
    shape = np.asarray(shape, dtype=float)
    offsets = np.arange(shape.size) * GRID_STEP
    after = offsets - lead
    keep = after <= LOBE_CUT
    taper = np.clip((LOBE_CUT - after[keep]) / LOBE_TAPER, 0.0, 1.0)
    lobe = shape[keep] * (0.5 - 0.5 * np.cos(np.pi * taper))
    return offsets[keep], lobe / np.max(np.abs(lobe))


def seen_peak(lobe, frontend, sign):
    """Peak of a unit lobe as the detectors see it, at unit gain."""
    offsets, values = lobe
    return float(np.max(sign * model.through_front_end(values, GRID_STEP, frontend)))


# ------------------------------------------------------------------------------
# Thresholds, decisions and trim
# ------------------------------------------------------------------------------
# Each comparator sees one test lobe, the long channel's own rising lobe for a
# set detector case and its falling lobe for a reset case, with its scale
# bisected on whether the latch state q changed. A reset case is first set by
# a rising lobe at twice its own set threshold, PRIME_GAP ahead. The time at
# which the detector node rose gives the detector's delay against overdrive,
# and the latch path after it comes from the hold-off run. The reset detector
# is read at one code and given the set detector's steps between codes,
# because both take their threshold from one DAC design. Codes 8 and 12 are
# read as well, because the threshold bends below code 16. cal holds the
# latch at rest through the operating point.
#
# A detector node can pass half the supply on a narrow lobe for too short a
# time to move the latch, so the latch state is judged instead. Judged on the
# node, code 16 read about 5 mV low at slow.

CAL_FALL    = 0.05e-9
TEST_AT     = 0.6e-9          # lobe start, the launch LEAD later; detectors held by cal free by 0.5 ns at slow
JUDGE_SPAN  = 0.8e-9
SCALE_TOP   = 0.4             # V, largest unit-lobe scale tried
BISECTIONS  = 7
STEP        = 50e-12
FIRST_STEP  = 5e-12
MIN_BREAK   = 10e-12          # lobe corners closer than this to the last breakpoint set none
THRESHOLD_CODES = (8, 12, 16, 48)
TRIM_CODE   = 16              # first case, and the reset detector's one code
PRIME_GAP   = 1.5e-9          # set lobe to reset test lobe, past the 0.6 ns hold-off at slow
PRIME_SHARE = 2.0             # set lobe against its own set threshold
LATCH       = "q"


def threshold_cases():
    """(detector, threshold code, os code) of each comparator."""
    others = [("set", th, 0) for th in THRESHOLD_CODES if th != TRIM_CODE]
    return [("set", TRIM_CODE, 0)] + others + [("reset", TRIM_CODE, 0)]


def threshold_deck(conditions, case, lobes, bracket=(0.0, None), bisections=None, prime=None):
    """Scale bisection of one test lobe, judged on the latch state; a reset case needs prime, the set scale."""
    detector, th, os_code = case
    bisections = bisections or BISECTIONS
    vdd = conditions.vdd
    primed = detector == "reset"
    if primed and not prime:
        raise BenchError(f"threshold run: the reset case at code {th} needs the set lobe's scale")
    start = TEST_AT + PRIME_GAP if primed else TEST_AT
    stop = start + JUDGE_SPAN
    wave = "fall" if primed else "rise"
    lines = head(conditions, f"model comparator threshold, {detector} detector at code {th}, trim {os_code:05b}, "
                             f"at {conditions.corner}")
    lines += [""] + supply(vdd) + cal_source(vdd, CAL_FALL) + [
        *wave_pwl("lobe", "lobe", start, *lobes[wave], stop, PWL_TOLERANCE)]
    if primed:
        lines += [*wave_pwl("prime", "prime", TEST_AT, *lobes["rise"], stop, PWL_TOLERANCE),
                  f"Vprime_scale prime_scale 0 {PRIME_SHARE * prime:.6g}"]
        expression = "v(scale)*v(lobe) + v(prime_scale)*v(prime)"
    else:
        expression = "v(scale)*v(lobe)"
    lines += [
        "Vscale scale 0 0.05",
        *biased_input(0, expression),
        *comparator(0, "cal", 0, os_code, th),
        "",
        f".options minbreak={MIN_BREAK:.3g}",
        ".control",
        "set num_threads=1",
        f"let low = {bracket[0]:.6g}",
        f"let high = {bracket[1] or SCALE_TOP:.6g}",
        "let iteration = 0",
        f"while iteration < {bisections}",
        "  let try = (low + high)/2",
        "  alter @vscale[dc] = $&try",
        f"  tran {FIRST_STEP:.3g} {stop:.4e} 0 {STEP:.3g}"]
    half = f"{vdd / 2:.4g}"
    launch = start + LEAD
    latch = node(0, LATCH)

    # latch moved, and where it started
    if primed:
        lines += [f"  meas tran bottom min {latch} from={launch:.4e} to={stop:.4e}",
                  f"  let fired = {vdd:.4g} - bottom",
                  f"  meas tran state find {latch} at={launch:.4e}",
                  f"  let quiet = {vdd:.4g} - state"]
    else:
        lines += [f"  meas tran fired max {latch} from={launch:.4e} to={stop:.4e}",
                  f"  meas tran quiet find {latch} at={launch:.4e}"]
    lines += [
        f"  meas tran armed find {node(0, detector)} at={launch:.4e}",
        f"  let front = {front_end_difference(0)}",
        f"  meas tran front {'max' if detector == 'set' else 'min'} front from={start:.4e} to={stop:.4e}",
        "  echo try = $&try",
        "  echo front = $&front",
        "  echo quiet = $&quiet",
        "  echo armed = $&armed",
        "  let edge = -1",
        f"  if fired > {half}",
        f"    if armed < {half}",
        f"      meas tran node when {node(0, detector)}={half} rise=1 from={launch:.4e} to={stop:.4e}",
        "      let edge = node",
        "    end",
        "    let high = try",
        "  else",
        "    let low = try",
        "  end"]
    lines += ["  echo edge = $&edge",
              "  let iteration = iteration + 1", "end",
              "echo low = $&low", "echo high = $&high", ".endc", ".end", ""]
    return "\n".join(lines)


TRIM_REACH = 60e-3            # V, largest shift of 15 trim steps that the trim bracket allows


def threshold_bracket(case, scales, peaks):
    """Starting scale bracket and bisection count of a case, narrowed by the cases already run.

    The first case, the set detector at TRIM_CODE, spans 0 to SCALE_TOP. A
    lower code starts between 0 and that scale, a higher one between it and
    four times it, the reset detector within a factor of two of the set one
    at the same code, and the trimmed case within TRIM_REACH of its untrimmed
    self; each then needs fewer halvings for the same step.
    """
    detector, th, os_code = case
    first = scales.get(("set", TRIM_CODE, 0))
    if first is None:
        return (0.0, SCALE_TOP), BISECTIONS
    if detector == "set":
        if th < TRIM_CODE:
            return (0.0, first), BISECTIONS - 1
        return (first, min(SCALE_TOP, 4 * first)), BISECTIONS - 1
    if os_code == 0:
        return (first / 2, min(SCALE_TOP, 2 * first)), BISECTIONS - 2
    base = scales[("reset", th, 0)]
    return (base, base + TRIM_REACH / peaks["fall"]), BISECTIONS - 2


def threshold_run(conditions, part, frontend, step):
    """Thresholds of both detectors against code, detector delays against overdrive, and the trim.

    part is the long channel's pulse figures, whose isolated lobes are the
    test lobes, and step the trim step from the rest point. A threshold is
    the peak of the test lobe at the bisected scale, as the detectors see it,
    at unit gain. Returns the thresholds, (overdrive, delay to the detector
    node) of each kind, the trim and the front end's largest departure from
    the fit.
    """
    lead = part["lead"]
    lobes = {"rise": unit_lobe(part["rise"], lead), "fall": unit_lobe(part["fall"], lead)}
    peaks = {"rise": seen_peak(lobes["rise"], frontend, +1), "fall": seen_peak(lobes["fall"], frontend, -1)}
    folder = conditions.folder / "threshold"

    volts, points, linearity = {}, {"rise": [], "fall": []}, []
    scales = {}
    for case in threshold_cases():
        detector, th, os_code = case
        kind = "rise" if detector == "set" else "fall"
        start = TEST_AT if kind == "rise" else TEST_AT + PRIME_GAP
        name = f"threshold_{detector}_{th:02d}_{os_code:02d}"
        bracket, bisections = threshold_bracket(case, scales, peaks)
        prime = scales.get(("set", th, 0)) if detector == "reset" else None
        deck = threshold_deck(conditions, case, lobes, bracket, bisections, prime)
        found = echoed(run_deck(folder, name, deck), ["low", "high", "try", "edge", "front", "quiet", "armed"], name)
        low, high = found["low"][-1], found["high"][-1]
        if max(found["quiet"]) > conditions.vdd / 2:
            raise BenchError(f"threshold run: the latch was not at its starting level when the test lobe came in "
                             f"{name}")
        if max(found["armed"]) > conditions.vdd / 2:
            raise BenchError(f"threshold run: the {detector} node was still high when the test lobe came in {name}")
        if high >= bracket[1]:
            raise BenchError(f"threshold run: the {detector} detector at code {th} (trim {os_code:05b}) did not "
                             f"fire on a unit lobe scaled up to {bracket[1] * 1e3:.0f} mV")
        if low <= bracket[0]:
            raise BenchError(f"threshold run: the {detector} detector at code {th} (trim {os_code:05b}) fired on "
                             f"every lobe down to {high * 1e3:.1f} mV, the bottom of its bracket")
        scales[case] = (low + high) / 2
        volts[case] = (low + high) / 2 * peaks[kind]
        tries, edges, fronts = (found[what] for what in ("try", "edge", "front"))
        if not len(tries) == len(edges) == len(fronts) == bisections:
            raise BenchError(f"threshold run: {len(tries)} tries in {name}, expected {bisections}")
        sign = 1 if kind == "rise" else -1
        for tried, edge, front in zip(tries, edges, fronts):
            linearity.append((tried * peaks[kind], sign * front / frontend["gain"]))
            if edge > 0 and os_code == 0:
                points[kind].append((th, tried * peaks[kind], edge - start - lead))

    apart = volts[("reset", TRIM_CODE, 0)] - volts[("set", TRIM_CODE, 0)]
    threshold = {"codes": list(THRESHOLD_CODES),
                 "set": [volts[("set", th, 0)] for th in THRESHOLD_CODES],
                 "reset": [volts[("set", th, 0)] + apart for th in THRESHOLD_CODES]}
    detector_points = {}
    for kind in model.KINDS:
        level = dict(zip(THRESHOLD_CODES, threshold[model.DETECTORS[kind]]))
        detector_points[kind] = [(peak - level[th], delay) for th, peak, delay in points[kind]
                                 if th in level and peak > level[th]]
        if len(detector_points[kind]) < 2:
            raise BenchError(f"threshold run: {len(detector_points[kind])} {kind} decisions to fit the delay")
    trim = {"step": step, "centre": (volts[("set", TRIM_CODE, 0)] - volts[("reset", TRIM_CODE, 0)]) / 2}
    measured = np.array(linearity)
    kept = measured[:, 0] > 0
    front_error = float(np.max(np.abs(measured[kept, 1] - measured[kept, 0]) / measured[kept, 0]))
    return threshold, detector_points, trim, front_error


# ------------------------------------------------------------------------------
# Rebound after a large lobe
# ------------------------------------------------------------------------------
# The undershoot that follows a rising lobe is about 40 % of its peak and some
# 300 ps wide. The reset detector integrates it during the hold-off and is
# still firing when the blanking ends, so at low codes the latch falls back
# about a hold-off after it was set. The rising lobe's scale is bisected on
# that fall, at each of REBOUND_CODES, with the latch free. The latch is read
# one STEP before the end of the run, because rounding can leave the last
# point out of it.

REBOUND_CODES = (8, 12, 16)
REBOUND_SPAN  = 2.2e-9        # past the 0.75 ns hold-off and the latch path at slow
REBOUND_TOP   = 0.6           # V, largest unit-lobe scale tried


def rebound_deck(conditions, code, lobes, bracket, bisections=BISECTIONS):
    vdd = conditions.vdd
    stop = TEST_AT + REBOUND_SPAN
    launch = TEST_AT + LEAD
    half = f"{vdd / 2:.4g}"
    latch = node(0, LATCH)
    lines = head(conditions, f"model comparator rebound at code {code}, at {conditions.corner}")
    lines += [""] + supply(vdd) + cal_source(vdd, CAL_FALL) + [
        *wave_pwl("lobe", "lobe", TEST_AT, *lobes["rise"], stop, PWL_TOLERANCE),
        "Vscale scale 0 0.05",
        *biased_input(0, "v(scale)*v(lobe)"),
        *comparator(0, "cal", 0, 0, code),
        "",
        f".options minbreak={MIN_BREAK:.3g}",
        ".control",
        "set num_threads=1",
        f"let low = {bracket[0]:.6g}",
        f"let high = {bracket[1]:.6g}",
        "let iteration = 0",
        f"while iteration < {bisections}",
        "  let try = (low + high)/2",
        "  alter @vscale[dc] = $&try",
        f"  tran {FIRST_STEP:.3g} {stop:.4e} 0 {STEP:.3g}",
        f"  meas tran top max {latch} from={launch:.4e} to={stop:.4e}",
        f"  meas tran last find {latch} at={stop - STEP:.4e}",
        "  echo try = $&try",
        "  echo top = $&top",
        "  echo last = $&last",
        f"  if top > {half}",
        f"    if last < {half}",
        "      let high = try",
        "    else",
        "      let low = try",
        "    end",
        "  else",
        "    let low = try",
        "  end",
        "  let iteration = iteration + 1", "end",
        "echo low = $&low", "echo high = $&high", ".endc", ".end", ""]
    return "\n".join(lines)


def rebound_run(conditions, part, frontend, threshold):
    """Seen peak of the rising test lobe above which the latch falls back, at each of REBOUND_CODES.

    A code that does not fall back up to REBOUND_TOP is given that scale's
    peak, which no lobe of the lane reaches.
    """
    lead = part["lead"]
    lobes = {"rise": unit_lobe(part["rise"], lead)}
    peak = seen_peak(lobes["rise"], frontend, +1)
    folder = conditions.folder / "rebound"
    levels = []
    for code in REBOUND_CODES:
        start = float(model.threshold_volts({"threshold": threshold}, code, "set")) / peak
        name = f"rebound_{code:02d}"
        found = echoed(run_deck(folder, name, rebound_deck(conditions, code, lobes, (start, REBOUND_TOP))),
                       ["low", "high", "try", "top", "last"], name)
        if max(found["top"]) < conditions.vdd / 2:
            raise BenchError(f"rebound run: the latch never set at code {code} in {name}")
        levels.append((found["low"][-1] + found["high"][-1]) / 2 * peak)
    slope = (levels[-1] - levels[-2]) / (REBOUND_CODES[-1] - REBOUND_CODES[-2])
    return [float(np.interp(code, REBOUND_CODES, levels)) if code <= REBOUND_CODES[-1]
            else levels[-1] + slope * (code - REBOUND_CODES[-1]) for code in threshold["codes"]]


def decision_figures(detector_points, latch):
    """Launch to out against overdrive: the detector's delay plus its latch path's."""
    return {kind: {"overdrive": [v for v, _ in detector_points[kind]],
                   "delay": [d + latch[kind] for _, d in detector_points[kind]]} for kind in model.KINDS}


# ------------------------------------------------------------------------------
# Hold-off of both modes
# ------------------------------------------------------------------------------
# Two runs in each mode. In the first the comparator sees the long channel's
# rising lobe, at its own size or at twice its threshold where that is more,
# and 200 ps after launch a falling step that keeps the reset detector
# firing, so the latch resets once the blanking ends. In the second it is
# set by a rising lobe first and then sees the falling lobe and a rising
# step. The hold-off is the length of the blanking on the other detector's
# release node (go_reset after a rising lobe, go_set after a falling one),
# laid from launch as the lane bench lays it. The latch's turn on the step
# is not used for it, because at slow the step's own decision, 500 ps after
# it crosses the threshold, ends long after the blanking. The long-mode pair
# also gives the latch path's delay from each detector node to out.

PRIME_AT     = 0.6e-9
HOLD_TEST_AT = {"rise": 0.6e-9, "fall": 2.4e-9}
STEP_AFTER   = 200e-12
STEP_RAMP    = 500e-12        # a 50 ps step cut the rising lobe before the set detector fired at slow
STEP_SHARE   = 0.8            # of the test lobe's peak
HOLDOFF_OVERDRIVE = 2.0       # test lobe at least this many times its threshold
HOLDOFF_SPAN = 2.2e-9
RELEASES     = {"rise": "go_reset", "fall": "go_set"}   # blanked by each kind of lobe


def blanking_window(time, release, half, after):
    """Length of the first blanking after time after: the release node's fall to its next rise."""
    falls = waves.crossings(time, release, half, -1)
    falls = falls[falls > after]
    if falls.size == 0:
        raise BenchError(f"no blanking after {after * 1e9:.3f} ns")
    rises = waves.crossings(time, release, half, +1)
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise BenchError(f"the blanking from {falls[0] * 1e9:.3f} ns never ends")
    return float(rises[0] - falls[0])


def holdoff_deck(conditions, part, code, short, kind, sizes):
    vdd = conditions.vdd
    lead = part["lead"]
    rise = unit_lobe(part["rise"], lead)
    fall = unit_lobe(part["fall"], lead)
    test_at = HOLD_TEST_AT[kind]
    stop = test_at + HOLDOFF_SPAN
    step_at = test_at + lead + STEP_AFTER
    lines = head(conditions, f"model comparator hold-off after a {kind} lobe, short {short}, at {conditions.corner}")
    lines += [""] + supply(vdd) + cal_source(vdd, CAL_FALL) + [
        f"Vstep step 0 pwl(0 0 {step_at:.4e} 0 {step_at + STEP_RAMP:.4e} 1)",
        "Rstep step 0 1k"]
    if kind == "rise":
        lines += wave_pwl("rise", "rise", test_at, *rise, stop, PWL_TOLERANCE)
        lines += biased_input(0, f"{sizes['rise']:.5g}*v(rise) - {STEP_SHARE * sizes['rise']:.5g}*v(step)")
    else:
        lines += wave_pwl("prime", "prime", PRIME_AT, *rise, stop, PWL_TOLERANCE)
        lines += wave_pwl("fall", "fall", test_at, *fall, stop, PWL_TOLERANCE)
        lines += biased_input(0, f"{sizes['rise']:.5g}*v(prime) + {sizes['fall']:.5g}*v(fall) + "
                                 f"{STEP_SHARE * sizes['fall']:.5g}*v(step)")
    lines += comparator(0, "cal", short, 0, code) + ["", f".options minbreak={MIN_BREAK:.3g}", ""]
    vectors = ["v(out0)", node(0, model.DETECTORS[kind]), node(0, RELEASES[kind])]
    lines += tail(stop, STEP, vectors, f"holdoff_{short}_{kind}.txt", FIRST_STEP)
    return "\n".join(lines), vectors


def holdoff_run(conditions, part, frontend, code, levels, names=("long", "short")):
    """Hold-off after a rising and a falling lobe in the mode of each channel in names, from launch,
    and the latch path's delay of each kind; levels are the thresholds of code that each kind of lobe
    must pass. The long channel's mode is always run, for the latch path."""
    folder = conditions.folder / "holdoff"
    half = conditions.vdd / 2
    lead = part["lead"]
    holdoff, latch = {}, {}

    # each lobe at its own size, or at twice its threshold where that is more
    sizes = {}
    for kind, sign in (("rise", +1), ("fall", -1)):
        own = abs(float(np.max(part[kind]) if kind == "rise" else np.min(part[kind])))
        peak = seen_peak(unit_lobe(part[kind], lead), frontend, sign)
        sizes[kind] = max(own, HOLDOFF_OVERDRIVE * levels[kind] / peak)
    for short, name in ((0, "long"), (1, "short")):
        if name not in names and name != "long":
            continue
        holdoff[name] = {}
        for kind, first, second in (("rise", +1, -1), ("fall", -1, +1)):
            text, vectors = holdoff_deck(conditions, part, code, short, kind, sizes)
            run_deck(folder, f"holdoff_{short}_{kind}", text)
            data = waves.read_wrdata(folder / f"holdoff_{short}_{kind}.txt", vectors)
            time, out = data["time"], data["v(out0)"]
            decided = waves.crossings(time, out, half, first)
            decided = decided[decided > HOLD_TEST_AT[kind]]
            released = waves.crossings(time, out, half, second)
            if decided.size == 0:
                raise BenchError(f"hold-off run: no decision on the {kind} test lobe (short {short})")
            if not np.any(released > decided[0]):
                raise BenchError(f"hold-off run: the step after the {kind} lobe never turned the latch "
                                 f"(short {short}), so the hold-off does not end")
            found = blanking_window(time, data[vectors[2]], half, HOLD_TEST_AT[kind])
            holdoff[name][kind] = found
            if short == 0:
                fired = waves.crossings(time, data[vectors[1]], half, +1)
                fired = fired[(fired > HOLD_TEST_AT[kind]) & (fired < decided[0])]
                if fired.size == 0:
                    raise BenchError(f"hold-off run: the {model.DETECTORS[kind]} node did not rise before out "
                                     f"on the {kind} lobe")
                latch[kind] = float(decided[0] - fired[-1])
    return holdoff, latch


# ------------------------------------------------------------------------------
# Cal mode
# ------------------------------------------------------------------------------
# One comparator on a quiet coil bias in cal mode at threshold code 0, with
# short low (the set detector drives out) or high (the reset detector). The
# trim code steps through TRIM_ORDER, which moves the input monotonically from
# -15 steps (os4 low) through the two zero codes to +15, one code every
# CAL_SLOT, as the logic's search changes it, and out is read at the end of
# each slot. Operating points read one code at a time cost 1.3 to 3.7 s each
# in gmin and source stepping.

TRIM_ORDER = tuple(range(15, 0, -1)) + (0, 16) + tuple(range(17, 32))

# A level within UNDECIDED of the middle fails the run. The band is narrow
# because the code that lies at a detector's trip reads between the rails
# (0.45 V at tt) and the logic's CMOS inputs still read it as one bit.
UNDECIDED  = 0.1              # of vdd about the middle
CAL_SLOT   = 1.5e-9
CAL_START  = 1.0e-9


def cal_deck(conditions, short):
    vdd = conditions.vdd
    stop = CAL_START + len(TRIM_ORDER) * CAL_SLOT
    lines = head(conditions, f"model cal mode, short {short}, at {conditions.corner}")
    lines += [""] + supply(vdd) + biased_input(0, "0")
    mode = "hi" if short else "lo"
    lines += [f"Xcmp0 inp0 inn0 hi hi {mode} os4 os3 os2 os1 os0 {code_nodes(0, 6)} out0 vdd 0 comparator",
              "Xload0 out0 load0 vdd 0 deskew_inverter wn=0.5u wp=1u",
              "XCw0 out0 0 cparasitic c=3f"]
    times = [0.0] + [CAL_START + index * CAL_SLOT for index in range(1, len(TRIM_ORDER))]
    for bit in range(5):
        levels = [code >> bit & 1 for code in TRIM_ORDER]
        lines += pwl(f"os{bit}", f"os{bit}", levels, times, vdd, TIE_OHMS)
    lines += ["", ".control", "set num_threads=1", f"tran 20p {stop:.4e} 0 100p"]
    for index in range(len(TRIM_ORDER)):
        at = CAL_START + (index + 1) * CAL_SLOT - 0.1e-9
        lines += [f"meas tran level_{index} find v(out0) at={at:.4e}", f"echo level = $&level_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cal_table(levels, vdd):
    """Output of each trim code from the levels read in TRIM_ORDER, and what is wrong with them."""
    half = vdd / 2
    if len(levels) != len(TRIM_ORDER):
        raise BenchError(f"cal run: {len(levels)} levels read, expected {len(TRIM_ORDER)}")
    for code, level in zip(TRIM_ORDER, levels):
        if abs(level - half) < UNDECIDED * vdd:
            raise BenchError(f"cal run: trim code {code:05b} leaves out undecided at {level:.3f} V")
    bits = [int(level > half) for level in levels]
    turns = sum(1 for a, b in zip(bits, bits[1:]) if a != b)
    if turns > 1:
        raise BenchError(f"cal run: out turns {turns} times over the trim order, not once")
    note = ""
    if turns == 0:
        note = f"every trim code reads {bits[0]}, so the trip lies outside the trim range"
    elif bits[0] == 1:
        note = "the trim steers the cal output against the sign that os4 should give it"
    return [bits[TRIM_ORDER.index(code)] for code in range(32)], note


def cal_run(conditions):
    """Cal-mode output of every trim code for the set and the reset detector."""
    folder = conditions.folder / "cal"
    tables, notes = {}, []
    for short, detector in enumerate(("set", "reset")):
        log = run_deck(folder, f"cal_{detector}", cal_deck(conditions, short))
        levels = echoed(log, ["level"], f"cal run of the {detector} detector")["level"]
        tables[detector], note = cal_table(levels, conditions.vdd)
        if note:
            notes.append(f"{detector} detector: {note}")
    return tables, notes


# ------------------------------------------------------------------------------
# Settling after en rises
# ------------------------------------------------------------------------------
# Cold, the coil bias and the comparator start together; from idle the bias
# is already up. Both stay in cal mode, as the logic holds them through its
# settle count. Settled means vmid within SETTLE_VOLTS of its end value and
# the front end's output within SETTLE_VOLTS times its gain.

EN_RISE      = 0.5e-9
SETTLE_STOP  = 60e-9
SETTLE_VOLTS = 1e-3


def settle_deck(conditions):
    vdd = conditions.vdd
    lines = head(conditions, f"model settling after en at {conditions.corner}")
    lines += [""] + supply(vdd) + [
        f"Ven en_src 0 pwl(0 0 {EN_RISE - EDGE / 2:.4e} 0 {EN_RISE + EDGE / 2:.4e} {vdd:.4g})",
        f"Ren en_src en {TIE_OHMS}"]
    for k, bias_en in enumerate(("en", "hi")):
        lines += [f"Xbias{k} {bias_en} inp{k} inn{k} vmid{k} vdd 0 coil_bias",
                  f"Rcoil{k} inp{k} inn{k} 6"]
        lines += comparator(k, "hi", 0, 0, 0, en="en")
    vectors = ["v(vmid0)", "v(vmid1)"] + [f"v(xcmp{k}.{n})" for k in (0, 1) for n in FRONT_END]
    lines += [""] + tail(SETTLE_STOP, 2e-9, vectors, "settle.txt", 20e-12)
    return "\n".join(lines), vectors


def settled_after(time, value, band):
    away = np.nonzero(np.abs(value - value[-1]) > band)[0]
    return float(time[away[-1] + 1]) if away.size else float(time[0])


def settle_run(conditions, frontend):
    folder = conditions.folder / "settle"
    text, vectors = settle_deck(conditions)
    run_deck(folder, "settle", text)
    data = waves.read_wrdata(folder / "settle.txt", vectors)
    time = data["time"]
    found = {}
    for k, name in ((0, "cold"), (1, "idle")):
        front = data[f"v(xcmp{k}.{FRONT_END[0]})"] - data[f"v(xcmp{k}.{FRONT_END[1]})"]
        ends = [settled_after(time, front, SETTLE_VOLTS * frontend["gain"])]
        if name == "cold":
            ends.append(settled_after(time, data["v(vmid0)"], SETTLE_VOLTS))
        found[name] = max(0.0, max(ends) - EN_RISE)
    if max(found.values()) > SETTLE_STOP - 10e-9:
        raise BenchError(f"settle run: still settling {SETTLE_STOP * 1e9:.0f} ns after en rose")
    return found
