# ==============================================================================
# test_model_bench.py     Model bench runs read on known waves
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from kilt import model, model_bench, model_comparator, model_pulse, model_spice, model_timing

CASES = Path(__file__).parent / "cases"
UI = model.UI
PS = 1e-12


# ------------------------------------------------------------------------------
# Deck and log helpers
# ------------------------------------------------------------------------------

def test_lobe_corners_follow_the_wave_within_tolerance():
    offsets = np.arange(0.0, 1e-9, 2e-12)
    values = np.exp(-offsets / 200e-12) * np.sin(offsets / 50e-12)
    kept = model_spice.corners(offsets, values, 2e-3)
    assert kept[0] == 0 and kept[-1] == offsets.size - 1
    assert len(kept) < offsets.size // 4
    assert np.max(np.abs(np.interp(offsets, offsets[kept], values[kept]) - values)) <= 2e-3


def test_echoed_values_are_read_in_order_and_a_missing_one_fails():
    log = "try = 0.2\nnoise line\ntry = 0.1\nlow = 5e-2\n"
    found = model_spice.echoed(log, ["try", "low"], "test")
    assert found["try"] == [0.2, 0.1] and found["low"] == [0.05]
    with pytest.raises(model_spice.BenchError, match="high"):
        model_spice.echoed(log, ["high"], "test")


def test_operating_point_keeps_node_voltages_only():
    log = "Doing analysis at TEMP = 25\nvdd#branch = -1e-3\nxcmp0.gp = 6.5e-01\nout0 = 1.2\n"
    assert model_spice.operating_point(log) == {"xcmp0.gp": 0.65, "out0": 1.2}
    with pytest.raises(model_spice.BenchError):
        model_spice.operating_point("nothing here\n")


def test_code_nodes_are_most_significant_bit_first():
    assert model_spice.code_nodes(0b100110, 6) == "hi lo lo hi hi lo"


def test_short_pin_goes_through_one_kilohm():
    assert model_spice.short_pin("short_tx", 1) == ["Rshort_short_tx short_tx vdd 1000"]
    assert model_spice.short_pin("short_tx", 0, "vdd_tx", "vss_tx") == ["Rshort_short_tx short_tx vss_tx 1000"]


def test_pulse_deck_drives_the_short_pin_through_one_kilohm(tmp_path):
    conditions = model_spice.Conditions("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h", tmp_path / "n", tmp_path)
    deck = model_pulse.pulse_deck(conditions, "short", tmp_path / "channel.sp")
    assert "Rshort_short_tx short_tx vdd 1000" in deck.splitlines()
    assert "Xtxd data short_tx txd_a txd_b vdd 0 lane_tx_aggressor" in deck.splitlines()


# ------------------------------------------------------------------------------
# Pulse run
# ------------------------------------------------------------------------------

def test_launches_ignore_the_undershoot_after_a_pulse():
    time = np.arange(0.0, 4e-9, 1e-12)
    drive = np.zeros_like(time)
    drive[(time > 1.0e-9) & (time < 1.12e-9)] = 1.1          # rising pulse
    drive[(time > 1.14e-9) & (time < 1.2e-9)] = -0.6         # undershoot as leg B switches
    drive[(time > 3.0e-9) & (time < 3.12e-9)] = -1.1         # falling pulse
    rising, falling = model_pulse.launches(time, drive, 1.14)
    assert rising == pytest.approx([1.0e-9], abs=2e-12)
    assert falling == pytest.approx([3.0e-9], abs=2e-12)


def lobe_figures():
    offsets = np.arange(-model_pulse.LEAD, model_pulse.RESPONSE_SPAN, model_spice.GRID_STEP)
    rise = 0.12 * np.exp(-((offsets - 60e-12) / 30e-12) ** 2) - 0.03 * np.exp(-((offsets - 300e-12) / 120e-12) ** 2)
    fall = -0.9 * rise
    quiet = np.zeros_like(rise)
    return {"grid_step": model_spice.GRID_STEP, "lead": model_pulse.LEAD, "rise": rise.tolist(),
            "fall": fall.tolist(), "aggressor_rise": quiet.tolist(), "aggressor_fall": quiet.tolist(),
            "to_clock_rise": quiet.tolist(), "to_clock_fall": quiet.tolist(), "clock_ratio": 1.0}


