# ==============================================================================
# test_model.py           Peak-distortion model on responses with known sums
# ==============================================================================
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kilt import model, model_bench

CASES = Path(__file__).parent / "cases"
STEP = 1e-12
LEAD = 100e-12
UI = model.UI


def shape(lobe, tail, lobe_end=100e-12, tail_end=2000e-12, stop=2400e-12):
    """A lobe of height lobe from launch to lobe_end, then a flat tail to tail_end."""
    offsets = np.arange(-LEAD, stop, STEP)
    values = np.where((offsets >= 0) & (offsets < lobe_end), lobe,
                      np.where((offsets >= lobe_end) & (offsets < tail_end), tail, 0.0))
    return values


def synthetic_blocks(rise_scale=1.0, fall_scale=0.8):
    rise = shape(0.1 * rise_scale, -0.02 * rise_scale)
    fall = shape(-0.1 * fall_scale, 0.02 * fall_scale)
    quiet = np.zeros_like(rise)
    channel = {"grid_step": STEP, "lead": LEAD, "rise": rise.tolist(), "fall": fall.tolist(),
               "aggressor_rise": quiet.tolist(), "aggressor_fall": quiet.tolist(),
               "to_clock_rise": quiet.tolist(), "to_clock_fall": quiet.tolist(),
               "clock_ratio": 1.0, "holdoff_rise": 300e-12, "holdoff_fall": 300e-12,
               "decision_rise": 300e-12, "decision_fall": 300e-12,
               "drive_rise": 400e-12, "drive_fall": 400e-12}
    return {"corner": "tt", "vdd": 1.2, "ui": UI,
            "channels": {"long": channel, "short": copy.deepcopy(channel)},
            "threshold": {"codes": [0, 63], "volts": [0.01, 0.20]},
            "decision": {"overdrive": [0.01, 0.02, 0.05], "delay": [300e-12] * 3,
                         "skew_rise": 0.0, "skew_fall": 0.0},
            "cal": [0] * 16 + [1] * 16,
            "settle": {"cold": 20e-9, "idle": 5e-9},
            "launch": {"serialiser_rise": 160e-12, "serialiser_fall": 160e-12,
                       "mux_rise": 160e-12, "mux_fall": 160e-12},
            "deskew": {"codes": [0, 63], "rise": [100e-12, 100e-12], "fall": [100e-12, 100e-12]},
            "split": {"rise": 0.0, "fall": 0.0},
            "flop": {"setup": 40e-12, "hold": 10e-12},
            "window": {"long": {"low": 0, "high": 63}, "short": {"low": 0, "high": 63}},
            "clock": {"long": {"lost": 25, "tried": {}}, "short": {"lost": 25, "tried": {}}}}


def responses(blocks):
    return model.responses(blocks["channels"]["long"])


# ------------------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------------------

def test_superposition_adds_the_responses_of_each_edge():
    response = responses(synthetic_blocks())
    edges = [(0.0, "rise"), (UI, "fall"), (3 * UI, "rise")]
    times = np.array([50e-12, UI + 50e-12, UI + 500e-12, 3 * UI + 50e-12])
    found = model.superpose(response, edges, times)

    # lobe alone; falling lobe on the rise's tail; both tails; rising lobe on the fall's tail
    expected = [0.1, -0.08 - 0.02, -0.02 + 0.016, 0.1 + 0.016 + 0.0]
    assert found == pytest.approx(expected, abs=1e-9)


def test_nrz_edges_follow_the_bit_changes():
    edges = model.nrz_edges([0, 1, 1, 0, 1], 0.0, UI, "")
    assert [kind for _, kind in edges] == ["rise", "fall", "rise"]
    assert [at for at, _ in edges] == pytest.approx([UI, 3 * UI, 4 * UI])


# ------------------------------------------------------------------------------
# Peak distortion
# ------------------------------------------------------------------------------

def test_tail_span_covers_the_tail():
    assert model.tail_span_ui(responses(synthetic_blocks())) == 3


def test_run_histories_stay_within_the_span():
    histories = model.run_histories(3)
    assert () in histories and (1, 1, 1) in histories and (3,) in histories
    assert all(sum(history) <= 3 for history in histories)
    assert len(histories) == 8


def test_peak_distortion_of_a_known_pulse():
    response = responses(synthetic_blocks())
    holdoff = {"rise": 300e-12, "fall": 300e-12}
    found = model.peak_distortion(response, holdoff, UI)

    # the weaker falling lobe alone is the smallest; a rise after a fall gains its tail
    assert found.smallest_lobe == pytest.approx(0.08, abs=1e-9)
    assert found.lobe_range["rise"][0] == pytest.approx(0.1 + 0.016 - 0.02, abs=1e-9)
    assert found.lobe_range["rise"][1] == pytest.approx(0.1 + 0.016, abs=1e-9)

    # a rise one UI after a fall and two after a rise: both rise tails outweigh the fall's
    assert found.largest_tail == pytest.approx(0.02 + 0.02 - 0.016, abs=1e-9)


@pytest.mark.parametrize("rise_scale, fall_scale", [(1.0, 0.8), (0.8, 1.0)])
def test_worst_lobe_and_tail_are_found_in_either_order(rise_scale, fall_scale):
    response = responses(synthetic_blocks(rise_scale, fall_scale))
    found = model.peak_distortion(response, {"rise": 300e-12, "fall": 300e-12}, UI)
    weaker = "rise" if rise_scale < fall_scale else "fall"
    assert found.smallest_lobe == pytest.approx(0.08, abs=1e-9)
    assert found.lobe_range[weaker][0] == pytest.approx(0.08, abs=1e-9)
    assert found.largest_tail == pytest.approx(0.024, abs=1e-9)


