# ==============================================================================
# flop.py                 Retime flop setup and hold at one corner
# ==============================================================================
# The flop is measured as it sits in the lane: behind the clock splitter, with
# the even and odd flops and the divider on its clocks. Setup and hold are
# found by bisection inside one ngspice run, as the retime bench does.

import os
import pathlib
import re
import shutil
import subprocess

PERIOD     = 1.6667e-9     # 600 MHz receive clock
EDGE       = 40e-12        # bench source edges
SOURCE     = 200           # bench source impedance, ohm
EARLY      = 400e-12       # data this early or late sets the nominal clock-to-q
LOW, HIGH  = -150e-12, 300e-12
HALVINGS   = 9             # 450 ps down to 0.9 ps
PUSHOUT    = 1.1           # pass while clock-to-q stays within 10 % of nominal
STOP       = 3.4e-9

RESULTS = ("flop_setup_rise_s", "flop_setup_fall_s", "flop_hold_rise_s", "flop_hold_fall_s")
FAILURES = ("timestep too small", "aborted", "error")


class FlopError(RuntimeError):
    pass


def deck(header, netlist, vdd):
    """Fixture and bisection; the flop captures at the second rising clk edge.

    Every vector of the loop is made before the first transient, because each
    transient opens a new plot and a vector made inside it is lost with it.
    """
    tedge = 1e-9 + PERIOD + 50e-12
    lines = [
        "* retime flop window",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        ".param rising = 1",
        ".param mode = 0",
        f".param tsu = {EARLY:.4g}",
        f".param thold = {EARLY:.4g}",
        f".param tedge = {tedge:.6g}",
        f".param dstart = {{{vdd:.4g}*(1 - rising)}}",
        f".param dfinal = {{{vdd:.4g}*rising}}",
        ".param tarrive = {mode == 0 ? tedge - tsu : tedge - 600p}",
        ".param tleave = {mode == 0 ? tedge + 1n : tedge + thold}",
        "",
        f"Vdd     vdd     0  {vdd:.4g}",
        f"Vclock  csource 0  pulse(0 {vdd:.4g} 1n {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        f"Rclock  csource cin {SOURCE}",
        f"Vdata   dsource 0  pwl(0 {{dstart}} {{tarrive-{EDGE / 2:.3g}}} {{dstart}} {{tarrive+{EDGE / 2:.3g}}} {{dfinal}}",
        f"+                    {{tleave-{EDGE / 2:.3g}}} {{dfinal}} {{tleave+{EDGE / 2:.3g}}} {{dstart}})",
        f"Rdata   dsource d  {SOURCE}",
        "",
        "Xsplit   cin clk clkb vdd 0 clock_split",
        "Xtest    d     clk  q     vdd 0 retime_flop",
        "Xeven    q     clkb qeven vdd 0 retime_flop",
        "Xodd     d     clkb qodd  vdd 0 retime_flop",
        "Xdivider clk   0    half  vdd 0 divider",
        "XCw_d    d     0 cparasitic c=6f",
        "XCw_q    q     0 cparasitic c=2f",
        "XCw_clk  clk   0 cparasitic c=8f",
        "XCw_clkb clkb  0 cparasitic c=8f",
        "",
        ".control",
        "set num_threads=1",
        *[f"let {name} = 0" for name in ("trial", "direction", "testmode", "low", "high", "middle",
                                        "iteration", "pass", "nominal", "point", "half")],
        "while trial < 4",
        "  let direction = 1 - (trial - 2*floor(trial/2))",
        "  let testmode = floor(trial/2)",
        "  set point_value = none",
        "  alterparam rising = $&direction",
        "  alterparam mode = 0",
        f"  alterparam tsu = {EARLY:.4g}",
        f"  alterparam thold = {EARLY:.4g}",
        "  reset",
        f"  tran 5p {STOP:.4g}",
        "  let half = v(vdd)[0]/2",
        "  meas tran tc when v(clk)=half rise=2",
        "  if direction > 0.5",
        "    meas tran tq when v(q)=half rise=1 td=$&tc",
        "  else",
        "    meas tran tq when v(q)=half fall=1 td=$&tc",
        "  end",
        "  let nominal = tq - tc",
        "  set nominal_value = \"$&nominal\"",
        f"  let low = {LOW:.4g}",
        f"  let high = {HIGH:.4g}",
        "  let iteration = 0",
        f"  while iteration < {HALVINGS}",
        "    let middle = (low + high)/2",
        "    if testmode < 0.5",
        "      alterparam tsu = $&middle",
        "    else",
        "      alterparam mode = 1",
        "      alterparam thold = $&middle",
        "    end",
        "    reset",
        f"    tran 5p {STOP:.4g}",
        "    let half = v(vdd)[0]/2",
        "    let nominal = $nominal_value",
        "    meas tran tc when v(clk)=half rise=2",
        f"    meas tran vend find v(q) at={STOP - 50e-12:.4g}",
        "    let pass = 0",
        "    if direction > 0.5",
        "      if vend > half",
        "        meas tran tq when v(q)=half rise=1 td=$&tc",
        f"        let pass = (tq - tc) <= {PUSHOUT}*nominal",
        "      end",
        "    else",
        "      if vend < half",
        "        meas tran tq when v(q)=half fall=1 td=$&tc",
        f"        let pass = (tq - tc) <= {PUSHOUT}*nominal",
        "      end",
        "    end",
        "    if pass > 0.5",
        "      let high = middle",
        "      if testmode < 0.5",
        "        meas tran tdata when v(d)=half cross=1 td=1.5e-9",
        "        let point = tc - tdata",
        "      else",
        "        meas tran tdata when v(d)=half cross=2 td=1.5e-9",
        "        let point = tdata - tc",
        "      end",
        "      set point_value = \"$&point\"",
        "    else",
        "      let low = middle",
        "    end",
        "    let iteration = iteration + 1",
        "  end",
        "  echo flop_trial_$&trial = $point_value",
        "  let trial = trial + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(log):
    """Setup and hold in seconds from the run's log, the worse of both data directions."""
    lowered = log.lower()
    for failure in FAILURES:
        if failure in lowered:
            raise FlopError(f"the flop run reports '{failure}'")
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*flop_trial_(\d+)\s*=\s*(\S+)\s*", line)
        if match:
            found[int(float(match.group(1)))] = match.group(2)
    values = []
    for trial, name in enumerate(RESULTS):
        if trial not in found:
            raise FlopError(f"the flop run printed no {name}")
        try:
            value = float(found[trial])
        except ValueError:
            raise FlopError(f"{name} never passed within {HIGH * 1e12:.0f} ps ({found[trial]!r})") from None
        if not LOW < value < HIGH:
            raise FlopError(f"{name} = {value:.4g} s lies outside the search range")
        values.append(value)
    setup_rise, setup_fall, hold_rise, hold_fall = values
    return max(setup_rise, setup_fall), max(hold_rise, hold_fall)


def _environment(folder):
    """Child environment. Outside signoff the kit's start-up file is copied beside the deck, and
    PDK is set for it because the shell may name another kit."""
    environment = dict(os.environ)
    if environment.get("SPICE_USERINIT_DIR"):
        return environment
    source = pathlib.Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise FlopError(f"no ngspice start-up file at {source}")
    shutil.copyfile(source, folder / ".spiceinit")
    environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["PDK"] = "ihp-sg13g2"
    return environment


def measure_flop_window(header, netlist, folder, vdd):
    """Setup and hold (seconds) of the retime flop through the corner's header and netlist."""
    header, netlist, folder = pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(folder)
    for path in (header, netlist):
        if not path.is_file():
            raise FlopError(f"{path}: no such file")
    if shutil.which("ngspice") is None:
        raise FlopError("ngspice is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "flop.sp").write_text(deck(header.resolve(), netlist.resolve(), float(vdd)))
    done = subprocess.run(["ngspice", "-b", "flop.sp"], cwd=folder, env=_environment(folder),
                          capture_output=True, text=True, check=False)
    log = done.stdout + done.stderr
    (folder / "flop.log").write_text(log)
    if done.returncode != 0:
        raise FlopError(f"ngspice failed on the flop run (exit {done.returncode}); see {folder / 'flop.log'}")
    return parse(log)
