# ==============================================================================
# plots.py                Figures for the lane documentation
# ==============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import numpy as np

from kilt import channel, lane_bench, waves

REPOSITORY = Path(__file__).resolve().parent.parent
FIGURES = REPOSITORY / "doc" / "figures"
GAPS_UM = (15, 40)


def _save(figure, output):
    figure.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
    return output


# ------------------------------------------------------------------------------
# Channel pulse
# ------------------------------------------------------------------------------

def channel_pulse(output=FIGURES / "channel_pulse.png", corner="tt"):
    rs_tm1, rs_tm2, temp_c = channel.corner_conditions(corner)
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)

    for gap in GAPS_UM:
        folder = REPOSITORY / "build" / "channel" / f"plot_{corner}_{gap}um"
        time, volts, _ = channel.pulse_check(gap, rs_tm1, rs_tm2, temp_c, folder=folder)
        figures = channel.pulse_figures(time, volts)
        label = (f"{gap} um gap (peak {figures['peak_v'] * 1e3:.0f} mV, "
                 f"tail {figures['tail_v'] * 1e3:.0f} mV)")
        axes.plot(time * 1e12, volts * 1e3, label=label)

    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlim(0, channel.CHECK_STOP * 1e12)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("v(rx_data_a) - v(rx_data_b) (mV)")
    axes.set_title(f"Received pulse, 90 ps H-bridge pulse, 82 ohm coil bias, {corner}")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    return _save(figure, output)


# ------------------------------------------------------------------------------
# Lane eye at the retiming flops
# ------------------------------------------------------------------------------

def latest_lane_run(corner="tt"):
    """The wrdata file of the last 'signoff sim' lane run at this corner."""
    runs = f"*/spec/lane/{corner}_gap_um_40*_rate_mbps_1200*/lane.txt"
    found = sorted((REPOSITORY / "build" / "signoff").glob(runs), key=lambda path: path.stat().st_mtime)
    if not found:
        raise RuntimeError(f"no lane run at {corner}: run 'signoff sim signoff/lane.toml lane --corner {corner}' first")
    return found[-1]


def lane_eye(output=FIGURES / "lane_eye.png", corner="tt", run=None):
    run = Path(run) if run else latest_lane_run(corner)
    data = waves.read_wrdata(run, lane_bench.VECTORS)
    time = data["time"]
    vdd = float(np.median(data["v(vdd_tx)"] - data["v(vss_tx)"]))
    ui = float(np.median(np.diff(waves.crossings(time, data["v(clk)"], vdd / 2, 0))))
    start = lane_bench.START + lane_bench.PREAMBLE_BITS * ui
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6), dpi=100, sharex=True)

    # Retiming flop input against each sampling edge
    for clock, colour in (("v(clk)", "tab:blue"), ("v(clkb)", "tab:orange")):
        for edge in waves.crossings(time, data[clock], vdd / 2, +1):
            if edge < start or edge + ui > time[-1]:
                continue
            window = (time > edge - ui) & (time < edge + ui)
            upper.plot((time[window] - edge) / ui, data["v(xrxd.sample)"][window], color=colour,
                       linewidth=0.5, alpha=0.5)
    upper.axvline(0, color="black", linewidth=0.8)
    upper.set_ylabel("retiming flop d (V)")
    upper.set_title(f"Lane bench, {corner}, 40 um, 1.2 Gb/s PRBS7, schematic (blue clk, orange clkb)", fontsize=10)
    upper.grid(alpha=0.3)

    # Comparator input against the same edges, delayed by the data path
    for edge in waves.crossings(time, data["v(clk)"], vdd / 2, 0):
        if edge < start or edge + ui > time[-1]:
            continue
        window = (time > edge - ui) & (time < edge + ui)
        lower.plot((time[window] - edge) / ui, 1e3 * (data["v(rxd_a)"] - data["v(rxd_b)"])[window],
                   color="tab:green", linewidth=0.5, alpha=0.5)
    lower.set_xlabel("time from sampling edge (UI)")
    lower.set_ylabel("comparator input (mV)")
    lower.grid(alpha=0.3)
    return _save(figure, output)


# ------------------------------------------------------------------------------
# Model margin against the codes
# ------------------------------------------------------------------------------

CORNER_COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}


def margin_curves(blocks, name="long"):
    """Voltage margin against threshold code and timing margin against deskew code."""
    from kilt import model
    codes = model.centre_codes(blocks, name)
    voltage = []
    for th in range(model.CODES):
        found = model.margins(blocks, name, dict(codes, th_data=th))
        voltage.append(found.mv)
    timing = []
    for deskew in range(model.CODES):
        found = model.margins(blocks, name, dict(codes, deskew=deskew))
        timing.append(found.ui)
    return codes, np.array(voltage), np.array(timing)


def margin_scan(runs, output=FIGURES / "margin_scan.png"):
    """runs maps a corner name to the blocks.json of its model run."""
    from kilt import model
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4), dpi=100)
    for corner, path in runs.items():
        blocks = model.load_blocks(path)
        codes, voltage, timing = margin_curves(blocks)
        colour = CORNER_COLOURS.get(corner)
        left.plot(range(model.CODES), voltage, color=colour,
                  label=f"{corner} (deskew {codes['deskew']})")
        right.plot(range(model.CODES), timing, color=colour,
                   label=f"{corner} (threshold {codes['th_data']})")
    left.axhline(20, color="black", linewidth=0.8, linestyle="--")
    right.axhline(0.2, color="black", linewidth=0.8, linestyle="--")
    left.set_xlabel("data threshold code")
    left.set_ylabel("voltage margin at 1e-12 (mV)")
    right.set_xlabel("clock deskew code")
    right.set_ylabel("timing margin at 1e-12 (UI)")
    left.set_ylim(-60, 60)
    right.set_ylim(-0.2, 0.5)
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("Long channel, peak-distortion model about the middle of its open codes, "
                    "2 mV rms noise and 8 ps rms jitter at 1e-12", fontsize=10)
    return _save(figure, output)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.plots",
                                     description="Write the documentation figures")
    commands = parser.add_subparsers(dest="command", required=True)

    pulse = commands.add_parser("channel", help="received pulse at both gaps")
    pulse.add_argument("--corner", default="tt")
    pulse.add_argument("--output", default=str(FIGURES / "channel_pulse.png"))
    pulse.set_defaults(run=lambda args: channel_pulse(args.output, args.corner))

    eye = commands.add_parser("eye", help="lane eye at the retiming flops, from the last lane run")
    eye.add_argument("--corner", default="tt")
    eye.add_argument("--wave", help="a lane.txt written by the lane bench")
    eye.add_argument("--output", default=str(FIGURES / "lane_eye.png"))
    eye.set_defaults(run=lambda args: lane_eye(args.output, args.corner, args.wave))

    scan = commands.add_parser("margin-scan", help="model margin against the codes at each corner")
    scan.add_argument("runs", nargs="+", metavar="CORNER=BLOCKS",
                      help="corner name and the blocks.json of its model run")
    scan.add_argument("--output", default=str(FIGURES / "margin_scan.png"))
    scan.set_defaults(run=lambda args: margin_scan(dict(run.split("=", 1) for run in args.runs), args.output))

    args = parser.parse_args(argv)
    try:
        written = args.run(args)
    except (ValueError, RuntimeError) as error:
        print(f"kilt.plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