def test_a_longer_holdoff_hides_no_tail_that_outlasts_it():
    response = responses(synthetic_blocks())
    short = model.peak_distortion(response, {"rise": 300e-12, "fall": 300e-12}, UI)
    long = model.peak_distortion(response, {"rise": 2100e-12, "fall": 2100e-12}, UI)
    assert long.largest_tail < short.largest_tail


def test_crosstalk_bound_sums_a_neighbours_history():
    blocks = synthetic_blocks()
    blocks["channels"]["long"]["aggressor_rise"] = (np.array(blocks["channels"]["long"]["rise"]) * 0.1).tolist()
    blocks["channels"]["long"]["aggressor_fall"] = (np.array(blocks["channels"]["long"]["fall"]) * 0.1).tolist()
    response = model.responses(blocks["channels"]["long"])
    # lobe 10 mV plus the 2 mV tails of the two earlier UIs that still reach it
    assert model.crosstalk_bound(response, ("aggressor_rise",), UI) == pytest.approx(0.01 + 2 * 0.002, abs=1e-9)


# ------------------------------------------------------------------------------
# Comparator fits
# ------------------------------------------------------------------------------

def test_threshold_is_linear_between_and_beyond_the_codes():
    blocks = synthetic_blocks()
    blocks["threshold"] = {"codes": [16, 48], "volts": [0.05, 0.13]}
    assert model.threshold_volts(blocks, [16, 32, 48]) == pytest.approx([0.05, 0.09, 0.13])
    assert model.threshold_volts(blocks, [0, 63]) == pytest.approx([0.01, 0.1675])


def test_decision_delay_follows_the_inverse_overdrive():
    blocks = synthetic_blocks()
    overdrive = [0.005, 0.01, 0.04]
    blocks["decision"] = {"overdrive": overdrive, "delay": [200e-12 + 1e-12 / v for v in overdrive],
                          "skew_rise": 0.0, "skew_fall": 30e-12}
    assert model.decision_delay(blocks, 0.02) == pytest.approx(250e-12, abs=1e-15)
    assert model.decision_delay(blocks, 0.02, "fall") == pytest.approx(280e-12, abs=1e-15)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def test_synthetic_blocks_pass_the_checks():
    model.check_blocks(synthetic_blocks())


def test_a_short_channel_not_run_passes_the_checks_and_a_long_one_fails():
    blocks = synthetic_blocks()
    blocks["channels"]["short"] = {"not_run": True}
    model.check_blocks(blocks)
    blocks["channels"]["short"] = {"not_run": "yes"}
    with pytest.raises(model.ModelError, match="short channel lacks"):
        model.check_blocks(blocks)
    blocks = synthetic_blocks()
    blocks["channels"]["long"] = {"not_run": True}
    with pytest.raises(model.ModelError, match="long channel lacks"):
        model.check_blocks(blocks)


@pytest.mark.parametrize("names, pulsed", [(("long",), ["long"]), (("short",), ["long", "short"]),
                                           (("long", "short"), ["long", "short"])])
def test_block_runs_pulse_only_the_channels_asked_for_and_the_long_one(tmp_path, monkeypatch, names, pulsed):
    synthetic = synthetic_blocks()
    conditions = model_bench.Conditions("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h", tmp_path / "n", tmp_path)
    made = []

    class Parameters:
        def k(self, first, second):
            return 0.5

    def pulse_run(conditions, name):
        made.append(name)
        return name, Parameters()

    def pulse_figures(name, vdd):
        part = {key: value for key, value in synthetic["channels"][name].items()
                if not key.startswith(("holdoff", "clock_ratio"))}
        return part, [], None, None

    window = model_bench.Window(16, 24, {16: (0, 0), 24: (0, 0)})
    clock = model_bench.Window(None, 30, {30: (0, 0)})
    monkeypatch.setattr(model_bench, "pulse_run", pulse_run)
    monkeypatch.setattr(model_bench, "pulse_figures", pulse_figures)
    monkeypatch.setattr(model_bench, "cal_run", lambda conditions: (synthetic["cal"], dict(synthetic["settle"])))
    monkeypatch.setattr(model_bench, "window_run", lambda *args, **options: (window, clock))
    monkeypatch.setattr(model_bench, "threshold_run", lambda *args: (
        [(0.05, 1.0), (0.15, 1.0)], [(16, 0.1, 0.08, 300e-12), (24, 0.2, 0.2, 280e-12), (16, 0.3, 0.3, 250e-12)]))
    monkeypatch.setattr(model_bench, "holdoff_run", lambda *args: (
        {(short, edge): 400e-12 for short in (0, 1) for edge in ("rise", "fall")}, {"rise": 0.0, "fall": 1e-12}))
    monkeypatch.setattr(model_bench, "timing_run", lambda conditions: (
        synthetic["launch"], synthetic["deskew"], synthetic["split"]))
    monkeypatch.setattr(model_bench, "flop_window", lambda conditions, source: synthetic["flop"])
    blocks = model_bench.block_figures(conditions, names=names)
    assert made == pulsed
    for name in ("long", "short"):
        if name in pulsed:
            assert blocks["channels"][name]["holdoff_rise"] == 400e-12
        else:
            assert blocks["channels"][name] == {"not_run": True}


def test_garbled_block_file_fails():
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_blocks(CASES / "model_blocks_garbled.json")


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no block figures"):
        model.load_blocks(tmp_path / "blocks.json")


@pytest.mark.parametrize("path, value, message", [
    (("settle",), None, "lack settle"),
    (("channels", "long", "holdoff_rise"), None, "lacks holdoff_rise"),
    (("channels", "short", "rise"), [0.1, "x"], "must be a finite number|at least"),
    (("threshold", "volts"), [0.05, math.nan], "finite"),
    (("flop", "setup"), "40p", "finite number"),
    (("cal",), [0] * 31, "32 outputs"),
])
def test_missing_or_garbled_figure_fails(path, value, message):
    blocks = synthetic_blocks()
    target = blocks
    for key in path[:-1]:
        target = target[key]
    if value is None:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    with pytest.raises(model.ModelError, match=message):
        model.check_blocks(blocks)


