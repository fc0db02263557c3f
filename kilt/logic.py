# ==============================================================================
# logic.py                Logic testbench runner, lane tables and trace plot
# ==============================================================================
import argparse
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

RTL = ["rtl/lane_map.sv", "rtl/synchroniser.sv", "rtl/word_fifo.sv", "rtl/prbs_checker.sv",
       "rtl/registers.sv", "rtl/rx_lane.sv", "rtl/tx_lane.sv"]
LANE_BENCH  = RTL + ["tb/lane_model.sv", "tb/lane_tb.sv"]
RESET_BENCH = RTL + ["tb/reset_tb.sv"]

CORNERS  = ("tt", "slow", "fast")
CHANNELS = ("long", "short")
MODEL_TABLES = ROOT / "tb" / "tables"
CASE_TABLES  = ROOT / "tests" / "cases"
RUN_FOLDER   = ROOT / "build" / "logic"
FIGURE       = ROOT / "doc" / "figures" / "training_trace.png"

CASE_TIMEOUT_S = 600          # one vvp run; a wake case takes a few seconds


class LogicError(RuntimeError):
    """A run that could not be made or read."""


class ParseError(LogicError):
    """A testbench line that does not follow the testbench's own format."""


# ==============================================================================
# Lane tables
# ==============================================================================
# The table layout follows the lane model. The cal sections hold the cal-mode
# level by trim code {os4..os0}, set detectors at @1040 and @1060, reset
# detectors at @10A0 and @10C0.

TABLE_SIZE = 0x1100
SECTIONS = {"data_ok":         (0x0000, 4096),
            "clock_mode":      (0x1000, 64),
            "cal_data":        (0x1040, 32),
            "cal_clock":       (0x1060, 32),
            "parameters":      (0x1080, 3),
            "cal_data_reset":  (0x10A0, 32),
            "cal_clock_reset": (0x10C0, 32)}
TRIM_LSB_MV = 3.0


def model_table(corner, channel):
    return MODEL_TABLES / f"lane_{corner}_{channel}.hex"


def case_table(name):
    return CASE_TABLES / f"lane_{name}.hex"