def pattern_record(figures, pattern, bump=0.0, at=None):
    response = model.responses(figures)
    time = np.arange(0.0, 12e-9, 1e-12)
    edges = [(when, "rise" if sign > 0 else "fall") for when, sign in pattern]
    own = model.superpose(response, edges, time)
    if bump:
        own = own + bump * np.exp(-((time - at) / 20e-12) ** 2)
    return {"time": time, "v(rxd_a)": own / 2, "v(rxd_b)": -own / 2}


PATTERN = [(2e-9 + index * UI, +1 if index % 2 == 0 else -1) for index in range(6)]


def test_superposition_check_of_an_exact_sum_passes():
    figures = lobe_figures()
    found = model_pulse.superposition_check(figures, PATTERN, pattern_record(figures, PATTERN))
    assert found["peak_mv"] == pytest.approx(0.0, abs=0.01) and found["time_ps"] <= 1.0
    assert found["passed"]


@pytest.mark.parametrize("index", [1, 4])
def test_superposition_check_sees_a_6_mv_lobe_error(index):
    figures = lobe_figures()
    at = PATTERN[index][0] + 60e-12
    sign = PATTERN[index][1]
    found = model_pulse.superposition_check(figures, PATTERN, pattern_record(figures, PATTERN, 6e-3 * sign, at))
    assert found["peak_mv"] == pytest.approx(6.0, abs=0.3)
    assert not found["passed"]


def test_superposition_check_needs_six_edges():
    figures = lobe_figures()
    with pytest.raises(model_spice.BenchError, match="5 pattern launches"):
        model_pulse.superposition_check(figures, PATTERN[:5], pattern_record(figures, PATTERN[:5]))


def ripple_record(bits, shifts, swing):
    """A drive wave with the given launch shifts per data edge, and a rail swinging by swing."""
    time = np.arange(0.0, model_pulse.START + (len(bits) + 1) * UI, 1e-12)
    drive = np.zeros_like(time)
    count = 0
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        at = model_pulse.START + index * UI + shifts[count % len(shifts)]
        count += 1
        inside = (time > at) & (time < at + 100e-12)
        drive[inside] = 1.2 if bits[index] else -1.2
    rail = 1.2 + swing / 2 * np.sin(2 * math.pi * 284e6 * time)
    return {"time": time, "v(txd_a)": drive / 2, "v(txd_b)": -drive / 2, "v(vdd_tx)": rail,
            "v(vss_tx)": np.zeros_like(time)}


def test_ripple_figures_of_a_known_record():
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0]
    found = model_pulse.ripple_figures(ripple_record(bits, [0.0, 10e-12, -4e-12], 0.05), bits, 1.2)
    assert found["relative"] == pytest.approx(0.025 / 1.2, rel=0.01)
    assert found["jitter"] == pytest.approx(14e-12, abs=1.5e-12)


def test_ripple_figures_fail_on_a_missing_launch():
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0]
    record = ripple_record(bits, [0.0], 0.05)
    record["v(txd_a)"][record["time"] > 12e-9] = 0.0
    record["v(txd_b)"][record["time"] > 12e-9] = 0.0
    with pytest.raises(model_spice.BenchError, match="launches"):
        model_pulse.ripple_figures(record, bits, 1.2)


