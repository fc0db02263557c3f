# ==============================================================================
# model_bench.py          Block runs, lane model, tables and wakes
# ==============================================================================
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np

from kilt import model, model_comparator, model_pulse, model_timing, waves
from kilt.model_spice import CHANNELS, UI, BenchError, Conditions, children_cpu, cpu_seconds, environment

__all__ = ["BenchError", "CHANNELS", "ChannelResult", "Conditions", "ModelResult", "block_figures",
           "run_model", "report", "main"]

HOLDOFF_SHARE = 0.45          # hold-off run code: set threshold near this share of the seen lobe, within the measured codes


# ------------------------------------------------------------------------------
# Pattern check on transistors
# ------------------------------------------------------------------------------
# The pulse run's data comparator, on the coil and its bias, sees two isolated
# edges and six alternating ones. Its output edges are set against the
# decisions that the model makes on the same launches at the same code.

@dataclasses.dataclass
class PatternCheck:
    code:      int
    lobes:     int
    predicted: list               # (time, level) of each model decision
    measured:  list               # (time, level) of each transistor output edge
    agree:     bool
    largest:   float              # s, largest time difference where they agree

    def text(self, name):
        said = (f"check_{name}: transistor comparator at code {self.code} on the pulse run's {self.lobes} lobes, "
                f"{len(self.measured)} output edges against {len(self.predicted)} from the model")
        if self.agree:
            return said + f", levels agree, largest time difference {self.largest * 1e12:.1f} ps"
        model_levels = " ".join(str(level) for _, level in self.predicted) or "none"
        transistor_levels = " ".join(str(level) for _, level in self.measured) or "none"
        return said + f", levels differ (model {model_levels}, transistors {transistor_levels})"


def pattern_check(blocks, name, launched, data, vdd):
    part = blocks["channels"][name]
    response = model.seen(blocks, name)
    time = np.arange(launched[0][0] - part["lead"], data["time"][-1], part["grid_step"])
    wave = model.superpose(response, launched, time)
    code = model_pulse.LOAD_CODE
    levels = model.thresholds(blocks, code, model.trim_volts(blocks, 0))
    changes = model.comparator_decisions(time, wave, launched, levels, blocks["holdoff"][name])

    predicted = []
    launches = np.array([at for at, _ in launched])
    for at, level in changes:
        start = float(launches[launches <= at][-1])
        kind = "rise" if level else "fall"
        sign = 1 if level else -1
        window = (time >= start) & (time <= start + UI)
        overdrive = float(np.max(sign * wave[window])) - levels[kind]
        predicted.append((start + float(model.decision_delay(blocks, overdrive, kind)), level))

    half = vdd / 2
    out = data["v(out_data)"]
    after = data["time"] >= model_pulse.START
    rising = waves.crossings(data["time"][after], out[after], half, +1)
    falling = waves.crossings(data["time"][after], out[after], half, -1)
    measured = sorted([(float(t), 1) for t in rising] + [(float(t), 0) for t in falling])
    agree = [level for _, level in predicted] == [level for _, level in measured]
    largest = max((abs(a[0] - b[0]) for a, b in zip(predicted, measured)), default=0.0) if agree else float("nan")
    return PatternCheck(code, len(launched), predicted, measured, agree, largest)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def holdoff_code(threshold, lobe):
    """The code whose set threshold lies nearest HOLDOFF_SHARE of the seen lobe, among the measured codes."""
    codes = np.arange(threshold["codes"][0], threshold["codes"][-1] + 1)
    volts = model.threshold_volts({"threshold": threshold}, codes, "set")
    return int(codes[np.argmin(np.abs(volts - HOLDOFF_SHARE * lobe))])