# ------------------------------------------------------------------------------
# Lane table
# ------------------------------------------------------------------------------

def test_table_of_a_known_case(tmp_path):
    blocks = synthetic_blocks()
    path = model.write_table(blocks, "long", tmp_path / "lane_tt_long.hex")
    lines = path.read_text().splitlines()
    assert lines[0] == "// generated by kilt/model.py from the block runs at tt, long channel; do not edit"
    table = model.read_table(path)
    assert len(table) == 0x1084

    # open where 24 mV of tail < threshold < 80 mV of lobe: codes 5 to 23
    threshold = lambda th: 0.01 + th * 0.19 / 63
    assert threshold(4) < 0.024 < threshold(5) and threshold(23) < 0.08 < threshold(24)
    for th, deskew, expected in ((4, 10, 0), (5, 10, 1), (23, 63, 1), (24, 0, 0), (12, 0, 1)):
        assert table[th * 64 + deskew] == expected

    # the clock's falling lobe, 80 mV less the rise a UI back plus the fall two UI
    # back, is 84 mV, so edges are lost from threshold code 25 up
    assert table[0x1000 + 12] == 1 and table[0x1000 + 24] == 1
    assert table[0x1000 + 25] == 0 and table[0x1000 + 63] == 0

    assert [table[0x1040 + code] for code in (0, 15, 16, 31)] == [0, 0, 1, 1]
    assert [table[0x1060 + code] for code in (0, 15, 16, 31)] == [0, 0, 1, 1]
    assert table[0x1080] == 3 and table[0x1081] == 1 and table[0x1083] == 0


def test_table_reader_refuses_data_before_an_address(tmp_path):
    path = tmp_path / "bad.hex"
    path.write_text("// generated\n01 02\n")
    with pytest.raises(model.ModelError, match="before an address"):
        model.read_table(path)


def test_centre_codes_sit_inside_the_open_region():
    blocks = synthetic_blocks()
    codes = model.centre_codes(blocks, "long")
    assert 5 <= codes["th_data"] <= 23
    assert model.data_ok_table(blocks, "long")[codes["th_data"], codes["deskew"]] == 1


# ------------------------------------------------------------------------------
# Comparator window from the pattern run
# ------------------------------------------------------------------------------

def line(code):
    return 0.01 + code * 0.19 / 63


def judged(blocks):
    distortion = model.peak_distortion(responses(blocks), {"rise": 300e-12, "fall": 300e-12})
    return model.judged_limits(blocks, "long", distortion)


def test_judged_limits_take_the_window_ends_where_they_are_worse():
    blocks = synthetic_blocks()
    blocks["window"]["long"] = {"low": 12, "high": 20}
    lobe, tail = judged(blocks)
    assert tail == pytest.approx(line(11.5))        # 44.7 mV, above the input's 24 mV
    assert lobe == pytest.approx(line(20.5))        # 71.8 mV, below the input's 80 mV


def test_judged_limits_keep_the_input_figures_where_they_are_worse():
    blocks = synthetic_blocks()
    blocks["window"]["long"] = {"low": 5, "high": 30}
    lobe, tail = judged(blocks)
    assert line(4.5) < 0.024 and line(30.5) > 0.08
    assert tail == pytest.approx(0.024) and lobe == pytest.approx(0.08)


def test_judged_limits_at_the_ends_of_the_code_range_are_the_input_figures():
    blocks = synthetic_blocks()
    lobe, tail = judged(blocks)
    assert tail == pytest.approx(0.024) and lobe == pytest.approx(0.08)


def test_table_opens_only_inside_the_judged_window():
    blocks = synthetic_blocks()
    blocks["window"]["long"] = {"low": 12, "high": 20}
    rows = np.nonzero(model.data_ok_table(blocks, "long").any(axis=1))[0]
    assert rows[0] == 12 and rows[-1] == 20


def test_no_working_code_opens_nothing_and_gives_no_margin():
    blocks = synthetic_blocks()
    blocks["window"]["long"] = {"low": None, "high": None}
    assert not model.data_ok_table(blocks, "long").any()
    with pytest.raises(model.ModelError, match="no threshold code works"):
        model.margins(blocks, "long", {"th_data": 16, "th_clock": 8, "deskew": 32})


def test_voltage_margin_uses_the_judged_tail():
    blocks = synthetic_blocks()
    blocks["window"]["long"] = {"low": 12, "high": 63}
    found = model.margins(blocks, "long", {"th_data": 16, "th_clock": 8, "deskew": 32})
    noise = model.Q_1E12 * model.NOISE_RMS
    tail = line(16) - line(11.5) * (1 + model.SUPPLY_RIPPLE) - model.OFFSET_RESIDUAL - noise
    assert found.tail_mv == pytest.approx(tail * 1e3, abs=1e-6)
    assert found.judged_tail_mv == pytest.approx(line(11.5) * 1e3)
    assert found.largest_tail_mv == pytest.approx(24.0, abs=1e-6)


@pytest.mark.parametrize("window", [{"low": 20, "high": 12}, {"low": -1, "high": 12}, {"low": "12", "high": 20},
                                    {"low": True, "high": 20}, {"low": 12, "high": None}, {"low": 12},
                                    {"low": 12, "high": 64}])
def test_garbled_window_fails(window):
    blocks = synthetic_blocks()
    blocks["window"]["long"] = window
    with pytest.raises(model.ModelError, match="window.long"):
        model.check_blocks(blocks)


def test_clock_modes_follow_the_toggle_run():
    blocks = synthetic_blocks()
    blocks["clock"]["long"] = {"lost": 40, "tried": {"8": [2, 3], "12": [0, 0], "39": [0, 0], "40": [0, 2]}}
    modes = model.clock_mode_table(blocks, "long")
    assert list(modes[[0, 8, 9, 12, 39, 40, 63]]) == [2, 2, 1, 1, 1, 0, 0]
    assert model.trained_clock_code(modes) == 20


