# ==============================================================================
# test_logic.py           Logic runner: output parsing, tables and wake runs
# ==============================================================================

import shutil

import pytest

from kilt import logic

WAKE_OUTPUT = """\
case cold pass
case idle pass
wake cold_wake=828 idle_wake=43 th_data=22 th_clock=22 os_data=3 os_clock=18 deskew=30 range_end=0
done failures=0
"""

BENCH_OUTPUT = """\
case open_data_0 pass
case tail_clock fail clock threshold 5 is in clock mode 2
done failures=1
"""

icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                            reason="Icarus Verilog is not installed")


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def test_wake_output_parses_to_its_figures():
    output = logic.parse_output(WAKE_OUTPUT)
    assert output.cases == [("cold", True, ""), ("idle", True, "")]
    assert output.wake == {"cold_wake": 828, "idle_wake": 43, "th_data": 22, "th_clock": 22,
                           "os_data": 3, "os_clock": 18, "deskew": 30, "range_end": 0}
    assert output.reset_unknowns is None


def test_failed_case_keeps_its_reason():
    output = logic.parse_output(BENCH_OUTPUT)
    assert output.cases[1] == ("tail_clock", False, "clock threshold 5 is in clock mode 2")


def test_note_lines_are_kept_and_an_empty_one_fails():
    output = logic.parse_output("note open_run_0 flagged 25 word clocks\n" + WAKE_OUTPUT)
    assert output.notes == ["open_run_0 flagged 25 word clocks"]
    with pytest.raises(logic.ParseError):
        logic.parse_output("note \n" + WAKE_OUTPUT)


def test_reset_count_and_unknown_names_parse():
    output = logic.parse_output("unknown d[2]\nunknown trained[0]\nreset unknown_bits=2\ndone failures=0\n")
    assert output.reset_unknowns == 2


def test_trace_lines_parse_in_order():
    text = ("trace clock=1 state=0 th_data=0 th_clock=0 deskew=32 os_data=0 os_clock=0 errors=0\n"
            "trace clock=2 state=6 th_data=22 th_clock=22 deskew=40 os_data=3 os_clock=18 errors=5\n"
            + WAKE_OUTPUT)
    output = logic.parse_output(text)
    assert [point["clock"] for point in output.trace] == [1, 2]
    assert output.trace[1]["errors"] == 5 and output.trace[1]["deskew"] == 40


@pytest.mark.parametrize("broken", [
    WAKE_OUTPUT.replace("done failures=0\n", ""),                          # run cut short
    WAKE_OUTPUT.replace("case idle pass", "case idle maybe"),              # garbled verdict
    WAKE_OUTPUT.replace("case idle pass", "case idle fail"),               # failure without a reason
    WAKE_OUTPUT.replace("th_data=22", "th_data=twenty"),                   # garbled figure
    WAKE_OUTPUT.replace("deskew=30", "deskew=30 extra"),                   # trailing text
    WAKE_OUTPUT.replace("done failures=0", "done failures=1"),             # count disagrees
    "case cold pass\nsurprise line\ndone failures=0\n",                    # unknown line
    "reset unknown_bits=\ndone failures=0\n",                              # empty count
    "",                                                                    # nothing at all
])
def test_garbled_or_missing_lines_fail(broken):
    with pytest.raises(logic.ParseError):
        logic.parse_output(broken)


def test_testbench_error_line_fails():
    with pytest.raises(logic.LogicError, match="was not read"):
        logic.parse_output("error table /x/lane.hex was not read\ndone failures=0\n")


# ------------------------------------------------------------------------------
# Lane tables
# ------------------------------------------------------------------------------

def test_trim_sign_follows_the_comparator_pins():
    # os4 = 1 adds the magnitude, os4 = 0 subtracts it; LSB 3 mV
    assert logic.Lane.cal_out(10.0, 0b00000) == 1
    assert logic.Lane.cal_out(10.0, 0b00011) == 1          # 10 - 9 mV
    assert logic.Lane.cal_out(10.0, 0b00100) == 0          # 10 - 12 mV
    assert logic.Lane.cal_out(-7.0, 0b10010) == 0          # -7 + 6 mV
    assert logic.Lane.cal_out(-7.0, 0b10011) == 1          # -7 + 9 mV