def block_figures(conditions, names=tuple(CHANNELS), margins=True):
    """Run every block bench at the corner and collect what the model reads.

    Pulse runs are made for the channels in names and for the long channel,
    whose lobes the comparator runs take. A channel left out is marked as not run.
    Without margins the supply ripple run, which only the margins read, is left out.
    """
    blocks = {"corner": conditions.corner, "vdd": conditions.vdd, "ui": UI, "channels": {}}
    runs = {}
    checks = {}
    for name in CHANNELS:
        if name not in names and name != "long":
            blocks["channels"][name] = {"not_run": True}
            continue
        data, parameters = model_pulse.pulse_run(conditions, name)
        figures, pattern, launched = model_pulse.pulse_figures(data, conditions.vdd, parameters)
        blocks["channels"][name] = figures
        runs[name] = (data, launched)
        checks[f"superposition_{name}"] = model_pulse.superposition_check(figures, pattern, data)

    long = blocks["channels"]["long"]
    rest = model_comparator.rest_point(conditions)
    frontend = model_comparator.frontend_run(conditions, 32, rest)
    blocks["frontend"] = frontend
    step = model_comparator.trim_step(rest, frontend["gain"])
    threshold, points, trim, front_error = model_comparator.threshold_run(conditions, long, frontend, step)
    threshold["rebound"] = model_comparator.rebound_run(conditions, long, frontend, threshold)
    blocks["threshold"], blocks["trim"] = threshold, trim
    checks["front_end_linearity"] = front_error

    lobe = min(model.peak_distortion(model.seen(blocks, "long"), {"rise": UI, "fall": UI}).lobe_range[kind][0]
               for kind in model.KINDS)
    code = holdoff_code(threshold, lobe)
    levels = model.thresholds({"threshold": threshold, "trim": trim}, code, 0.0)
    holdoff, latch = model_comparator.holdoff_run(conditions, long, frontend, code, levels,
                                                  model.run_channels(blocks))
    blocks["holdoff"] = dict(holdoff, code=code)
    blocks["decision"] = model_comparator.decision_figures(points, latch)
    blocks["cal"], notes = model_comparator.cal_run(conditions)
    blocks["settle"] = model_comparator.settle_run(conditions, frontend)
    if margins:
        blocks["ripple"] = model_pulse.ripple_run(conditions)
    blocks["launch"], blocks["deskew"], blocks["split"] = model_timing.timing_run(conditions)
    blocks["flop"] = model_timing.flop_window(conditions)
    blocks["notes"] = notes
    model.check_blocks(blocks, margins)

    for name, (data, launched) in runs.items():
        checks[f"pattern_{name}"] = pattern_check(blocks, name, launched, data, conditions.vdd)
    blocks["checks"] = {key: value for key, value in checks.items() if not isinstance(value, PatternCheck)}
    return blocks, checks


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
    margins:       model.Margins = None


@dataclasses.dataclass
class ModelResult:
    margin_long_mv: float
    margin_long_ui: float
    margins:        model.Margins
    channels:       dict
    blocks_path:    pathlib.Path
    cpu_seconds:    float
    checks:         dict
    blocks:         dict

    def __getitem__(self, name):
        return self.channels[name]


def run_model(corner, vdd, temp, rs_tm1, rs_tm2, header, netlist, folder, margins=True,
              names=tuple(CHANNELS)):
    """Block runs at the corner, the model, its tables and the wakes the logic makes on them.

    Tables, wakes and eyes are made for the channels in names only. The long
    channel's margins need its wake, so without it they are None. Without
    margins the supply ripple run is left out and every margin is None.
    """
    unknown = [name for name in names if name not in CHANNELS]
    if unknown or not names:
        raise BenchError(f"channels must be among {', '.join(CHANNELS)}, got {list(names)}")
    conditions = Conditions(corner, float(vdd), float(temp), float(rs_tm1), float(rs_tm2),
                            pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(folder))
    conditions.folder.mkdir(parents=True, exist_ok=True)
    before = children_cpu()
    blocks, checks = block_figures(conditions, tuple(names), margins)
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
        failure = ""
        try:
            width, height = model.predicted_eye(blocks, name, wake)
        except model.EyeError as error:
            width, height, failure = error.width, None, str(error)
        found = model.margins(blocks, name, wake) if margins else None
        channels[name] = ChannelResult(width, height, table, wake, failure, found)
    long = channels.get("long")
    found = long.margins if long and long.wake else None
    return ModelResult(found.mv if found else None, found.ui if found else None, found, channels,
                       blocks_path, children_cpu() - before, checks, blocks)


def untrained(blocks, name):
    """The model at the middle of its own open codes, said when the logic could not train."""
    try:
        codes = model.centre_codes(blocks, name)
    except model.ModelError as error:
        return f"model, {name} channel: {error}"
    try:
        width, height = model.predicted_eye(blocks, name, codes)
    except model.EyeError as error:
        width, height = error.width, math.nan
    said = (f"model, {name} channel, at the middle of the open codes (th {codes['th_data']}, "
            f"deskew {codes['deskew']}, clock th {codes['th_clock']}), not trained codes: ")
    if "ripple" not in blocks:
        return said + f"eye {width:.4g} UI and {height:.4g} mV without noise, margins not run"
    found = model.margins(blocks, name, codes)
    return said + (f"margin {found.mv:.4g} mV (lobe side {found.lobe_mv:.4g}, tail side {found.tail_mv:.4g}), "
                   f"{found.ui:.4g} UI, eye {width:.4g} UI and {height:.4g} mV without noise")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def margin_lines(name, found):
    return [f"margin_{name}_mv = {found.mv:.6g}",
            f"margin_{name}_ui = {found.ui:.6g}",
            f"margin_{name}_lobe_side_mv = {found.lobe_mv:.6g}",
            f"margin_{name}_tail_side_mv = {found.tail_mv:.6g}",
            f"margin_{name}_setup_side_ps = {found.setup_ps:.6g}",
            f"margin_{name}_hold_side_ps = {found.hold_ps:.6g}",
            f"smallest_lobe_{name}_mv = {found.smallest_lobe_mv:.6g}",
            f"largest_tail_{name}_mv = {found.largest_tail_mv:.6g}",
            f"threshold_set_{name}_mv = {found.threshold_mv['rise']:.6g}",
            f"threshold_reset_{name}_mv = {found.threshold_mv['fall']:.6g}",
            f"crosstalk_{name}_mv = {found.crosstalk_mv:.6g}",
            f"ripple_{name}_mv = {found.ripple_mv:.6g}",
            f"offset_{name}_mv = {found.offset_mv:.6g}"]