# ------------------------------------------------------------------------------
# Comparator runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("highpass", [0.0, 1.5e-9])
def test_front_end_fit_recovers_a_known_response(highpass):
    known = {"gain": 3.2, "poles": [6e9, 20e9], "highpass": highpass, "delay": 4e-12}
    frequency = np.logspace(6, 11, 101)
    found = model_comparator.fit_front_end(frequency, model.front_end_response(known, frequency))
    assert found["gain"] == pytest.approx(3.2, rel=0.02)
    assert found["poles"][0] == pytest.approx(6e9, rel=0.05)
    assert found["fit_error"] < 0.01
    assert (found["highpass"] > 0) == (highpass > 0)
    if highpass:
        assert found["highpass"] == pytest.approx(highpass, rel=0.05)


def test_front_end_fit_gives_the_sign_of_an_inverted_response():
    known = {"gain": 2.0, "poles": [8e9, 30e9], "highpass": 0.0, "delay": 0.0}
    frequency = np.logspace(6, 11, 101)
    assert model_comparator.fit_front_end(frequency, -model.front_end_response(known, frequency))["sign"] == -1


def test_front_end_fit_adds_a_zero_where_two_poles_fall_short():
    known = {"gain": 1.74, "poles": [3.2e9, 28e9], "zeros": [6.1e9], "highpass": 55e-9, "delay": 2e-12}
    frequency = np.logspace(6, 11, 101)
    found = model_comparator.fit_front_end(frequency, model.front_end_response(known, frequency))
    assert found["zeros"] and found["zeros"][0] == pytest.approx(6.1e9, rel=0.05)
    assert found["poles"][0] == pytest.approx(3.2e9, rel=0.05)
    assert found["gain"] == pytest.approx(1.74, rel=0.02)
    assert found["highpass"] == pytest.approx(55e-9, rel=0.05)
    assert found["fit_error"] < 0.01


def test_front_end_fit_keeps_two_poles_without_a_zero():
    known = {"gain": 3.2, "poles": [6e9, 20e9], "highpass": 0.0, "delay": 4e-12}
    frequency = np.logspace(6, 11, 101)
    assert model_comparator.fit_front_end(frequency, model.front_end_response(known, frequency))["zeros"] == []


def test_trim_step_is_the_front_end_shift_over_its_gain():
    rest = {"front_rest": 0.001, "front_trim": 0.046}
    assert model_comparator.trim_step(rest, 1.5) == pytest.approx(0.002)
    assert model_comparator.trim_step(rest, 3.0) == pytest.approx(0.001)


def test_trim_step_against_the_sign_of_os4_fails():
    with pytest.raises(model_spice.BenchError, match="against the sign"):
        model_comparator.trim_step({"front_rest": 0.046, "front_trim": 0.001}, 1.5)


@pytest.mark.parametrize("rest, gain", [({"front_rest": 0.0}, 1.5),
                                        ({"front_rest": 0.0, "front_trim": float("nan")}, 1.5),
                                        ({"front_rest": 0.0, "front_trim": 0.045}, 0.0)])
def test_missing_or_garbled_trim_reading_fails(rest, gain):
    with pytest.raises(model_spice.BenchError, match="rest point"):
        model_comparator.trim_step(rest, gain)


def test_rest_point_reads_both_trim_readings_from_its_log():
    log = "v(xcmp0.fep) = 9.6e-01\nfront_rest = -5.54674E-08\nfront_trim = 0.0485315\n"
    rest = model_spice.operating_point(log)
    assert model_comparator.trim_step(rest, 1.743) == pytest.approx((0.0485315 + 5.54674e-08) / 1.743 / 15, rel=1e-6)


def test_garbled_or_missing_front_end_record_fails(tmp_path):
    with pytest.raises(model_spice.BenchError, match="garbled|could not convert|abc"):
        model_comparator.read_ac(CASES / "model_frontend_garbled.txt")
    with pytest.raises(model_spice.BenchError, match="no front-end response"):
        model_comparator.read_ac(tmp_path / "frontend.txt")


def order_levels(turn, first=0):
    """Levels read in TRIM_ORDER that change from first at index turn."""
    return [1.2 * (first if index < turn else 1 - first) for index in range(len(model_comparator.TRIM_ORDER))]