def read_table(path):
    """The table as a list of TABLE_SIZE values (None where unset).

    A table with a section left unset, such as one written before the reset
    detectors had their own cal sections, raises LogicError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogicError(f"lane table {path} is missing")
    values = [None] * TABLE_SIZE
    address = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("//", 1)[0].strip()
        for token in text.split():
            if token.startswith("@"):
                address = int(token[1:], 16)
                continue
            if address >= TABLE_SIZE or not re.fullmatch(r"[0-9a-fA-F]{1,2}", token):
                raise LogicError(f"{path}:{number}: bad entry {token!r}")
            values[address] = int(token, 16)
            address += 1
    for name, (start, length) in SECTIONS.items():
        if None in values[start:start + length]:
            raise LogicError(f"lane table {path} lacks part of section {name} (@{start:04X})")
    return values


@dataclasses.dataclass
class Lane:
    """A development lane: eye, clock thresholds, offsets and timing."""

    name: str
    data_low: int             # lowest data threshold code with an open eye
    data_high: int            # highest one (63 for a threshold that never fails)
    deskew_centre: float
    deskew_half: float        # half-width of the deskew window at the middle threshold
    clock_tail: int           # clock codes below this cross on the tail
    clock_lost: int           # clock codes from this up lose edges (64: never)
    offset_data_mv: float     # set detectors
    offset_clock_mv: float
    settle_cold: int
    settle_idle: int
    latency_ui: int
    offset_data_reset_mv: float
    offset_clock_reset_mv: float

    def data_ok(self, th, skew):
        if not self.data_low <= th <= self.data_high:
            return 0
        middle = (self.data_low + self.data_high) / 2
        span = (self.data_high - self.data_low) / 2 + 1
        half = self.deskew_half * math.sqrt(max(0.0, 1 - ((th - middle) / span) ** 2))
        return int(abs(skew - self.deskew_centre) <= half)

    def clock_mode(self, th):
        if th >= self.clock_lost:
            return 0
        return 2 if th < self.clock_tail else 1

    @staticmethod
    def cal_out(offset_mv, code):
        sign, magnitude = code >> 4, code & 0xF
        trim = magnitude * TRIM_LSB_MV * (1 if sign else -1)
        return int(offset_mv + trim > 0)


# Development lanes, shaped after the findings on the first lane: the long
# channel's window narrows and moves with the corner, the short channel's
# thresholds never fail at the top, the fast corner's deskew window is wider
# than the deskew range, and the data window can lie above or below the clock
# threshold that the data search starts from. The two detectors of a
# comparator have their own offsets, and on tt_long, slow_long and fast_short
# they differ by more than two trim steps, so a search of one detector alone
# lands off centre.
DEVELOPMENT = {
    "tt_long":       Lane("tt_long",       14, 30, 30,   22, 12, 44,  10.0,  -7.0, 16, 4, 7,  -2.0,  -1.0),
    "slow_long":     Lane("slow_long",     16, 26, 26,   16, 14, 40, -13.0,   4.0, 20, 5, 8,  -4.0,  12.0),
    "fast_long":     Lane("fast_long",     20, 40, 31.5, 80, 16, 60,  22.0, -30.0, 12, 3, 6,  20.0, -28.0),
    "tt_short":      Lane("tt_short",      18, 63, 32,   24, 14, 64,   5.0,  -2.0, 16, 4, 5,   4.0,  -2.0),
    "slow_short":    Lane("slow_short",    20, 63, 28,   18, 16, 64,  -8.0,  11.0, 20, 5, 6,  -9.0,  10.0),
    "fast_short":    Lane("fast_short",    24, 63, 31.5, 80, 18, 64,  16.0,  -4.0, 12, 3, 4,   1.0,   8.0),
    "offset_range":  Lane("offset_range",  14, 30, 30,   22, 12, 44,  60.0,  -7.0, 16, 4, 7,   8.0,  -7.0),
    "deskew_wide":   Lane("deskew_wide",   16, 28, 31.5, 90, 12, 44,  10.0,  -7.0, 16, 4, 7,  10.0,  -7.0),
    "short_top":     Lane("short_top",     18, 63, 32,   24, 14, 64,   5.0,  -2.0, 16, 4, 5,   5.0,  -2.0),
    "tail_clock":    Lane("tail_clock",    18, 30, 30,   22, 20, 44,  10.0,  -7.0, 16, 4, 7,  10.0,  -7.0),
    "deskew_offset": Lane("deskew_offset", 14, 30, 50,   10, 12, 44,  10.0,  -7.0, 16, 4, 7,  10.0,  -7.0),
    "window_above":  Lane("window_above",  27, 40, 30,   22, 12, 44,  10.0,  -7.0, 16, 4, 7,  10.0,  -7.0),
    "window_below":  Lane("window_below",   6, 15, 30,   22,  4, 44,  10.0,  -7.0, 16, 4, 7,  10.0,  -7.0),
}


def table_text(lane, first_line):
    lines = [first_line, "// data_ok, one line a threshold code, deskew 0 to 63", "@0000"]
    for th in range(64):
        lines.append(" ".join(str(lane.data_ok(th, skew)) for skew in range(64)))
    lines += ["// clock_mode: 0 edges lost, 1 good, 2 tail crossing", "@1000"]
    lines.append(" ".join(str(lane.clock_mode(th)) for th in range(64)))
    lines += ["// cal_data by trim code {os4..os0}", "@1040"]
    lines.append(" ".join(str(Lane.cal_out(lane.offset_data_mv, code)) for code in range(32)))
    lines += ["// cal_clock by trim code {os4..os0}", "@1060"]
    lines.append(" ".join(str(Lane.cal_out(lane.offset_clock_mv, code)) for code in range(32)))
    lines += ["// settle cold, settle idle (word clocks), latency (UI), reserved", "@1080"]
    lines.append(" ".join(f"{value:x}" for value in (lane.settle_cold, lane.settle_idle, lane.latency_ui, 0)))
    lines += ["// cal_data_reset by trim code {os4..os0}", "@10A0"]
    lines.append(" ".join(str(Lane.cal_out(lane.offset_data_reset_mv, code)) for code in range(32)))
    lines += ["// cal_clock_reset by trim code {os4..os0}", "@10C0"]
    lines.append(" ".join(str(Lane.cal_out(lane.offset_clock_reset_mv, code)) for code in range(32)))
    return "\n".join(lines) + "\n"


def write_development_tables(folder=CASE_TABLES):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, lane in DEVELOPMENT.items():
        path = folder / f"lane_{name}.hex"
        first = (f"// generated by kilt/logic.py (python -m kilt.logic cases) as a development table, "
                 f"{name}; do not edit")
        path.write_text(table_text(lane, first))
        written.append(path)
    return written


# ==============================================================================
# Simulation
# ==============================================================================

def _tool(name):
    found = shutil.which(name)
    if not found:
        raise LogicError(f"{name} is not installed; the logic testbench needs Icarus Verilog")
    return found


def compile_bench(folder, sources, top, root=ROOT):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{top}.vvp"
    command = [_tool("iverilog"), "-g2012", "-o", str(output), "-s", top] + [str(root / s) for s in sources]
    done = subprocess.run(command, capture_output=True, text=True, check=False)
    (folder / f"{top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.exists():
        raise LogicError(f"iverilog failed on {top}:\n{(done.stdout + done.stderr)[-1500:]}")
    return output


def run_vvp(program, folder, plusargs, log_name):
    folder = pathlib.Path(folder)
    command = [_tool("vvp"), "-n", str(program)] + [f"+{arg}" for arg in plusargs]
    try:
        done = subprocess.run(command, capture_output=True, text=True, check=False, cwd=folder,
                              timeout=CASE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp timed out after {CASE_TIMEOUT_S} s on {' '.join(plusargs)}") from None
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp exited {done.returncode} on {' '.join(plusargs)}; see {folder / log_name}")
    return done.stdout


# ==============================================================================
# Output parsing
# ==============================================================================

@dataclasses.dataclass
class Output:
    cases: list                 # (name, passed, reason)
    wake: dict                  # figures of a wake case, empty if none
    trace: list                 # dicts of a traced wake
    reset_unknowns: int = None
    notes: list = dataclasses.field(default_factory=list)


_FIELDS = r"(\w+)=(-?\d+)"
_IGNORED = ("VCD info:",)


def _fields(text, line):
    pairs = re.findall(_FIELDS, text)
    rebuilt = " ".join(f"{key}={value}" for key, value in pairs)
    if not pairs or rebuilt != text.strip():
        raise ParseError(f"garbled line: {line!r}")
    return {key: int(value) for key, value in pairs}


def parse_output(text):
    """Read the testbench's lines. Any other line, a missing 'done', or an
    error reported by the testbench raises ParseError or LogicError."""
    result = Output([], {}, [])
    done = None
    for line in text.splitlines():
        if not line.strip() or line.startswith(_IGNORED):
            continue
        word, _, rest = line.partition(" ")
        if word == "case":
            match = re.fullmatch(r"(\w+) (pass|fail)(?: (.+))?", rest)
            if not match or (match.group(2) == "fail") != bool(match.group(3)):
                raise ParseError(f"garbled case line: {line!r}")
            result.cases.append((match.group(1), match.group(2) == "pass", match.group(3) or ""))
        elif word == "wake":
            result.wake = _fields(rest, line)
        elif word == "trace":
            result.trace.append(_fields(rest, line))
        elif word == "reset":
            fields = _fields(rest, line)
            if set(fields) != {"unknown_bits"}:
                raise ParseError(f"garbled reset line: {line!r}")
            result.reset_unknowns = fields["unknown_bits"]
        elif word == "unknown":
            continue
        elif word == "note":
            if not rest.strip():
                raise ParseError(f"empty note line: {line!r}")
            result.notes.append(rest.strip())
        elif word == "done":
            done = _fields(rest, line)
        elif word == "error":
            raise LogicError(f"testbench error: {rest}")
        else:
            raise ParseError(f"unexpected line: {line!r}")
    if done is None:
        raise ParseError("the run ended without its 'done' line")
    if done.get("failures") != sum(not passed for _, passed, _ in result.cases):
        raise ParseError(f"'done' counts {done.get('failures')} failures, the case lines "
                         f"{sum(not passed for _, passed, _ in result.cases)}")
    return result


# ==============================================================================
# Wake runner for the model and lane benches
# ==============================================================================

WAKE_KEYS = ("cold_wake", "idle_wake", "th_data", "th_clock", "os_data", "os_clock", "deskew")


def run_wake(table_path, channel, folder):
    """Cold wake, idle and wake from idle on one lane table, in the given folder.

    Returns the wake counts in 150 MHz word clocks and the trained codes. A
    missing tool, a failed run or a lane that does not train raises RuntimeError.
    """
    if channel not in CHANNELS:
        raise LogicError(f"channel must be one of {CHANNELS}, not {channel!r}")
    table_path = pathlib.Path(table_path).resolve()
    read_table(table_path)
    folder = pathlib.Path(folder)
    program = compile_bench(folder, LANE_BENCH, "lane_tb")
    output = parse_output(run_vvp(program, folder, [f"case=wake_{channel}", f"table={table_path}"],
                                  f"wake_{channel}.log"))
    failed = [f"{name}: {reason}" for name, passed, reason in output.cases if not passed]
    if failed:
        raise LogicError(f"the lane did not wake on {table_path.name}: " + "; ".join(failed))
    missing = [key for key in WAKE_KEYS if key not in output.wake]
    if missing or len(output.cases) != 2:
        raise ParseError(f"wake run on {table_path.name} lacks {', '.join(missing) or 'its case lines'}")
    return {key: output.wake[key] for key in WAKE_KEYS}


# ==============================================================================
# Logic bench
# ==============================================================================

@dataclasses.dataclass
class Run:
    """One testbench run: its case in the testbench, its table, the names
    under which its case lines are counted, and whether a failure counts."""

    testbench_case: str
    table: pathlib.Path
    names: dict                 # case line name -> counted case name
    must_pass: bool = True


def corner_tables():
    """Tables of the six corner and channel runs, and whether they are the model's.

    The model's tables in tb/tables/ are used when any is present, and then all
    six must be. With none there, the development tables stand in.
    """
    wanted = {(corner, channel): model_table(corner, channel) for corner in CORNERS for channel in CHANNELS}
    present = sorted(MODEL_TABLES.glob("lane_*.hex"))
    if present:
        missing = [path.name for path in wanted.values() if not path.is_file()]
        if missing:
            raise LogicError(f"lane tables missing from {MODEL_TABLES}: " + ", ".join(missing))
        return wanted, True
    return {key: case_table(f"{key[0]}_{key[1]}") for key in wanted}, False


STRUCTURAL = ("open_data_0", "open_data_1", "open_data_late", "open_clock", "inject", "phases", "word_phase",
              "registers", "marker_burst", "open_run_0", "open_run_1", "zero_words", "idle_errors", "floor_error")
SHAPED = ("offset_range", "deskew_wide", "deskew_offset", "short_top", "tail_clock", "window_above",
          "window_below")


def wake_run(corner, channel, table, must_pass):
    suffix = "" if must_pass else "_model"
    return Run(f"wake_{channel}", table, {"cold": f"cold_wake_{corner}_{channel}{suffix}",
                                          "idle": f"idle_wake_{corner}_{channel}{suffix}"}, must_pass)


def bench_runs():
    """Every run of the logic bench, and whether the model's tables are there.

    The corner wakes on the development tables must pass. On the model's own
    tables a wake that fails is a listed miss, because those tables follow
    the blocks as they stand.
    """
    tables, from_model = corner_tables()
    runs = []
    for corner in CORNERS:
        for channel in CHANNELS:
            runs.append(wake_run(corner, channel, case_table(f"{corner}_{channel}"), True))
    if from_model:
        for (corner, channel), path in tables.items():
            runs.append(wake_run(corner, channel, path, False))
    typical = case_table("tt_long")
    for name in STRUCTURAL:
        runs.append(Run(name, typical, {name: name}))
    for name in SHAPED:
        runs.append(Run(name, case_table(name), {name: name}))
    return runs, from_model


@dataclasses.dataclass
class Case:
    name: str
    passed: bool
    reason: str
    table: pathlib.Path
    must_pass: bool


@dataclasses.dataclass
class BenchResult:
    cases: list                 # Case
    wakes: list                 # (run, wake figures)
    notes: list
    reset_unknowns: int
    from_model: bool

    @property
    def failures(self):
        return sum(not case.passed and case.must_pass for case in self.cases)

    @property
    def misses(self):
        return [case for case in self.cases if not case.passed and not case.must_pass]


def run_bench(folder):
    folder = pathlib.Path(folder)
    runs, from_model = bench_runs()
    for table in sorted({run.table for run in runs}):
        read_table(table)
    program = compile_bench(folder, LANE_BENCH, "lane_tb")
    cases, wakes, notes = [], [], []
    for index, run in enumerate(runs):
        output = parse_output(run_vvp(program, folder, [f"case={run.testbench_case}", f"table={run.table}"],
                                      f"run_{index:02d}_{run.testbench_case}.log"))
        names = [name for name, _, _ in output.cases]
        if sorted(names) != sorted(run.names):
            raise ParseError(f"{run.testbench_case} on {run.table.name} printed cases {names}, "
                             f"expected {sorted(run.names)}")
        cases += [Case(run.names[name], passed, reason, run.table, run.must_pass)
                  for name, passed, reason in output.cases]
        notes += output.notes
        if output.wake:
            wakes.append((run, output.wake))

    reset_program = compile_bench(folder, RESET_BENCH, "reset_tb")
    reset = parse_output(run_vvp(reset_program, folder, [], "reset.log"))
    if reset.reset_unknowns is None:
        raise ParseError("the reset test printed no count of unknown bits")
    return BenchResult(cases, wakes, notes, reset.reset_unknowns, from_model)


def table_label(path):
    path = pathlib.Path(path)
    kind = "model table" if path.parent == MODEL_TABLES else "development table"
    try:
        shown = path.relative_to(ROOT)
    except ValueError:
        shown = path
    return f"{shown} ({kind})"


def main_bench():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or RUN_FOLDER)
    try:
        result = run_bench(folder)
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    if not result.from_model:
        print("note: tb/tables holds no lane tables, so the corner wakes ran on the development tables "
              "alone and no wake ran on the model's tables", file=sys.stderr)
    for run, wake in result.wakes:
        cold = run.names["cold"].replace("cold_wake_", "")
        print(f"wake {cold} on {table_label(run.table)}: "
              + ", ".join(f"{key} {wake[key]}" for key in WAKE_KEYS if key in wake), file=sys.stderr)
    for note in result.notes:
        print(f"note: {note}", file=sys.stderr)
    for case in result.cases:
        if not case.passed and case.must_pass:
            print(f"logic case {case.name} failed on {table_label(case.table)}: {case.reason}", file=sys.stderr)
    for case in result.misses:
        print(f"logic case {case.name} missed on {table_label(case.table)}, listed and not counted as a "
              f"failure: {case.reason}", file=sys.stderr)
    print(f"failures = {result.failures}")
    print(f"cases = {len(result.cases)}")
    print(f"reset_unknowns = {result.reset_unknowns}")
    return 0


# ==============================================================================
# Training trace
# ==============================================================================

STATE_NAMES = {0: "off", 1: "settle", 2: "offset", 3: "clock wait", 4: "clock search", 5: "data wait",
               6: "deskew and threshold", 7: "lock", 8: "marker", 9: "run", 10: "idle", 11: "failed",
               12: "deskew scan"}


def run_trace(table_path, channel, folder):
    folder = pathlib.Path(folder)
    program = compile_bench(folder, LANE_BENCH, "lane_tb")
    output = parse_output(run_vvp(program, folder, [f"case=wake_{channel}", f"table={pathlib.Path(table_path).resolve()}",
                                                    "trace"], f"trace_{channel}.log"))
    if not output.trace:
        raise ParseError("the traced wake printed no trace lines")
    return output


def training_trace(output=FIGURE, table=None, channel="long", folder=RUN_FOLDER / "trace"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = pathlib.Path(table) if table else model_table("tt", channel)
    source = "lane model table"
    if not table.is_file() and not table.parent == MODEL_TABLES:
        raise LogicError(f"lane table {table} is missing")
    if not table.is_file():
        table = case_table(f"tt_{channel}")
        source = "development table"
    traced = run_trace(table, channel, folder)
    clocks = [point["clock"] for point in traced.trace]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for key, label in (("th_data", "data threshold"), ("th_clock", "clock threshold"), ("deskew", "deskew"),
                       ("os_data", "data trim {os4..os0}"), ("os_clock", "clock trim {os4..os0}")):
        upper.step(clocks, [point[key] for point in traced.trace], where="post", label=label, linewidth=1.2)
    changes = [point for previous, point in zip(traced.trace, traced.trace[1:]) if point["state"] != previous["state"]]
    for number, point in enumerate(changes):
        for axes in (upper, lower):
            axes.axvline(point["clock"], color="grey", linewidth=0.6, linestyle=":")
        upper.text(point["clock"] + 4, 77 - 5 * (number % 2), STATE_NAMES.get(point["state"], str(point["state"])),
                   fontsize=7, va="top", ha="left", color="dimgrey")
    upper.set_ylim(-2, 80)
    upper.set_ylabel("code")
    upper.legend(loc="center right", fontsize=8, framealpha=0.9)
    upper.grid(alpha=0.3)
    upper.set_title(f"Cold wake, {table.name} ({source}), {channel} channel\n"
                    f"trained after {traced.wake.get('cold_wake', '?')} word clocks, Icarus run of the logic "
                    f"on the lane model", fontsize=9)

    lower.bar(clocks, [point["errors"] for point in traced.trace], width=1.0, color="tab:red")
    lower.set_ylabel("checker errors\nper word")
    lower.set_xlabel("150 MHz word clocks from the wake request")
    lower.grid(alpha=0.3)

    figure.tight_layout()
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
    return output


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.logic",
                                     description="Logic bench (no command), development tables or the training trace")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("cases", help="write the development lane tables into tests/cases")
    trace = commands.add_parser("trace", help="plot codes and checker errors during a cold wake")
    trace.add_argument("--table", help="lane table (default: tb/tables/lane_tt_<channel>.hex)")
    trace.add_argument("--channel", default="long", choices=CHANNELS)
    trace.add_argument("--output", default=str(FIGURE))
    args = parser.parse_args(argv)

    if args.command is None:
        return main_bench()
    try:
        if args.command == "cases":
            for path in write_development_tables():
                print(f"wrote {path.relative_to(ROOT)}")
        else:
            print(f"wrote {training_trace(args.output, args.table, args.channel)}")
    except LogicError as error:
        print(f"kilt.logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