def test_development_lane_shapes():
    lane = logic.DEVELOPMENT["tt_long"]
    assert lane.data_ok(22, 30) == 1 and lane.data_ok(13, 30) == 0 and lane.data_ok(31, 30) == 0
    assert lane.data_ok(22, 8) == 1 and lane.data_ok(22, 53) == 0
    assert [lane.clock_mode(th) for th in (11, 12, 43, 44)] == [2, 1, 1, 0]
    assert logic.DEVELOPMENT["short_top"].data_ok(63, 32) == 1


def test_committed_development_tables_match_their_generator(tmp_path):
    for written in logic.write_development_tables(tmp_path):
        committed = logic.CASE_TABLES / written.name
        assert committed.read_text() == written.read_text(), f"{committed.name} differs; run python -m kilt.logic cases"


def test_table_reads_back_by_section():
    values = logic.read_table(logic.case_table("tt_long"))
    assert values[22 * 64 + 30] == 1 and values[13 * 64 + 30] == 0
    assert values[0x1000 + 44] == 0 and values[0x1000 + 12] == 1 and values[0x1000 + 11] == 2
    assert values[0x1080:0x1084] == [16, 4, 7, 0]
    # set detector at +10 mV flips between codes 3 and 4, the reset detector
    # at -2 mV between codes 16 and 17 (os4 = 1 adds 3 mV a step)
    set_levels = values[0x1040:0x1060]
    reset_levels = values[0x10A0:0x10C0]
    assert set_levels[3] == 1 and set_levels[4] == 0 and set_levels[16] == 1
    assert reset_levels[0] == 0 and reset_levels[16] == 0 and reset_levels[17] == 1
    assert None not in values[0x10A0:0x10E0]


def test_detectors_differ_in_a_development_table():
    lane = logic.DEVELOPMENT["tt_long"]
    assert abs(lane.offset_data_mv - lane.offset_data_reset_mv) > 2 * logic.TRIM_LSB_MV
    assert logic.SECTIONS["cal_data_reset"][0] == 0x10A0 and logic.SECTIONS["cal_clock_reset"][0] == 0x10C0


def test_bad_or_missing_table_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.read_table(tmp_path / "lane_tt_long.hex")
    bad = tmp_path / "bad.hex"
    bad.write_text("// bad\n@0000\n0 1 zz\n")
    with pytest.raises(logic.LogicError, match="bad entry"):
        logic.read_table(bad)


def test_table_without_reset_detector_sections_fails(tmp_path):
    text = logic.case_table("tt_long").read_text()
    old_layout = tmp_path / "lane_tt_long.hex"
    old_layout.write_text(text[:text.index("// cal_data_reset")])
    with pytest.raises(logic.LogicError, match="cal_data_reset"):
        logic.read_table(old_layout)
    with pytest.raises(logic.LogicError, match="cal_data_reset"):
        logic.run_wake(old_layout, "long", tmp_path)


def test_model_table_wakes_are_listed_misses(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "MODEL_TABLES", tmp_path)
    runs, from_model = logic.bench_runs()
    assert not from_model and all(run.must_pass for run in runs)
    for corner in logic.CORNERS:
        for channel in logic.CHANNELS:
            (tmp_path / f"lane_{corner}_{channel}.hex").write_text("// table\n")
    runs, from_model = logic.bench_runs()
    model_runs = [run for run in runs if not run.must_pass]
    assert from_model and len(model_runs) == 6
    assert all(run.table.parent == tmp_path for run in model_runs)
    assert {run.names["cold"] for run in runs if run.testbench_case.startswith("wake")} >= {
        "cold_wake_slow_long", "cold_wake_slow_long_model"}
    assert all(run.must_pass for run in runs if run.table.parent != tmp_path)