def test_cal_table_of_a_known_turn():
    # the turn between +1 (code 17) and +2 (code 18), at index 18 of the order
    table, note = model_comparator.cal_table(order_levels(18), 1.2)
    assert note == ""
    assert [table[code] for code in (15, 1, 0, 16, 17, 18, 31)] == [0, 0, 0, 0, 0, 1, 1]


def test_cal_table_notes_a_reversed_and_an_untrimmable_detector():
    assert "against the sign" in model_comparator.cal_table(order_levels(3, first=1), 1.2)[1]
    table, note = model_comparator.cal_table([1.2] * 32, 1.2)
    assert table == [1] * 32 and "outside the trim range" in note


def test_cal_table_reads_a_level_at_the_trip_against_the_middle():
    table, _ = model_comparator.cal_table([0.0] * 16 + [0.449] + [1.2] * 15, 1.2)
    assert table[model_comparator.TRIM_ORDER[16]] == 0 and table[model_comparator.TRIM_ORDER[17]] == 1
    table, _ = model_comparator.cal_table([0.0] * 16 + [0.751] + [1.2] * 15, 1.2)
    assert table[model_comparator.TRIM_ORDER[16]] == 1 and table[model_comparator.TRIM_ORDER[15]] == 0


@pytest.mark.parametrize("levels, message", [
    ([0.0] * 10 + [1.2] * 10 + [0.0] * 12, "turns 2 times"),
    ([0.0] * 16 + [0.7] + [1.2] * 15, "undecided"),
    ([0.0] * 31, "31 levels"),
])
def test_cal_table_refuses_a_garbled_sweep(levels, message):
    with pytest.raises(model_spice.BenchError, match=message):
        model_comparator.cal_table(levels, 1.2)


def test_unit_lobe_is_scaled_and_cut_before_its_late_tail():
    figures = lobe_figures()
    offsets, values = model_comparator.unit_lobe(figures["fall"], figures["lead"])
    assert np.min(values) == pytest.approx(-1.0)
    assert offsets[-1] <= figures["lead"] + model_comparator.LOBE_CUT + 1e-15
    assert values[-1] == pytest.approx(0.0, abs=1e-12)


def test_threshold_brackets_narrow_after_the_first_case():
    peaks = {"rise": 0.9, "fall": 0.8}
    first, count = model_comparator.threshold_bracket(("set", 16, 0), {}, peaks)
    assert first == (0.0, model_comparator.SCALE_TOP) and count == model_comparator.BISECTIONS
    scales = {("set", 16, 0): 0.08}
    assert model_comparator.threshold_bracket(("set", 48, 0), scales, peaks)[0] == pytest.approx((0.08, 0.32))
    assert model_comparator.threshold_bracket(("set", 8, 0), scales, peaks)[0] == pytest.approx((0.0, 0.08))
    assert model_comparator.threshold_bracket(("reset", 16, 0), scales, peaks)[0] == pytest.approx((0.04, 0.16))
    scales[("reset", 16, 0)] = 0.1
    bracket, _ = model_comparator.threshold_bracket(("reset", 16, 31), scales, peaks)
    assert bracket == pytest.approx((0.1, 0.1 + 0.06 / 0.8))


def test_threshold_cases_start_at_the_trim_code_and_end_on_the_reset_detector():
    cases = model_comparator.threshold_cases()
    assert cases[0] == ("set", model_comparator.TRIM_CODE, 0)
    assert cases[-1] == ("reset", model_comparator.TRIM_CODE, 0)
    assert sorted(th for detector, th, _ in cases if detector == "set") == list(model_comparator.THRESHOLD_CODES)


def threshold_decks(tmp_path, prime):
    conditions = model_spice.Conditions("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h", tmp_path / "n", tmp_path)
    figures = lobe_figures()
    lobes = {kind: model_comparator.unit_lobe(figures[kind], figures["lead"]) for kind in ("rise", "fall")}
    return [model_comparator.threshold_deck(conditions, case, lobes, (0.0, 0.4), 7, prime)
            for case in (("set", 16, 0), ("reset", 16, 0))]