def test_clock_edges_added_where_edges_are_lost_are_no_tail():
    blocks = synthetic_blocks()
    blocks["clock"]["long"] = {"lost": 40, "tried": {"8": [2, 3], "12": [0, 0], "39": [0, 0], "40": [1, 6],
                                                     "44": [2, 8]}}
    modes = model.clock_mode_table(blocks, "long")
    assert list(modes[[0, 8, 9, 20, 39, 40, 63]]) == [2, 2, 1, 1, 1, 0, 0]
    blocks["clock"]["long"]["tried"]["39"] = [1, 0]
    modes = model.clock_mode_table(blocks, "long")
    assert list(modes[[8, 20, 39, 40]]) == [2, 2, 2, 0]


def test_clock_modes_keep_the_input_tail_below_the_toggle_run():
    blocks = synthetic_blocks()
    blocks["channels"]["long"]["holdoff_rise"] = blocks["channels"]["long"]["holdoff_fall"] = 50e-12
    tail = model.clock_path(blocks, "long").tail
    modes = model.clock_mode_table(blocks, "long")
    highest = max(code for code in range(64) if line(code) <= tail)
    assert modes[highest] == 2 and modes[highest + 1] == 1 and modes[25] == 0


def test_a_holdoff_longer_than_the_ui_leaves_no_clock_tail():
    blocks = synthetic_blocks()
    blocks["channels"]["long"]["holdoff_rise"] = blocks["channels"]["long"]["holdoff_fall"] = 950e-12
    assert model.clock_path(blocks, "long").tail == 0.0
    blocks["channels"]["long"]["holdoff_fall"] = 50e-12
    assert model.clock_path(blocks, "long").tail > 0.01


def test_no_clock_code_gives_no_clock():
    blocks = synthetic_blocks()
    blocks["clock"]["long"] = {"lost": None, "tried": {"24": [1, 1]}}
    assert not model.clock_mode_table(blocks, "long").any()


@pytest.mark.parametrize("clock", [{"tried": {}}, {"lost": 0}, {"lost": 65}, {"lost": "40"},
                                   {"lost": 40, "tried": {"x": [0, 0]}}, {"lost": 40, "tried": {"8": [1]}}])
def test_garbled_clock_run_fails(clock):
    blocks = synthetic_blocks()
    blocks["clock"]["long"] = clock
    with pytest.raises(model.ModelError, match="clock.long"):
        model.check_blocks(blocks)


def test_table_waits_for_the_judged_settling():
    blocks = synthetic_blocks()
    blocks["settle"] = {"cold": 41e-9, "idle": 5e-9, "judged": 4 * model.WORD_CLOCK}
    text = model.table_text(blocks, "long", model.data_ok_table(blocks, "long"),
                            model.clock_mode_table(blocks, "long"), 7)
    parameters = text.split("@1080")[1].split()[:3]
    assert parameters == ["07", "04", "07"]


# ------------------------------------------------------------------------------
# Margins and opposite corners
# ------------------------------------------------------------------------------

def test_voltage_margin_subtracts_every_line():
    blocks = synthetic_blocks()
    codes = {"th_data": 16, "th_clock": 8, "deskew": 32}
    found = model.margins(blocks, "long", codes)
    threshold = 0.01 + 16 * 0.19 / 63
    noise = model.Q_1E12 * model.NOISE_RMS
    lobe = 0.08 * (1 - model.SUPPLY_RIPPLE) - threshold - model.OFFSET_RESIDUAL - noise
    tail = threshold - 0.024 * (1 + model.SUPPLY_RIPPLE) - model.OFFSET_RESIDUAL - noise
    assert found.lobe_mv == pytest.approx(lobe * 1e3, abs=1e-6)
    assert found.tail_mv == pytest.approx(tail * 1e3, abs=1e-6)
    assert found.mv == pytest.approx(min(lobe, tail) * 1e3, abs=1e-6)


def test_opposite_pair_takes_each_side_from_its_own_run():
    slow = synthetic_blocks(1.0, 1.0)
    fast = synthetic_blocks(0.5, 0.5)
    slow["corner"], fast["corner"] = "slow", "fast"
    fast["channels"]["long"]["holdoff_rise"] = 250e-12
    paired = model.pair_blocks(slow, fast)
    assert paired["channels"]["long"]["rise"] == slow["channels"]["long"]["rise"]
    assert paired["channels"]["long"]["holdoff_rise"] == 250e-12
    assert paired["corner"] == "slow transmitter, fast receiver"


# ------------------------------------------------------------------------------
# Bench helpers
# ------------------------------------------------------------------------------


def test_lobe_corners_follow_the_wave_within_tolerance():
    offsets = np.arange(0.0, 1e-9, 2e-12)
    values = np.exp(-offsets / 200e-12) * np.sin(offsets / 50e-12)
    kept = model_bench._corners(offsets, values, 2e-3)
    assert kept[0] == 0 and kept[-1] == offsets.size - 1
    assert len(kept) < offsets.size // 4
    rebuilt = np.interp(offsets, offsets[kept], values[kept])
    assert np.max(np.abs(rebuilt - values)) <= 2e-3


def test_echoed_values_are_read_in_order_and_a_missing_one_fails():
    log = "try_0 = 0.2\nnoise line\ntry_0 = 0.1\nlow_0 = 5e-2\n"
    found = model_bench.echoed(log, ["try_0", "low_0"], "test")
    assert found["try_0"] == [0.2, 0.1] and found["low_0"] == [0.05]
    with pytest.raises(model_bench.BenchError, match="high_0"):
        model_bench.echoed(log, ["high_0"], "test")