@pytest.mark.parametrize("order", [0, 1])
def test_failures_count_only_cases_that_must_pass(order):
    table = logic.case_table("tt_long")
    cases = [logic.Case("cold_wake_slow_long_model", False, "not trained", table, False),
             logic.Case("open_data_0", False, "flag bit 6 not raised", table, True),
             logic.Case("cold_wake_tt_long", True, "", table, True)]
    if order:
        cases.reverse()
    result = logic.BenchResult(cases, [], [], 0, True)
    assert result.failures == 1
    assert [case.name for case in result.misses] == ["cold_wake_slow_long_model"]


def test_bench_prints_misses_apart_from_failures(monkeypatch, capsys):
    table = logic.MODEL_TABLES / "lane_slow_long.hex"
    cases = [logic.Case("cold_wake_slow_long_model", False, "not trained, status 010b", table, False),
             logic.Case("registers", True, "", logic.case_table("tt_long"), True)]
    monkeypatch.setattr(logic, "run_bench", lambda folder: logic.BenchResult(cases, [], [], 0, True))
    assert logic.main_bench() == 0
    printed = capsys.readouterr()
    assert printed.out.splitlines() == ["failures = 0", "cases = 2", "reset_unknowns = 0"]
    assert "cold_wake_slow_long_model missed on tb/tables/lane_slow_long.hex (model table)" in printed.err


def test_corner_tables_need_all_six_once_one_is_there(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "MODEL_TABLES", tmp_path)
    tables, from_model = logic.corner_tables()
    assert not from_model and tables[("slow", "short")] == logic.case_table("slow_short")
    (tmp_path / "lane_tt_long.hex").write_text("// one table\n")
    with pytest.raises(logic.LogicError, match="lane_tt_short.hex"):
        logic.corner_tables()


# ------------------------------------------------------------------------------
# Wake runner
# ------------------------------------------------------------------------------

def test_run_wake_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="not installed"):
        logic.run_wake(logic.case_table("tt_long"), "long", tmp_path)


def test_run_wake_rejects_a_missing_table_or_channel(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        logic.run_wake(tmp_path / "lane_tt_long.hex", "long", tmp_path)
    with pytest.raises(RuntimeError, match="channel"):
        logic.run_wake(logic.case_table("tt_long"), "medium", tmp_path)


@icarus
def test_run_wake_finds_the_table_codes(tmp_path):
    # The table's clock loses edges from code 44 and crosses on the tail below
    # code 12, so the clock threshold is the middle of 12 and 43.
    # Data detectors at +10 and -2 mV give signed trims -3 and 0, whose mean
    # truncates to -1 ({0,0001}); clock detectors at -7 and -1 mV give 2 and
    # 0, mean +1 ({1,0001}). The set detectors alone would give 3 and 18.
    wake = logic.run_wake(logic.case_table("tt_long"), "long", tmp_path)
    assert wake["th_clock"] == 27
    assert wake["os_data"] == 1 and wake["os_clock"] == 17
    assert logic.DEVELOPMENT["tt_long"].data_ok(wake["th_data"], wake["deskew"]) == 1
    assert 0 < wake["idle_wake"] < wake["cold_wake"] <= 4096


@icarus
def test_run_wake_sets_the_clock_between_floor_and_top(tmp_path):
    # Tail crossings below code 20 and lost edges from 44 put the clock at 31,
    # where half the loss code would give 22.
    wake = logic.run_wake(logic.case_table("tail_clock"), "long", tmp_path)
    assert wake["th_clock"] == 31
    assert logic.DEVELOPMENT["tail_clock"].clock_mode(wake["th_clock"]) == 1


@icarus
def test_run_wake_that_never_trains_fails(tmp_path):
    with pytest.raises(RuntimeError, match="did not wake"):
        logic.run_wake(logic.case_table("offset_range"), "long", tmp_path)