def test_threshold_decks_judge_the_latch_and_prime_only_the_reset_case(tmp_path):
    set_deck, reset_deck = threshold_decks(tmp_path, 0.11)
    assert "meas tran fired max v(xcmp0.q)" in set_deck and "prime" not in set_deck
    assert "meas tran bottom min v(xcmp0.q)" in reset_deck
    assert "Vprime_scale prime_scale 0 0.22" in reset_deck
    stop = model_comparator.TEST_AT + model_comparator.JUDGE_SPAN
    assert f"tran 5e-12 {stop:.4e}" in set_deck
    assert f"tran 5e-12 {stop + model_comparator.PRIME_GAP:.4e}" in reset_deck


def test_threshold_deck_of_a_reset_case_without_its_set_scale_fails(tmp_path):
    with pytest.raises(model_spice.BenchError):
        threshold_decks(tmp_path, None)


def test_decision_figures_add_each_kind_of_latch_path():
    points = {"rise": [(0.01, 200e-12), (0.02, 150e-12)], "fall": [(0.01, 220e-12), (0.03, 160e-12)]}
    found = model_comparator.decision_figures(points, {"rise": 300e-12, "fall": 250e-12})
    assert found["rise"]["delay"] == pytest.approx([500e-12, 450e-12])
    assert found["fall"]["delay"] == pytest.approx([470e-12, 410e-12])
    assert found["fall"]["overdrive"] == [0.01, 0.03]


def test_settled_after_reads_the_last_excursion():
    time = np.arange(0.0, 50e-9, 0.1e-9)
    value = np.where(time < 12e-9, 0.5, 0.6)
    assert model_comparator.settled_after(time, value, 1e-3) == pytest.approx(12e-9, abs=0.11e-9)


def test_holdoff_code_sits_nearest_the_share_of_the_lobe():
    threshold = {"codes": [0, 63], "set": [0.01, 0.2], "reset": [0.01, 0.2]}
    code = model_bench.holdoff_code(threshold, 0.1)
    assert abs(0.01 + code * 0.19 / 63 - 0.045) <= 0.19 / 63 / 2


# ------------------------------------------------------------------------------
# Pattern check
# ------------------------------------------------------------------------------

def check_record(edges, stop=6e-9):
    """out of the pulse run's comparator with the given (time, level) edges."""
    time = np.arange(0.0, stop, 1e-12)
    out = np.zeros_like(time)
    for at, level in edges:
        out[time >= at] = 1.2 * level
    return {"time": time, "v(out_data)": out}


LAUNCHED = [(2.0e-9, "rise"), (3.5e-9, "fall")]


def test_pattern_check_agrees_with_a_comparator_that_decides_as_the_model():
    from test_model import synthetic_blocks
    blocks = synthetic_blocks(1.0, 1.0, tail_end=600e-12)
    record = check_record([(2.0e-9 + 310 * PS, 1), (3.5e-9 + 330 * PS, 0)])
    found = model_bench.pattern_check(blocks, "long", LAUNCHED, record, 1.2)
    assert [level for _, level in found.predicted] == [1, 0]
    assert found.agree and found.largest == pytest.approx(10 * PS, abs=1.5 * PS)


def test_pattern_check_sees_an_added_edge():
    from test_model import synthetic_blocks
    blocks = synthetic_blocks(1.0, 1.0, tail_end=600e-12)
    record = check_record([(2.3e-9, 1), (3.84e-9, 0), (4.5e-9, 1)])
    found = model_bench.pattern_check(blocks, "long", LAUNCHED, record, 1.2)
    assert not found.agree
    assert "levels differ (model 1 0, transistors 1 0 1)" in found.text("long")