def report(result, stream=sys.stdout):
    blocks = result.blocks
    lines = []
    for name in CHANNELS:
        part = result.channels.get(name)
        if part is None or part.wake is None:
            continue
        lines += margin_lines(name, part.margins)
        lines += [f"cold_wake_{name} = {part.wake['cold_wake']}",
                  f"idle_wake_{name} = {part.wake['idle_wake']}",
                  f"eye_width_{name}_ui = {part.eye_width_ui:.6g}"]
        if part.eye_height_mv is not None:
            lines.append(f"eye_height_{name}_mv = {part.eye_height_mv:.6g}")
    lines.append(f"model_cpu_s = {result.cpu_seconds:.4g}")
    lines += [f"cpu_{name}_s = {seconds:.3g}" for name, seconds in cpu_seconds.items()]

    frontend = blocks["frontend"]
    lines += [f"front_end_gain = {frontend['gain']:.4g}",
              f"front_end_bandwidth_ghz = {frontend['bandwidth'] / 1e9:.4g}",
              "front_end_poles_ghz = " + " ".join(f"{pole / 1e9:.4g}" for pole in frontend["poles"]),
              "front_end_zeros_ghz = " + (" ".join(f"{zero / 1e9:.4g}" for zero in frontend.get("zeros", ()))
                                          or "none"),
              f"front_end_highpass_ns = {frontend['highpass'] * 1e9:.4g}",
              f"front_end_fit_error = {frontend['fit_error']:.3g}",
              f"front_end_linearity = {blocks['checks']['front_end_linearity']:.3g}"]
    for detector in ("set", "reset"):
        lines.append(f"threshold_{detector}_mv: " + ", ".join(
            f"code {code} {volts * 1e3:.1f}" for code, volts in
            zip(blocks["threshold"]["codes"], blocks["threshold"][detector])))
    lines += [f"trim_step_mv = {blocks['trim']['step'] * 1e3:.4g}",
              f"offset_centre_mv = {blocks['trim']['centre'] * 1e3:.4g}",
              f"supply_ripple_pct = {blocks['ripple']['relative'] * 100:.3g}",
              f"ripple_jitter_ps = {blocks['ripple']['jitter'] * 1e12:.3g}",
              f"settle_cold_ns = {blocks['settle']['cold'] * 1e9:.3g}",
              f"settle_idle_ns = {blocks['settle']['idle'] * 1e9:.3g}",
              f"flop_setup_ps = {blocks['flop']['setup'] * 1e12:.3g}",
              f"flop_hold_ps = {blocks['flop']['hold'] * 1e12:.3g}"]
    for name in model.run_channels(blocks):
        holdoff = blocks["holdoff"][name]
        lines.append(f"holdoff_{name}_ps: after a rising lobe {holdoff['rise'] * 1e12:.0f}, "
                     f"after a falling lobe {holdoff['fall'] * 1e12:.0f} (code {blocks['holdoff']['code']})")
        check = result.checks[f"superposition_{name}"]
        lines += [f"superposition_{name}_peak_mv = {check['peak_mv']:.3g}",
                  f"superposition_{name}_time_ps = {check['time_ps']:.3g}",
                  f"superposition_{name}: {'within' if check['passed'] else 'OUTSIDE'} 5 mV and 7 ps"]
        lines.append(result.checks[f"pattern_{name}"].text(name))
    for note in blocks.get("notes", ()):
        lines.append(f"note: {note}")
    for name in CHANNELS:
        part = result.channels.get(name)
        if part is None or part.wake is None:
            continue
        wake = part.wake
        lines.append(f"codes_{name}: th_data {wake['th_data']}, th_clock {wake['th_clock']}, "
                     f"os_data {wake['os_data']}, os_clock {wake['os_clock']}, deskew {wake['deskew']}")
    lines.append("The margins are model estimates at a bit error ratio of 1e-12 with 2 mV rms comparator "
                 "noise, 8 ps rms jitter, both neighbours' crosstalk and the corner's supply ripple, ripple "
                 "jitter and half trim step of offset, at the codes the logic trained; the eyes are model "
                 "predictions without noise.")
    print("\n".join(lines), file=stream)


def main():
    try:
        conditions = environment()
        result = run_model(conditions.corner, conditions.vdd, conditions.temp, conditions.rs_tm1,
                           conditions.rs_tm2, conditions.header, conditions.netlist, conditions.folder)
    except (BenchError, model.ModelError, waves.WaveError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        spent = ", ".join(f"{name} {seconds:.3g} s" for name, seconds in cpu_seconds.items())
        print(f"CPU of the runs made: {spent or 'none'}", file=sys.stderr)
        return 1
    report(result)
    for name, part in result.channels.items():
        if part.failure:
            print(f"model bench, {name} channel: {part.failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
