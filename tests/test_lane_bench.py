# ==============================================================================
# test_lane_bench.py      Lane bench stimulus and its own measurements
# ==============================================================================

import math
import pathlib
import sys
import types

import numpy as np
import pytest

from kilt import lane_bench, prbs
from kilt.measure import MeasureError

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import lane_case  # noqa: E402

VDD = 1.2


def ramp_pulses(spec, step=1e-12, stop=5e-9, negative=VDD):
    """A coil drive of pulses, each (start, width, sign), with 20 ps edges; the
    positive ones reach vdd and the negative ones the given level."""
    time = np.arange(0.0, stop, step)
    drive = np.zeros_like(time)
    for start, width, sign in spec:
        rise = np.clip((time - start) / 20e-12, 0, 1)
        fall = np.clip((time - start - width) / 20e-12, 0, 1)
        drive += (VDD if sign > 0 else -negative) * (rise - fall)
    return time, drive


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_sent_bits_are_preamble_then_prbs7():
    plan = lane_bench.Plan()
    bits = plan.bits
    assert bits[:plan.preamble] == [0, 1] * (plan.preamble // 2)
    assert bits[plan.first:plan.last + 1] == prbs.prbs7(127)
    assert plan.last - plan.first + 1 == 127
    assert len(bits) == plan.preamble + 127 + plan.tail


def test_steps_change_only_where_the_value_does():
    levels, times = lane_bench._steps([0, 0, 1, 1, 1, 0], 1e-9, 1e-10)
    assert levels == [0, 1, 0]
    assert times[1:] == pytest.approx([1.2e-9, 1.5e-9], abs=1e-15)


def test_word_streams_start_at_rest_and_send_d0_first():
    streams = lane_bench.word_streams([1, 0, 0, 1, 1, 1, 0, 0, 1])
    assert streams == [[0, 1, 1, 1], [0, 0, 1, 0], [0, 0, 0, 0], [0, 1, 0, 0]]


def pwl_changes(line, vdd=VDD):
    """Mid-edge times and new levels of a bench PWL source."""
    values = [float(field) for field in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    points = list(zip(values[0::2], values[1::2]))[1:]
    return [((t0 + t1) / 2, round(v1 / vdd)) for (t0, _), (t1, v1) in zip(points[0::2], points[1::2])]


def test_word_bits_change_together_after_ph0_rises():
    conditions = lane_bench.Conditions("tt", VDD, 25, 40, 1200, 0.018, 0.011, None, None, None)
    plan = lane_bench.Plan()
    ui = conditions.ui
    lines = lane_bench.stimulus(conditions, plan)
    word_edges = np.array([plan.start + 4 * word * ui + lane_bench.WORD_CHANGE
                           for word in range(len(plan.bits) // 4 + 1)])
    bits = plan.bits
    for slot in range(4):
        source = next(line for line in lines if line.startswith(f"Vd{slot} "))
        changes = pwl_changes(source)
        assert changes, f"d{slot} never changes"
        for time, level in changes:
            assert np.min(np.abs(word_edges - time)) < 0.1e-12
            word = round((time - plan.start - lane_bench.WORD_CHANGE) / (4 * ui))
            assert level == bits[4 * word + slot]
    assert lane_bench.WORD_CHANGE == pytest.approx(250e-12)


def test_ph0_rises_at_the_plan_start():
    conditions = lane_bench.Conditions("tt", VDD, 25, 40, 1200, 0.018, 0.011, None, None, None)
    lines = lane_bench.stimulus(conditions, lane_bench.Plan())
    ph0 = next(line for line in lines if line.startswith("Vph0 "))
    assert float(ph0.split("pulse(")[1].split()[2]) == pytest.approx(lane_bench.START)


# ------------------------------------------------------------------------------
# Launch times from the coil drive
# ------------------------------------------------------------------------------

def test_pulses_give_start_and_sign_in_time_order():
    time, drive = ramp_pulses([(1.0e-9, 90e-12, +1), (2.0e-9, 90e-12, -1), (3.0e-9, 90e-12, +1)])
    starts, signs = lane_bench._pulses(time, drive, VDD)
    assert list(signs) == [1, -1, 1]
    assert starts == pytest.approx([1.01e-9, 2.01e-9, 3.01e-9], abs=1.5e-12)


def test_pulses_of_the_other_sign_are_told_apart():
    time, drive = ramp_pulses([(1.0e-9, 90e-12, -1), (2.0e-9, 90e-12, +1)])
    starts, signs = lane_bench._pulses(time, drive, VDD)
    assert list(signs) == [-1, 1]


def test_weak_short_mode_pulses_are_found_at_half_their_own_peak():
    # short mode: the falling drive peaks near 0.37 V, under half the supply
    spec = [(1.0e-9 + k * 0.8333e-9, 60e-12, 1 - 2 * (k % 2)) for k in range(5)]
    time, drive = ramp_pulses(spec, negative=0.37)
    starts, signs = lane_bench._pulses(time, drive, VDD, short=True)
    assert list(signs) == [1, -1, 1, -1, 1]
    # each sign crosses half its own peak 10 ps into its 20 ps edge
    assert starts == pytest.approx([start + 10e-12 for start, _, _ in spec], abs=1.5e-12)
    # the long-mode level at half the supply misses the weak pulses
    with pytest.raises(lane_bench.BenchError, match="same sign"):
        lane_bench._pulses(time, drive, VDD, short=False)


def test_a_missing_pulse_fails_with_a_message():
    spec = [(1.0e-9, 60e-12, +1), (1.8e-9, 60e-12, -1), (2.6e-9, 60e-12, +1), (3.4e-9, 60e-12, -1)]
    time, drive = ramp_pulses(spec, negative=0.37)
    drive[(time > 1.7e-9) & (time < 2.0e-9)] *= 0.3
    with pytest.raises(lane_bench.BenchError, match="clock coil drive .* same sign"):
        lane_bench._pulses(time, drive, VDD, True, "clock")


def test_a_drive_without_one_sign_fails():
    time, drive = ramp_pulses([(1.0e-9, 60e-12, +1), (1.8e-9, 60e-12, -1)], negative=0.05)
    for short in (False, True):
        with pytest.raises(lane_bench.BenchError, match="no negative pulse"):
            lane_bench._pulses(time, drive, VDD, short)
        with pytest.raises(lane_bench.BenchError, match="no positive pulse"):
            lane_bench._pulses(time, -drive, VDD, short)


# ------------------------------------------------------------------------------
# Hold-off window seen at the comparator input
# ------------------------------------------------------------------------------

def release_wave(time, low_from, low_to):
    return np.where((time > low_from) & (time < low_to), 0.0, VDD)


def test_holdoff_is_laid_from_the_lobe():
    time = np.arange(0.0, 4e-9, 1e-12)
    data = {"v(xrxd.xcmp.go_reset)": release_wave(time, 1.25e-9, 1.85e-9),
            "v(xrxd.xcmp.go_set)": release_wave(time, 2.5e-9, 2.9e-9)}
    releases = lane_bench._releases(time, data, VDD)
    assert lane_bench._holdoff_end(releases, 1.0e-9, +1) == pytest.approx(1.6e-9, abs=2e-12)
    # a negative lobe reads the other detector's release
    assert lane_bench._holdoff_end(releases, 2.2e-9, -1) == pytest.approx(2.6e-9, abs=2e-12)


def test_holdoff_that_never_ends_fails():
    time = np.arange(0.0, 4e-9, 1e-12)
    data = {"v(xrxd.xcmp.go_reset)": release_wave(time, 1.25e-9, 9e-9),
            "v(xrxd.xcmp.go_set)": np.full_like(time, VDD)}
    releases = lane_bench._releases(time, data, VDD)
    with pytest.raises(lane_bench.BenchError):
        lane_bench._holdoff_end(releases, 1.0e-9, +1)
    with pytest.raises(lane_bench.BenchError):
        lane_bench._holdoff_end(releases, 1.0e-9, -1)


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def test_missing_conditions_fail(monkeypatch):
    for name in ("CORNER", "VDD", "TEMP", "GAP_UM", "RATE_MBPS", "RS_TM1", "RS_TM2", "HEADER", "NETLIST", "DIR"):
        monkeypatch.setenv(f"SIGNOFF_{name}", "1")
    monkeypatch.delenv("SIGNOFF_GAP_UM")
    with pytest.raises(lane_bench.BenchError, match="SIGNOFF_GAP_UM"):
        lane_bench._environment()


def test_garbled_condition_fails(monkeypatch):
    for name in ("CORNER", "VDD", "TEMP", "GAP_UM", "RATE_MBPS", "RS_TM1", "RS_TM2", "HEADER", "NETLIST", "DIR"):
        monkeypatch.setenv(f"SIGNOFF_{name}", "1")
    monkeypatch.setenv("SIGNOFF_RATE_MBPS", "fast")
    with pytest.raises(lane_bench.BenchError, match="not a number"):
        lane_bench._environment()


def test_unit_interval_follows_the_rate():
    conditions = lane_bench.Conditions("tt", 1.2, 25, 40, 1600, 0.018, 0.011, None, None, None)
    assert conditions.ui == pytest.approx(625e-12, abs=1e-15)


def test_code_tie_offs_are_msb_first():
    assert lane_bench._code_nodes(22, 6) == "lo_rx hi_rx lo_rx hi_rx hi_rx lo_rx"
    assert lane_bench._code_nodes(32, 6) == "hi_rx lo_rx lo_rx lo_rx lo_rx lo_rx"


# ------------------------------------------------------------------------------
# Channel mode and codes
# ------------------------------------------------------------------------------

def conditions_at(gap_um, rate_mbps=1200, folder=None):
    return lane_bench.Conditions("tt", VDD, 25, gap_um, rate_mbps, 0.018, 0.011,
                                 pathlib.Path("header.spice"), pathlib.Path("cells.spice"), folder)


def instance(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_channel_names_by_gap():
    assert lane_bench.channel_name(15.0) == "short"
    assert lane_bench.channel_name(40.0) == "long"
    with pytest.raises(lane_bench.BenchError):
        lane_bench.channel_name(27.0)


@pytest.mark.parametrize("gap_um, tx_tie, rx_short", [(15.0, "vdd_tx", "hi_rx"), (40.0, "vss_tx", "lo_rx")])
def test_short_channel_runs_in_short_mode(gap_um, tx_tie, rx_short):
    conditions = conditions_at(gap_um)
    text = lane_bench.deck(conditions, lane_bench.Plan(), lane_bench.lane_codes(conditions), "channel.sp")
    assert instance(text, "Rshort_tx").split()[2] == tx_tie
    # the bridge's mode pin sees the 1 kohm driver that it was designed for
    assert float(instance(text, "Rshort_tx").split()[3]) == 1000
    assert float(instance(text, "Rshort_agg").split()[3]) == 1000
    # the short pin follows en and cal on both comparators
    for name in ("Xrxc", "Xrxd"):
        assert instance(text, name).split()[5] == rx_short


def test_each_comparator_takes_its_own_codes():
    conditions = conditions_at(40.0)
    codes = dict(lane_bench.DEFAULT_CODES, th_data=22, th_clock=9, os_data=17, os_clock=3, deskew=40)
    text = lane_bench.deck(conditions, lane_bench.Plan(), codes, "channel.sp")
    clock, data = instance(text, "Xrxc").split(), instance(text, "Xrxd").split()
    assert clock[6:23] == "lo_rx lo_rx lo_rx hi_rx hi_rx lo_rx lo_rx hi_rx lo_rx lo_rx hi_rx " \
                          "hi_rx lo_rx hi_rx lo_rx lo_rx lo_rx".split()
    assert data[6:17] == "hi_rx lo_rx lo_rx lo_rx hi_rx lo_rx hi_rx lo_rx hi_rx hi_rx lo_rx".split()


def test_the_deck_saves_what_is_read_and_joins_close_breakpoints():
    text = lane_bench.deck(conditions_at(40.0), lane_bench.Plan(), dict(lane_bench.DEFAULT_CODES), "channel.sp")
    assert instance(text, ".save").split()[1:] == lane_bench.VECTORS
    assert instance(text, ".options").split()[1:] == ["klu", "minbreak=1e-13", "rshunt=1e12"]
    assert instance(text, ".tran").split()[4] == "1e-11"
    # ph0 falls as ph180 rises, so their breakpoints are joined
    ph0, ph180 = (instance(text, name).split("pulse(")[1].split() for name in ("Vph0", "Vph180"))
    fall = float(ph0[2]) + float(ph0[3]) + float(ph0[5])
    assert abs(fall - float(ph180[2])) < lane_bench.MIN_BREAK


def stub_model(codes, width_ui=0.7, height_mv=100.0):
    """Stands in for a model result: per channel a predicted eye and the logic's wake."""
    return types.SimpleNamespace(channels={name: types.SimpleNamespace(eye_width_ui=width_ui, eye_height_mv=height_mv,
                                                                       wake=dict(found, cold_wake=400, idle_wake=30))
                                           for name, found in codes.items()})


def test_codes_come_from_the_model_when_given():
    assert lane_bench.lane_codes(conditions_at(40.0)) == lane_bench.DEFAULT_CODES
    short = dict(th_data=40, th_clock=30, os_data=18, os_clock=2, deskew=20)
    model = stub_model({"short": short, "long": dict(lane_bench.DEFAULT_CODES)})
    assert lane_bench.lane_codes(conditions_at(15.0), model) == short


def test_a_code_out_of_range_fails():
    model = stub_model({"long": dict(lane_bench.DEFAULT_CODES, deskew=64)})
    with pytest.raises(lane_bench.BenchError, match="deskew"):
        lane_bench.lane_codes(conditions_at(40.0), model)
    model = stub_model({"long": {"th_data": 20, "deskew": 30}})
    with pytest.raises(lane_bench.BenchError, match="th_clock"):
        lane_bench.lane_codes(conditions_at(40.0), model)


def test_an_untrained_channel_fails_with_its_reason():
    model = stub_model({"long": dict(lane_bench.DEFAULT_CODES)})
    model.channels["long"].wake = None
    model.channels["long"].failure = "wake on the long table failed: not trained in 8192 word clocks\nmore"
    with pytest.raises(lane_bench.BenchError, match="long channel did not train.*8192 word clocks"):
        lane_bench.lane_codes(conditions_at(40.0), model)


def test_agreement_figures_against_the_model():
    found, failures = lane_bench.agreement({"eye_width_ui": 0.8, "eye_height_mv": 125.0},
                                           types.SimpleNamespace(eye_width_ui=0.7, eye_height_mv=100.0))
    assert found == pytest.approx({"width_error_pct": 12.5, "height_error_pct": 20.0})
    assert failures == []
    found, failures = lane_bench.agreement({"eye_height_mv": -3.0},
                                           types.SimpleNamespace(eye_width_ui=0.7, eye_height_mv=100.0))
    assert found == {}
    assert len(failures) == 2


# ------------------------------------------------------------------------------
# Whole measurement on the synthetic record
# ------------------------------------------------------------------------------
# tests/cases/lane_case.py builds an ideal lane with known delays and levels.
# Each expected figure below is worked from its constants.

UI       = lane_case.UI
PS       = 1e-12
FLOP     = (40 * PS, 10 * PS)


@pytest.fixture(scope="module")
def case_record(tmp_path_factory):
    return lane_case.write_case(tmp_path_factory.mktemp("lane") / "lane.txt")


def case_conditions():
    return conditions_at(40.0, lane_case.RATE_MBPS)


def test_whole_lane_figures(case_record):
    figures, failures = lane_bench.measure_lane(case_conditions(), lane_case.PLAN, case_record, FLOP)
    assert failures == []

    # bit 21 decided wrong; bit 2 too, but it is preamble
    assert figures["bit_errors"] == 1
    assert figures["bits_compared"] == 32

    # 3 mA from 1.2 V for one UI a bit; 10 mV peak to peak, the spike outside the window
    assert figures["energy_pj_bit"] == pytest.approx(3.6e-3 * UI * 1e12, rel=1e-6)
    assert figures["supply_ripple_mv"] == pytest.approx(10.0, abs=0.01)

    # setup: clkb 15 ps early, one edge 20 ps late, 40 ps flop setup
    # hold: clk 60 ps late, one edge 15 ps early, 10 ps flop hold
    assert figures["setup_slack_ps"] == pytest.approx(UI / 2 / PS - 75, abs=0.01)
    assert figures["hold_slack_ps"] == pytest.approx(UI / 2 / PS - 85, abs=0.01)
    assert figures["eye_width_ui"] == pytest.approx(1 - 160 * PS / UI, abs=1e-6)

    # smallest lobe 140 mV, largest tail 60 mV read 280 ps past the lobe
    residual = 60.0 * math.exp(-280 / 240)
    assert figures["smallest_lobe_mv"] == pytest.approx(140.0, abs=0.01)
    assert figures["largest_residual_mv"] == pytest.approx(residual, abs=0.01)
    assert figures["eye_height_mv"] == pytest.approx(140.0 - residual, abs=0.02)

    assert figures["transmit_latency_ui"] == pytest.approx(1.8e-9 / UI, abs=1e-6)
    assert figures["clock_latency_ps"] == pytest.approx(900.0, abs=0.01)


def test_whole_lane_labels_are_pinned(case_record):
    conditions = case_conditions()
    data = lane_bench.read_record(conditions, lane_case.PLAN, case_record)
    labels = lane_bench.label_record(conditions, lane_case.PLAN, data)
    assert labels.origin.time == pytest.approx(lane_case.PLAN.start + 1.8e-9, abs=0.01 * PS)
    assert list(labels.clock.rising_bit[:5]) == [-2, 0, 2, 4, 6]
    assert list(labels.clock.falling_bit[:5]) == [-1, 1, 3, 5, 7]
    assert list(labels.received.bit) == list(range(38))
    sent = lane_case.PLAN.bits
    wrong = [bit for bit, value in zip(labels.received.bit, labels.received.value) if value != sent[bit]]
    assert wrong == [2, 21]


def test_a_short_mode_record_gives_the_same_labels(tmp_path, case_record):
    # both coil drives fall to only 0.37 V, as in short mode
    short = conditions_at(15.0, lane_case.RATE_MBPS)
    weak = lane_case.write_case(tmp_path / "lane.txt", negative=0.37)
    figures, failures = lane_bench.measure_lane(short, lane_case.PLAN, weak, FLOP)
    assert failures == []
    assert figures == pytest.approx(lane_bench.measure_lane(case_conditions(), lane_case.PLAN, case_record, FLOP)[0])
    assert figures["bit_errors"] == 1 and figures["bits_compared"] == 32


def test_a_record_with_a_missing_launch_fails_with_a_message(tmp_path):
    path = lane_case.write_case(tmp_path / "lane.txt", negative=0.37, drop_launch=9)
    with pytest.raises(lane_bench.BenchError, match="clock coil drive .* same sign"):
        lane_bench.measure_lane(conditions_at(15.0, lane_case.RATE_MBPS), lane_case.PLAN, path, FLOP)


def test_negative_slack_leaves_the_eye_width_out(case_record):
    figures, failures = lane_bench.measure_lane(case_conditions(), lane_case.PLAN, case_record, (400 * PS, 10 * PS))
    assert "eye_width_ui" not in figures
    assert figures["setup_slack_ps"] < 0 < figures["hold_slack_ps"]
    assert failures == ["eye width: setup slack below zero"]
    figures, failures = lane_bench.measure_lane(case_conditions(), lane_case.PLAN, case_record, (40 * PS, 400 * PS))
    assert "eye_width_ui" not in figures
    assert failures == ["eye width: hold slack below zero"]


def test_a_record_that_stops_early_fails(tmp_path):
    stop = lane_case.PLAN.stop(UI)
    path = lane_case.write_case(tmp_path / "lane.txt", truncate_at=stop - 5 * UI)
    with pytest.raises(lane_bench.BenchError, match="before the stop time"):
        lane_bench.measure_lane(case_conditions(), lane_case.PLAN, path, FLOP)


def test_an_unlabelled_prbs_bit_fails(tmp_path):
    # the clock comparator misses the launch of bit 10, and so bit 11 too
    path = lane_case.write_case(tmp_path / "lane.txt", drop_clock_edge=12)
    with pytest.raises(MeasureError, match="unlabelled"):
        lane_bench.measure_lane(case_conditions(), lane_case.PLAN, path, FLOP)


@pytest.mark.parametrize("text", ["doAnalyses: TRAN:  Timestep too small; time = 1e-8",
                                  "ngspice-45 done\nsimulation(s) aborted",
                                  "Error: unknown subckt: lane_tx_data"])
def test_a_failed_run_in_the_log_fails(text):
    with pytest.raises(lane_bench.BenchError):
        lane_bench.check_log("Note: Starting dynamic gmin stepping\n" + text)


def test_a_clean_log_passes():
    lane_bench.check_log("Note: Starting dynamic gmin stepping\nTotal analysis time (seconds) = 3.1\n")


def test_a_failed_model_run_fails_the_lane(monkeypatch, tmp_path):
    from kilt import model_bench

    def refuse(*arguments, **options):
        raise model_bench.BenchError("threshold run: code 16 did not fire")

    monkeypatch.setattr(model_bench, "run_model", refuse)
    with pytest.raises(lane_bench.BenchError, match="no trained codes"):
        lane_bench.model_result(conditions_at(40.0, folder=tmp_path))


@pytest.mark.parametrize("gap, name", [(40.0, "long"), (15.0, "short")])
def test_the_model_runs_for_the_lane_channel_only(monkeypatch, tmp_path, gap, name):
    from kilt import model_bench
    asked = []
    monkeypatch.setattr(model_bench, "run_model", lambda *arguments, names: asked.append(names) or "result")
    assert lane_bench.model_result(conditions_at(gap, folder=tmp_path)) == "result"
    assert asked == [(name,)]