def test_rebound_deck_bisects_a_free_latch_on_its_fall(tmp_path):
    conditions = model_spice.Conditions("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h", tmp_path / "n", tmp_path)
    figures = lobe_figures()
    lobes = {"rise": model_comparator.unit_lobe(figures["rise"], figures["lead"])}
    deck = model_comparator.rebound_deck(conditions, 8, lobes, (0.1, 0.6))
    stop = model_comparator.TEST_AT + model_comparator.REBOUND_SPAN
    assert f"meas tran last find v(xcmp0.q) at={stop - model_comparator.STEP:.4e}" in deck
    assert "let low = 0.1" in deck and "let high = 0.6" in deck
    assert "lo lo hi lo lo lo out0" in deck


# ------------------------------------------------------------------------------
# Launch and deskew runs
# ------------------------------------------------------------------------------

def conditions_at(tmp_path):
    return model_spice.Conditions("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h", tmp_path / "n", tmp_path)


def test_launch_and_deskew_decks_hold_their_own_blocks_only(tmp_path):
    launch, launch_vectors = model_timing.launch_deck(conditions_at(tmp_path))
    deskew, deskew_vectors = model_timing.deskew_deck(conditions_at(tmp_path))
    assert "serialiser" in launch and "mux_match" in launch and " deskew\n" not in launch
    assert "Xdeskew edge" in deskew and "serialiser" not in deskew and "mux_match" not in deskew
    stop = model_timing.TIMING_START + model_timing.LAUNCH_STOP
    assert f".tran 2e-11 {stop:.6e} 0 2e-11" in launch.splitlines()
    assert "v(serial)" in launch_vectors and "v(skewed)" in deskew_vectors


def test_every_deck_but_the_flops_steps_its_operating_point(tmp_path):
    conditions = conditions_at(tmp_path)
    assert model_spice.STEPPED_OP in model_timing.launch_deck(conditions)[0].splitlines()
    assert model_spice.STEPPED_OP in model_comparator.rest_deck(conditions).splitlines()
    assert model_spice.STEPPED_OP not in model_timing.flop_deck(conditions)[0].splitlines()


def edge_wave(time, edges, vdd=1.2, ramp=20 * PS):
    """Levels 0 or 1 changed at each (time, level), as ramps of the given length."""
    wave = np.zeros_like(time)
    level = 0
    for at, new in sorted(edges):
        wave += (new - level) * vdd * np.clip((time - at + ramp / 2) / ramp, 0.0, 1.0)
        level = new
    return wave