def test_operating_point_keeps_node_voltages_only():
    log = "Doing analysis at TEMP = 25\nvdd#branch = -1e-3\nxcmp0.gp = 6.5e-01\nout0 = 1.2\n"
    assert model_bench.operating_point(log) == {"xcmp0.gp": 0.65, "out0": 1.2}
    with pytest.raises(model_bench.BenchError):
        model_bench.operating_point("nothing here\n")


SOLUTION_LOG = """Note: Starting source stepping
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xcmp.q                             1.02942e-07
xcmp.xs1r.dt                                 0
vdd#branch                        -2.59845e-08


No. of Data Rows : 2060
xcmp.late                                  0.9
"""


def test_initial_solution_keeps_the_table_node_voltages_only():
    found = model_bench.initial_solution(SOLUTION_LOG)
    assert found == {"vdd": 1.2, "xcmp.q": 1.02942e-07, "xcmp.xs1r.dt": 0.0}


@pytest.mark.parametrize("log", ["", "Initial Transient Solution\n\nNode Voltage\n", SOLUTION_LOG.replace("Initial", "Final")])
def test_a_log_without_an_initial_solution_seeds_nothing(log):
    assert model_bench.initial_solution(log) == {}


def test_pattern_runs_after_the_first_are_seeded_with_its_solution(tmp_path, monkeypatch):
    blocks = synthetic_blocks()
    conditions = model_bench.Conditions("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path)
    _, _, found, _ = model_bench.pattern_wave(blocks["channels"]["long"])
    decks = []

    def fake_run(folder, name, text):
        decks.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        out_time, out = out_wave(decisions_at(found))
        rows = ["time v(out)"] + [f"{t:.6e} {v:.4f}" for t, v in zip(out_time[::20], out[::20])]
        (folder / "out.txt").write_text("\n".join(rows) + "\n")
        return SOLUTION_LOG

    monkeypatch.setattr(model_bench, "run_deck", fake_run)
    judge = model_bench.pattern_judge(conditions, "long", blocks["channels"]["long"])
    assert judge(20) == (0, 0) and judge(24) == (0, 0)
    assert ".nodeset" not in decks[0]
    seeded = [line for line in decks[1].splitlines() if line.startswith(".nodeset")]
    assert seeded == [".nodeset v(vdd)=1.2", ".nodeset v(xcmp.q)=1.02942e-07", ".nodeset v(xcmp.xs1r.dt)=0"]
    assert decks[1].index(".nodeset") < decks[1].index(".control")


def test_threshold_scales_are_altered_sources_without_a_reset(tmp_path):
    conditions = model_bench.Conditions("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h", tmp_path / "n", tmp_path)
    lobe = model_bench.unit_lobe(synthetic_blocks()["channels"]["long"]["rise"])
    prime = synthetic_blocks()["channels"]["long"]["fall"]
    text = model_bench.comparator_deck(conditions, (16, 48), lobe, model_bench.test_time(), prime, 0.4,
                                       nodeset={"xcmp0.q": 0.0})
    lines = [line.strip() for line in text.splitlines()]
    assert "reset" not in lines and not any(line.startswith("alterparam") for line in lines)
    assert "Vscale0 scale0 0 0.05" in lines and "Vscale1 scale1 0 0.05" in lines
    assert "alter @vscale0[dc] = $&try_0" in lines and "alter @vscale1[dc] = $&try_1" in lines
    assert any(line.startswith("Bp1 ") and "v(scale1)*v(lobe)" in line for line in lines)
    loop = lines.index("while iteration < 7")
    assert lines.index("alter @vscale1[dc] = $&try_1") < lines.index(next(l for l in lines[loop:] if l.startswith("tran ")))


def test_pattern_checks_of_a_known_pattern():
    launches = [(10e-9, 1), (11e-9, -1), (16e-9, 1)]
    checks = model_bench.pattern_checks(launches, 30e-9, max_delay=2e-9)
    margin = model_bench.CHECK_MARGIN
    assert [(kind, level) for _, kind, _, _, level in checks] == [
        ("window", 1), ("window", 0), ("gap", 0), ("window", 1)]
    windows = [check for check in checks if check[1] == "window"]
    assert [(start, end) for _, _, start, end, _ in windows] == [
        (10e-9, pytest.approx(12e-9 + margin)), (11e-9, pytest.approx(13e-9 + margin)),
        (16e-9, pytest.approx(18e-9 + margin))]
    gaps = [check for check in checks if check[1] == "gap"]
    assert [(start, end) for _, _, start, end, _ in gaps] == [(pytest.approx(13e-9), 16e-9)]
    assert [check[0] for check in checks] == sorted(check[0] for check in checks)
    assert all(check[0] == check[3] for check in checks)


def test_checks_past_the_stop_are_dropped():
    checks = model_bench.pattern_checks([(10e-9, 1), (11e-9, -1)], 12.5e-9, max_delay=2e-9)
    assert [check[1:3] for check in checks] == [("window", 10e-9)]


def test_checked_run_pauses_on_the_time_node_and_tests_each_side():
    checks = [(1e-9, "window", 0.5e-9, 1e-9, 1), (2e-9, "window", 1.5e-9, 2e-9, 0),
              (3e-9, "gap", 2e-9, 3e-9, 1), (4e-9, "gap", 3e-9, 4e-9, 0)]
    lines = [line.strip() for line in model_bench.checked_run(checks, 1.2)]
    assert [line for line in lines if line.startswith("stop")] == [
        f"stop when v(elapsed) > {at:.6e}" for at in (1e-9, 2e-9, 3e-9, 4e-9)]
    assert not any("when time" in line for line in lines)
    assert lines.count("run") == 1 and lines.count("resume") == 4
    tests = [line for line in lines if line.startswith("if seen")]
    assert tests == ["if seen lt 0.6", "if seen gt 0.6", "if seen lt 0.6", "if seen gt 0.6"]
    seen = [line for line in lines if line.startswith("let seen")]
    assert seen[0].startswith("let seen = vecmax") and seen[1].startswith("let seen = vecmin")
    assert seen[2].startswith("let seen = vecmin") and seen[3].startswith("let seen = vecmax")
    assert lines[-2:] == ["echo stopped_early = $&failed", "echo stopped_at = $&stopped_at"]


def checked_judge(tmp_path, monkeypatch, out_edges, log, stop=None):
    blocks = synthetic_blocks()
    conditions = model_bench.Conditions("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path)
    decks = []

    def fake_run(folder, name, text):
        decks.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        out_time, out = out_wave(out_edges, stop=stop)
        rows = ["time v(out)"] + [f"{t:.6e} {v:.4f}" for t, v in zip(out_time[::20], out[::20])]
        (folder / "out.txt").write_text("\n".join(rows) + "\n")
        return log

    monkeypatch.setattr(model_bench, "run_deck", fake_run)
    judge = model_bench.pattern_judge(conditions, "long", blocks["channels"]["long"], stop_early=True)
    return judge, decks


def test_a_stopped_run_counts_its_errors_up_to_the_stop(tmp_path, monkeypatch):
    _, _, found, first = launches()
    at = found[0][0] + 2.1e-9
    log = f"stopped_early = 1\nstopped_at = {at:.6e}\n"
    judge, decks = checked_judge(tmp_path, monkeypatch, [(1e-9, 1), (2e-9, -1)], log, stop=at + 0.2e-9)
    added, lost = judge.verdict(25)
    assert lost >= 1 and judge.stopped == {25}
    assert "Velapsed elapsed 0 pwl(0 0 1 1)" in decks[0] and "stop when v(elapsed)" in decks[0]


def test_a_run_that_did_not_stop_is_judged_whole(tmp_path, monkeypatch):
    _, _, found, _ = launches()
    judge, decks = checked_judge(tmp_path, monkeypatch, decisions_at(found), "stopped_early = 0\nstopped_at = 0\n")
    assert judge.verdict(20) == (0, 0) and judge.stopped == set()
    assert judge(21) == (0, 0) and "stop when" not in decks[1]


def test_a_stop_without_its_record_or_its_echo_fails(tmp_path, monkeypatch):
    _, _, found, _ = launches()
    at = found[3][0]
    log = f"stopped_early = 1\nstopped_at = {at:.6e}\n"
    judge, _ = checked_judge(tmp_path, monkeypatch, decisions_at(found)[:2], log, stop=at - 1e-9)
    with pytest.raises(model_bench.BenchError, match="before its stop"):
        judge.verdict(25)
    judge, _ = checked_judge(tmp_path, monkeypatch, decisions_at(found), "stopped_early = garbled\n")
    with pytest.raises(model_bench.BenchError, match="stopped_early"):
        judge.verdict(25)


def test_a_stop_that_the_judge_finds_clean_reruns_the_whole_pattern(tmp_path, monkeypatch):
    _, _, found, _ = launches()
    at = found[-1][0] + 2.1e-9
    log = f"stopped_early = 1\nstopped_at = {at:.6e}\n"
    judge, decks = checked_judge(tmp_path, monkeypatch, decisions_at(found), log)
    assert judge.verdict(22) == (0, 0) and judge.stopped == set()
    assert len(decks) == 2 and "stop when" in decks[0] and "stop when" not in decks[1]


def test_only_the_end_searches_take_the_verdict():
    calls, ending = [], []
    judge = window_judge(16, 24, calls)

    def verdict(code):
        ending.append(code)
        return judge(code)
    judge.verdict = verdict
    window = model_bench.search_window(judge, 40)
    assert (window.low, window.high) == (16, 24)
    gallop = [code for code in calls if code not in ending]
    assert gallop[0] == 40 and all(code not in ending for code in gallop)
    assert ending and set(window.tried) == set(calls)


def test_fallback_codes_skip_a_run_stopped_at_its_first_error():
    window = {"low": None, "high": None, "tried": {"8": [0, 1], "9": [0, 2], "12": [0, 8]}, "stopped": [8]}
    assert model_bench.fallback_codes(window) == (9, 9 + model_bench.FALLBACK_SPAN)
    assert "8 adds 0 and loses 1 before its run stopped, 9 adds 0 and loses 2," in model_bench._tried(window)


@pytest.mark.parametrize("body, form", [
    ("XWW fire_n held_n window vdd vss comparator_nand2\n", "window"),
    ("* the window comment\nXBS reset recent_low go_set vdd vss nor\nXBR set recent_high go_reset vdd vss nor\n",
     "release"),
])
def test_holdoff_form_is_read_from_the_netlist(tmp_path, body, form):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt comparator inp inn en\n" + body + ".ends comparator\n")
    assert model_bench.holdoff_form(path) == form


def test_holdoff_form_fails_without_either_net(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt comparator inp inn en\n* window in a comment only\n.ends comparator\n")
    with pytest.raises(model_bench.BenchError, match="neither"):
        model_bench.holdoff_form(path)


def test_code_nodes_are_most_significant_bit_first():
    assert model_bench.code_nodes(0b100110, 6) == "hi lo lo hi hi lo"


def test_launches_ignore_the_undershoot_after_a_pulse():
    time = np.arange(0.0, 4e-9, 1e-12)
    drive = np.zeros_like(time)
    drive[(time > 1.0e-9) & (time < 1.12e-9)] = 1.1          # rising pulse
    drive[(time > 1.14e-9) & (time < 1.2e-9)] = -0.6         # undershoot as leg B switches
    drive[(time > 3.0e-9) & (time < 3.12e-9)] = -1.1         # falling pulse
    rising, falling = model_bench.launches(time, drive, 1.14)
    assert rising == pytest.approx([1.0e-9], abs=2e-12)
    assert falling == pytest.approx([3.0e-9], abs=2e-12)


# ------------------------------------------------------------------------------
# Pattern runs
# ------------------------------------------------------------------------------

def window_judge(low, high, calls):
    """A comparator whose codes low to high work; below, tails add an edge and lose the next."""
    def judge(code):
        calls.append(code)
        if code < low:
            return 2, 1
        return 0, int(code > high)
    return judge


@pytest.mark.parametrize("start", [0, 10, 16, 20, 24, 40, 63])
def test_window_search_finds_both_ends_from_any_start(start):
    calls = []
    window = model_bench.search_window(window_judge(16, 24, calls), start)
    assert (window.low, window.high) == (16, 24)
    assert len(calls) == len(set(calls)) <= 14
    assert window.tried[15] == (2, 1) and window.tried[25] == (0, 1)


def test_window_search_finds_a_one_code_window():
    window = model_bench.search_window(window_judge(37, 37, []), 24)
    assert (window.low, window.high) == (37, 37)


def test_window_search_with_no_working_code():
    calls = []
    window = model_bench.search_window(window_judge(30, 29, calls), 24)
    assert window.low is None and window.high is None
    assert 29 in window.tried and 30 in window.tried


def test_window_search_takes_a_code_that_adds_and_loses_as_below():
    def judge(code):
        return (1, 1) if code < 40 else (0, 0)
    window = model_bench.search_window(judge, 24)
    assert (window.low, window.high) == (40, 63)


def out_wave(edges, vdd=1.2, start_high=False, stop=None):
    """Comparator output switching at each (time, direction), 10 ps edges."""
    stop = stop or edges[-1][0] + 5e-9
    time = np.arange(0.0, stop, 5e-12)
    out = np.full_like(time, vdd if start_high else 0.0)
    for at, direction in edges:
        out[time >= at] = vdd if direction > 0 else 0.0
    return time, out


def launches():
    part = synthetic_blocks()["channels"]["long"]
    return model_bench.pattern_wave(part)


def test_pattern_wave_launches_follow_the_bit_changes():
    time, volts, found, first = launches()
    bits = (0,) + model_bench.JUDGED_BITS
    changes = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    assert len(found) == len(changes) == 12
    assert found[0] == (pytest.approx(first), 1) and found[1] == (pytest.approx(first + UI), -1)
    assert first == pytest.approx(model_bench.PRIME_AT + model_bench.PRIME_GAP * UI)
    # the prime's falling lobe, -80 mV, then the first rising lobe of +100 mV
    assert volts[np.searchsorted(time, model_bench.PRIME_AT + 50e-12)] == pytest.approx(-0.08)
    assert volts[np.searchsorted(time, first + 50e-12)] == pytest.approx(0.1)


def decisions_at(found, delay=0.7e-9):
    return [(at + delay, direction) for at, direction in found]


def test_pattern_judged_clean_and_after_a_set_start():
    time, _, found, first = launches()
    prime = [(model_bench.PRIME_AT + 0.7e-9, -1)]
    clean = out_wave(decisions_at(found))
    assert model_bench.judge_pattern(*clean, 1.2, found, first) == (0, 0)
    # the latch came up set; the prime lobe resets it, and start-up edges are not judged
    started = out_wave([(3e-9, 1), (5e-9, -1), (8e-9, 1)] + prime + decisions_at(found))
    assert model_bench.judge_pattern(*started, 1.2, found, first) == (0, 0)


def test_pattern_judged_with_a_tail_after_the_prime_and_a_stuck_latch():
    time, _, found, first = launches()
    tail = out_wave([(model_bench.PRIME_AT + 1.5e-9, 1)] + decisions_at(found)[1:])
    assert model_bench.judge_pattern(*tail, 1.2, found, first)[0] >= 1
    stuck = out_wave(decisions_at(found)[1:], start_high=True)
    assert model_bench.judge_pattern(*stuck, 1.2, found, first)[1] >= 1


def test_pattern_judged_with_an_added_and_a_lost_edge():
    time, _, found, first = launches()
    edges = decisions_at(found)
    added = out_wave(sorted(edges + [(edges[1][0] + 1.0e-9, 1), (edges[1][0] + 1.1e-9, -1)]))
    assert model_bench.judge_pattern(*added, 1.2, found, first) == (2, 0)
    lost = out_wave(edges[:4] + edges[6:])
    assert model_bench.judge_pattern(*lost, 1.2, found, first) == (0, 2)


def test_clock_toggles_may_lose_lobes_only_in_the_lead_in():
    part = synthetic_blocks()["channels"]["long"]
    time, _, found, first = model_bench.pattern_wave(part, model_bench.CLOCK_BITS)
    edges = decisions_at(found)
    started = out_wave(edges[2:])
    lead_in = model_bench.LEAD_IN
    assert model_bench.judge_pattern(*started, 1.2, found, first, lead_in) == (0, 0)
    assert model_bench.judge_pattern(*started, 1.2, found, first) == (0, 2)
    late = out_wave(edges[:lead_in + 1] + edges[lead_in + 3:])
    assert model_bench.judge_pattern(*late, 1.2, found, first, lead_in) == (0, 2)


def test_pattern_run_retries_a_trapped_step_and_fails_on_other_errors(tmp_path, monkeypatch):
    blocks = synthetic_blocks()
    conditions = model_bench.Conditions("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path)
    time, volts, found, first = model_bench.pattern_wave(blocks["channels"]["long"])
    decks = []

    def fake_run(folder, name, text):
        decks.append((name, text))
        if len(decks) == 1:
            raise model_bench.BenchError("ngspice failed: doAnalyses: TRAN:  Timestep too small")
        folder.mkdir(parents=True, exist_ok=True)
        out_time, out = out_wave(decisions_at(found))
        rows = ["time v(out)"] + [f"{t:.6e} {v:.4f}" for t, v in zip(out_time[::20], out[::20])]
        (folder / "out.txt").write_text("\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(model_bench, "run_deck", fake_run)
    judge = model_bench.pattern_judge(conditions, "long", blocks["channels"]["long"])
    assert judge(20) == (0, 0)
    assert f"0 {model_bench.RETRY_STEP:.3g}" in decks[1][1] and decks[1][0].endswith("_short_step")

    def broken(folder, name, text):
        raise model_bench.BenchError("ngspice failed: singular matrix")

    monkeypatch.setattr(model_bench, "run_deck", broken)
    with pytest.raises(model_bench.BenchError, match="singular"):
        judge(21)


def fake_wake(failing):
    from kilt import logic

    def run_wake(table, name, folder):
        if name in failing:
            raise logic.LogicError(f"the lane did not wake on {Path(table).name}")
        return {"cold_wake": 700, "idle_wake": 42, "th_data": 30, "th_clock": 8, "os_data": 16,
                "os_clock": 16, "deskew": 32}
    return run_wake


def test_a_short_channel_that_does_not_train_leaves_the_long_figures(tmp_path, monkeypatch):
    import io
    from kilt import logic
    blocks = synthetic_blocks()
    blocks["checks"] = {}
    monkeypatch.setattr(model_bench, "block_figures", lambda conditions, **options: blocks)
    monkeypatch.setattr(logic, "run_wake", fake_wake({"short"}))
    result = model_bench.run_model("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h", tmp_path / "n", tmp_path)
    assert result.channels["short"].wake is None and "did not wake" in result.channels["short"].failure
    stream = io.StringIO()
    model_bench.report(result, stream)
    text = stream.getvalue()
    assert "cold_wake_long = 700" in text and "cold_wake_short" not in text and "codes_short" not in text
    assert "window_long: codes 0 to 63" in text


def test_a_long_channel_that_does_not_train_prints_no_long_figures(tmp_path, monkeypatch):
    import io
    from kilt import logic
    blocks = synthetic_blocks()
    blocks["checks"] = {}
    monkeypatch.setattr(model_bench, "block_figures", lambda conditions, **options: blocks)
    monkeypatch.setattr(logic, "run_wake", fake_wake({"long"}))
    result = model_bench.run_model("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h", tmp_path / "n", tmp_path)
    assert result.channels["long"].wake is None and "did not wake" in result.channels["long"].failure
    assert result.margin_long_mv is None and result.margin_long_ui is None
    assert (tmp_path / "lane_tt_short.hex").is_file()
    stream = io.StringIO()
    model_bench.report(result, stream)
    text = stream.getvalue()
    for name in ("margin_long_mv", "margin_long_ui", "cold_wake_long", "idle_wake_long", "codes_long"):
        assert name not in text
    assert "cold_wake_short = 700" in text and "codes_short" in text


def test_fallback_threshold_codes_start_at_the_lowest_quiet_code():
    window = {"low": None, "high": None, "tried": {"5": [5, 5], "8": [2, 5], "9": [0, 2], "12": [0, 8]}}
    assert model_bench.fallback_codes(window) == (9, 9 + model_bench.FALLBACK_SPAN)
    window["tried"] = {"5": [5, 5], "8": [2, 5]}
    assert model_bench.fallback_codes(window) == model_bench.THRESHOLD_CODES
    window["tried"] = {"62": [0, 9]}
    assert model_bench.fallback_codes(window) == (63 - model_bench.FALLBACK_SPAN, 63)


@pytest.mark.parametrize("names", [("long",), ("short",)])
def test_a_model_run_for_one_channel_makes_only_its_table_and_wake(tmp_path, monkeypatch, names):
    from kilt import logic
    blocks = synthetic_blocks()
    blocks["checks"] = {}
    asked, woken = [], []
    monkeypatch.setattr(model_bench, "block_figures",
                        lambda conditions, **options: asked.append(options.get("names")) or blocks)
    wake = fake_wake(set())
    monkeypatch.setattr(logic, "run_wake", lambda table, name, folder: woken.append(name) or wake(table, name, folder))
    result = model_bench.run_model("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h", tmp_path / "n", tmp_path,
                                   names=names)
    assert asked == [names] and woken == list(names) and list(result.channels) == list(names)
    other = "short" if names == ("long",) else "long"
    assert not (tmp_path / f"lane_tt_{other}.hex").exists()
    assert (result.margin_long_mv is None) == (names == ("short",))


@pytest.mark.parametrize("names", [(), ("nokit",), ("long", "middle")])
def test_a_model_run_for_an_unknown_channel_fails(tmp_path, names):
    with pytest.raises(model_bench.BenchError, match="channels must be"):
        model_bench.run_model("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h", tmp_path / "n", tmp_path,
                              names=names)


def test_a_window_run_without_the_clock_makes_no_clock_runs(monkeypatch):
    made = []

    def pattern_judge(conditions, name, part, bits=model_bench.JUDGED_BITS, lead_in=0, tag="window",
                      stop_early=False):
        made.append(tag)
        assert stop_early == (tag == "window")
        return window_judge(16, 24, [])
    monkeypatch.setattr(model_bench, "pattern_judge", pattern_judge)
    data, clock = model_bench.window_run(None, "long", None, 24, clock=False)
    assert (data.low, data.high) == (16, 24) and clock is None and made == ["window"]
    data, clock = model_bench.window_run(None, "long", None, 24)
    assert clock is not None and made == ["window", "window", "clock"]


def test_pattern_deck_joins_close_corners_and_keeps_the_lobe(tmp_path):
    conditions = model_bench.Conditions("tt", 1.2, 25, 0.018, 0.011, tmp_path / "h", tmp_path / "n", tmp_path)
    time, volts, _, _ = launches()
    text = model_bench.pattern_deck(conditions, 21, 0, time, volts, "long channel window")
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert options == [".options minbreak=5e-12"]
    assert text.index(".options") < text.index(".control")
    corners = [float(word) for word in text.split("Vpattern pattern 0 pwl(")[1].split(")")[0].split()]
    assert max(abs(value) for value in corners[1::2]) == pytest.approx(np.max(np.abs(volts)), rel=0.01)
