# ==============================================================================
# model_spice.py          ngspice decks and runs of the model bench
# ==============================================================================
import dataclasses
import os
import pathlib
import re
import resource
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

UI          = 1 / 1.2e9
EDGE        = 50e-12          # bench source edges
SOURCE_OHMS = 100             # bench source impedance
TIE_OHMS    = 10              # code and enable tie-offs
SHORT_OHMS  = 1000            # the transmitter's short pin is driven through this
GRID_STEP   = 2e-12           # sampling of every response the model keeps

CHANNELS = {"long": (40.0, 0), "short": (15.0, 1)}      # gap in um, short mode


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Conditions:
    corner:  str
    vdd:     float
    temp:    float
    rs_tm1:  float
    rs_tm2:  float
    header:  pathlib.Path
    netlist: pathlib.Path
    folder:  pathlib.Path


def environment():
    names = ["CORNER", "VDD", "TEMP", "RS_TM1", "RS_TM2", "HEADER", "NETLIST", "DIR"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    value = {name: os.environ[f"SIGNOFF_{name}"] for name in names}
    try:
        return Conditions(value["CORNER"], float(value["VDD"]), float(value["TEMP"]),
                          float(value["RS_TM1"]), float(value["RS_TM2"]),
                          pathlib.Path(value["HEADER"]), pathlib.Path(value["NETLIST"]),
                          pathlib.Path(value["DIR"]))
    except ValueError as error:
        raise BenchError(f"a condition is not a number: {error}") from None


# ------------------------------------------------------------------------------
# Runs and their logs
# ------------------------------------------------------------------------------

FAILURE = re.compile(r"(^\s*error|\berror:|timestep too small|simulation\(s\) aborted|"
                     r"singular matrix|no such vector|measurement .* failed)", re.IGNORECASE)
ECHO = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

cpu_seconds = {}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, name, text):
    """Run one deck with ngspice in folder and return its log; any error fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    before = children_cpu()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, check=False)
    cpu_seconds[name] = children_cpu() - before
    output = log.read_text(errors="replace")
    bad = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}); see {log}\n"
                         + "\n".join(bad[:6]))
    return output


def echoed(log, names, where):
    found = {}
    for line in log.splitlines():
        match = ECHO.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no value printed for {', '.join(missing)}")
    return found


def operating_point(log):
    """Node voltages printed by 'print all' after an op, for .nodeset."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and "#" not in parts[0]:
            try:
                found[parts[0]] = float(parts[2])
            except ValueError:
                continue
    if not found:
        raise BenchError("the operating point printed no node voltages")
    return found


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

# Every deck but the flops' reaches its operating point only by gmin
# stepping, after a direct Newton solve that does not converge. That solve is
# skipped and gmin is stepped by 100 a time instead of 10, which cut the
# operating points of a bench run at tt from 26,500 to 19,000 iterations and
# left every block figure the same to nine digits. No tolerance, final gmin
# or time step is changed.
STEPPED_OP = ".options noopiter gminfactor=100"


def head(conditions, title, extra=(), stepped=True):
    lines = [f"* {title}",
             f'.include "{conditions.header}"',
             f'.include "{conditions.netlist}"']
    lines += [f'.include "{path}"' for path in extra]
    if stepped:
        lines.append(STEPPED_OP)
    return lines


def tail(stop, step, vectors, output, first_step=None, uic=False):
    return [f".tran {first_step or step:.3g} {stop:.6e} 0 {step:.3g}" + (" uic" if uic else ""),
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=12",
            "run",
            f"wrdata {output} " + " ".join(vectors),
            ".endc",
            ".end", ""]


def pwl(name, node, levels, times, vdd, ohms=SOURCE_OHMS):
    points = [(0.0, levels[0] * vdd)]
    for level, at in zip(levels[1:], times[1:]):
        points += [(at - EDGE / 2, points[-1][1]), (at + EDGE / 2, level * vdd)]
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"V{name} {node}_src 0 pwl({text})", f"R{name} {node}_src {node} {ohms}"]


def steps(bits, start, period):
    levels, times = [bits[0]], [0.0]
    for index, bit in enumerate(bits[1:], 1):
        if bit != levels[-1]:
            levels.append(bit)
            times.append(start + index * period)
    return levels, times


def clock(name, node, vdd, delay, period):
    high = period / 2 - EDGE
    return [f"V{name} {node}_src 0 pulse(0 {vdd:.4g} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{high:.6e} {period:.6e})",
            f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def code_nodes(value, width, high="hi", low="lo"):
    return " ".join(high if value >> bit & 1 else low for bit in reversed(range(width)))


def supply(vdd):
    return [f"Vdd vdd 0 {vdd:.4g}",
            f"Rhi hi vdd {TIE_OHMS}",
            f"Rlo lo 0 {TIE_OHMS}"]


def short_pin(node, short, high="vdd", low="0"):
    """The transmitter's mode pin, driven through SHORT_OHMS as the block assumes."""
    return [f"Rshort_{node} {node} {high if short else low} {SHORT_OHMS}"]


def corners(offsets, values, tolerance):
    """Indices of a piecewise-linear fit within tolerance; few corners keep the step count low."""
    kept = [0]
    start = 0
    while start < len(values) - 1:
        end = start + 1
        while end + 1 < len(values):
            span = slice(start, end + 2)
            line = np.interp(offsets[span], offsets[[start, end + 1]], values[[start, end + 1]])
            if np.max(np.abs(line - values[span])) > tolerance:
                break
            end += 1
        kept.append(end)
        start = end
    return kept


def wave_pwl(name, node, start, offsets, values, stop, tolerance):
    """A PWL source of values at start + offsets, zero before and held after, behind 1 kohm to ground."""
    offsets, values = np.asarray(offsets), np.asarray(values)
    kept = corners(offsets, values, tolerance)
    points = [(0.0, 0.0)] + [(start + offsets[i], values[i]) for i in kept]
    points.append((stop, float(values[-1])))
    text = " ".join(f"{t:.5e} {v:.5g}" for t, v in points)
    return [f"V{name} {node} 0 pwl({text})", f"R{name} {node} 0 1k"]