def write_record(path, time, waves_by_name):
    names = list(waves_by_name)
    rows = [" ".join(["time"] + names)]
    rows += [" ".join(f"{value:.9e}" for value in [t] + [waves_by_name[n][i] for n in names])
             for i, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def timing_records(deskew_rise, deskew_fall):
    """Launch and deskew records with known delays: serialiser 900 / 950 ps, launch stage 150 / 170 ps,
    deskew as given at each code, split 90 ps after a rising and 80 ps after a falling line output.
    Clock edges pass half the supply half a source edge after their start, as the pulse sources do."""
    start, quarter = model_timing.TIMING_START, UI
    time = np.arange(0.0, start + model_timing.LAUNCH_STOP, 1 * PS)
    period = 4 * quarter
    half_edge = model_spice.EDGE / 2
    ph0 = ([(start + half_edge + k * period, 1) for k in range(3)] +
           [(start + half_edge + k * period + period / 2, 0) for k in range(3)])
    ph90 = [(at + quarter, level) for at, level in ph0]
    serial = ([(at + 900 * PS, 1) for at, level in ph90 if level] +
              [(at + 950 * PS, 0) for at, level in ph0 if level and at > start])
    clk = ([(start + half_edge + k * 2 * quarter, 1) for k in range(5)] +
           [(start + half_edge + k * 2 * quarter + quarter, 0) for k in range(5)])
    launch = [(at + (150 if level else 170) * PS, level) for at, level in clk]
    launch_record = {"v(ph0)": edge_wave(time, ph0), "v(ph90)": edge_wave(time, ph90),
                     "v(serial)": edge_wave(time, serial), "v(clk600)": edge_wave(time, clk),
                     "v(launch)": edge_wave(time, launch)}

    slots = len(model_timing.DESKEW_CODES)
    slow_time = np.arange(0.0, start + slots * model_timing.DESKEW_SLOT, 1 * PS)
    edge, skewed, clock, clockb = [], [], [], []
    for index in range(slots):
        rise = start + index * model_timing.DESKEW_SLOT + 0.2e-9
        fall = rise + UI
        edge += [(rise, 1), (fall, 0)]
        skewed += [(rise + deskew_rise[index], 1), (fall + deskew_fall[index], 0)]
        clock += [(rise + deskew_rise[index] + 90 * PS, 1), (rise + deskew_rise[index] + 400 * PS, 0)]
        clockb += [(fall + deskew_fall[index] + 80 * PS, 1), (fall + deskew_fall[index] + 400 * PS, 0)]
    deskew_record = {"v(edge)": edge_wave(slow_time, edge), "v(skewed)": edge_wave(slow_time, skewed),
                     "v(clk)": edge_wave(slow_time, clock), "v(clkb)": edge_wave(slow_time, clockb)}
    return (time, launch_record), (slow_time, deskew_record)


def fake_timing_runs(monkeypatch, records):
    def run(folder, name, text):
        folder.mkdir(parents=True, exist_ok=True)
        time, record = records[name]
        write_record(folder / f"{name}.txt", time, record)
        return ""
    monkeypatch.setattr(model_timing, "run_deck", run)


def test_timing_run_reads_each_delay_from_its_own_record(tmp_path, monkeypatch):
    launch_record, deskew_record = timing_records([700 * PS, 1050 * PS, 1400 * PS], [720 * PS, 1040 * PS, 1390 * PS])
    fake_timing_runs(monkeypatch, {"launch": launch_record, "deskew": deskew_record})
    launch, deskew, split = model_timing.timing_run(conditions_at(tmp_path))
    assert launch["serialiser_rise"] == pytest.approx(900 * PS, abs=0.5 * PS)
    assert launch["serialiser_fall"] == pytest.approx(950 * PS, abs=0.5 * PS)
    assert launch["mux_rise"] == pytest.approx(150 * PS, abs=0.5 * PS)
    assert launch["mux_fall"] == pytest.approx(170 * PS, abs=0.5 * PS)
    assert deskew["rise"] == pytest.approx([700 * PS, 1050 * PS, 1400 * PS], abs=0.5 * PS)
    assert deskew["fall"] == pytest.approx([720 * PS, 1040 * PS, 1390 * PS], abs=0.5 * PS)
    assert split["rise"] == pytest.approx(90 * PS, abs=0.5 * PS)
    assert split["fall"] == pytest.approx(80 * PS, abs=0.5 * PS)


def test_timing_run_fails_on_a_deskew_delay_that_falls_with_code(tmp_path, monkeypatch):
    launch_record, deskew_record = timing_records([700 * PS, 1050 * PS, 1000 * PS], [720 * PS, 1040 * PS, 1390 * PS])
    fake_timing_runs(monkeypatch, {"launch": launch_record, "deskew": deskew_record})
    with pytest.raises(model_spice.BenchError, match="does not rise with code"):
        model_timing.timing_run(conditions_at(tmp_path))


def test_timing_run_fails_without_its_launch_record(tmp_path, monkeypatch):
    launch_record, deskew_record = timing_records([700 * PS, 1050 * PS, 1400 * PS], [720 * PS, 1040 * PS, 1390 * PS])
    time, record = launch_record
    record = {name: wave for name, wave in record.items() if name != "v(serial)"}
    fake_timing_runs(monkeypatch, {"launch": (time, record), "deskew": deskew_record})
    with pytest.raises(Exception, match="serial"):
        model_timing.timing_run(conditions_at(tmp_path))


# ------------------------------------------------------------------------------
# Runs without margins
# ------------------------------------------------------------------------------

def test_an_untrained_channel_is_told_without_margins_where_the_ripple_run_was_left_out():
    from test_model import synthetic_blocks
    blocks = synthetic_blocks()
    with_margins = model_bench.untrained(blocks, "long")
    assert "margin " in with_margins and "lobe side" in with_margins
    del blocks["ripple"]
    without = model_bench.untrained(blocks, "long")
    assert without.endswith("margins not run") and "lobe side" not in without
    assert without.split("not trained codes: ")[0] == with_margins.split("not trained codes: ")[0]


def stub_runs(monkeypatch, made):
    """Every block run of the bench replaced by the figures of the synthetic blocks, each call noted."""
    from test_model import synthetic_blocks
    blocks = synthetic_blocks()

    def stub(name, value):
        def run(*arguments, **options):
            made.append(name)
            return value
        return run

    threshold = dict(blocks["threshold"])
    for module, name, value in (
            (model_pulse, "pulse_run", ({}, None)),
            (model_pulse, "pulse_figures", (blocks["channels"]["long"], [], [])),
            (model_pulse, "superposition_check", {"peak_mv": 1.0, "time_ps": 1.0, "passed": True}),
            (model_pulse, "ripple_run", blocks["ripple"]),
            (model_comparator, "rest_point", {}),
            (model_comparator, "frontend_run", blocks["frontend"]),
            (model_comparator, "trim_step", blocks["trim"]["step"]),
            (model_comparator, "threshold_run", (threshold, {}, blocks["trim"], 0.01)),
            (model_comparator, "rebound_run", [0.3, 0.4]),
            (model_comparator, "holdoff_run", (blocks["holdoff"], {"rise": 1e-10, "fall": 1e-10})),
            (model_comparator, "decision_figures", blocks["decision"]),
            (model_comparator, "cal_run", (blocks["cal"], [])),
            (model_comparator, "settle_run", blocks["settle"]),
            (model_timing, "timing_run", (blocks["launch"], blocks["deskew"], blocks["split"])),
            (model_timing, "flop_window", blocks["flop"]),
            (model_bench, "pattern_check", "checked")):
        monkeypatch.setattr(module, name, stub(name, value))


@pytest.mark.parametrize("margins", [True, False])
def test_the_ripple_run_is_left_out_only_without_margins(tmp_path, monkeypatch, margins):
    made = []
    stub_runs(monkeypatch, made)
    blocks, checks = model_bench.block_figures(conditions_at(tmp_path), ("long", "short"), margins)
    assert ("ripple_run" in made) == margins
    assert ("ripple" in blocks) == margins
    assert "timing_run" in made and "flop_window" in made and made.count("pulse_run") == 2


# ------------------------------------------------------------------------------
# Blanking window of the hold-off run
# ------------------------------------------------------------------------------

def release_wave(edges, stop=3e-9, step=1e-12, vdd=1.2):
    """A release node high at the start that toggles at each time in edges, with 10 ps ramps."""
    time = np.arange(0.0, stop, step)
    level = np.ones_like(time)
    for number, at in enumerate(edges):
        target = 0.0 if number % 2 == 0 else 1.0
        ramp = np.clip((time - at) / 10e-12 + 0.5, 0.0, 1.0)
        level = np.where(time >= at - 5e-12, level + (target - level) * ramp, level)
    return time, vdd * level


def test_blanking_window_is_fall_to_next_rise():
    # a glitch before the test lobe is not the blanking
    time, release = release_wave([0.3e-9, 0.35e-9, 1.0e-9, 1.365e-9])
    assert model_comparator.blanking_window(time, release, 0.6, 0.6e-9) == pytest.approx(365e-12, abs=0.5e-12)


def test_blanking_window_refuses_a_missing_edge():
    time, release = release_wave([1.0e-9])
    with pytest.raises(model_spice.BenchError):
        model_comparator.blanking_window(time, release, 0.6, 0.6e-9)
    time, release = release_wave([])
    with pytest.raises(model_spice.BenchError):
        model_comparator.blanking_window(time, release, 0.6, 0.6e-9)
