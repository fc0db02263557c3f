# Kilt

Kilt is an inductively coupled die-to-die lane for a 3-D memory stack on IHP SG13G2, built from
1.2 V sg13_lv MOS devices. It carries an 8-bit word at 150 MHz (1.2 Gb/s) between stacked dies
with no TSV, over a short channel (the adjacent die, 15 um) or a long one (two tiers up, 40 um).
Each data edge becomes a current pulse from an H-bridge through a planar spiral coil in TopMetal1
and TopMetal2; the coil on the other die feeds a comparator with a hold-off, which rebuilds the NRZ
data. A 600 MHz clock, launched in quadrature, is forwarded on a second coil pair, and both of its
edges retime the data.

```
 words --4b@300M--> serialiser --> predriver --> H-bridge --> coil ))) coil --> comparator --> replica deskew --> retime flops --> 2 x 1:2 deserialiser --> logic
         ph0..ph270                (t_pulse)                   channel  coil_bias                   (code 32)      rise, fall,      clk_half from divider
 clk600 (quadrature) --> mux_match --> predriver --> H-bridge --> coil ))) coil --> comparator --> deskew (code) --> clock_split --^
```

## Results

The table gives the figures that exist today, each with the run that made it. Transistor figures
come from simulations of the schematics (no block is drawn yet), and model figures from the
peak-distortion model fed by block runs of the same schematics. The lane runs are design runs of
the lane bench (`signoff sim signoff/lane.toml lane`) on the codes that the logic trained on the
model at the same corner. A lane run proves no low error rate: it counts the bits that it
simulated. Model margins are estimates at a bit error ratio of 1e-12 with 2 mV rms comparator
noise and 8 ps rms jitter.

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| PRBS7 bit errors, long channel (40 um), 1.2 Gb/s | 0 of 127 | no codes trained | 0 of 127 | lane bench, schematic |
| PRBS7 bit errors, short channel (15 um), short mode | 0 of 127 | 0 of 127 | 0 of 127 | lane bench, schematic |
| Eye width at the retiming flops, long / short | 0.914 / 0.914 UI | - / 0.823 UI | 0.908 / 0.930 UI | lane bench, schematic |
| Eye height at the comparator input, long / short | 112.0 / 174.4 mV | - / 123.8 mV | 135.2 / 217.8 mV | lane bench, schematic |
| Model eye against the lane, long channel, width / height | 2.2 / 10.1 % | - | 1.7 / 8.2 % | lane bench, schematic and model |
| Energy, data and clock paths, long mode | 12.65 pJ/b | | | lane bench, schematic |
| Lane simulation cost | 6.2 CPU s a bit | 5.5 (short) | 6.9 | lane bench |
| PRBS7 at 1.6 Gb/s, short channel (stretch) | 0 of 127 | | | lane bench, schematic |
| Model margin, long channel | 10.35 mV, 0.324 UI | no codes trained | 23.68 mV, 0.334 UI | model bench |
| Cold wake, long / short | 886 / 917 | - / 920 | 776 / 817 word clocks | model bench (logic on the lane model) |
| Wake from idle, long / short | 38 / 39 | - / 38 | 40 / 38 word clocks | model bench |
| Comparator offset after trim, worst sample with a figure | 5.58 mV | 4.06 mV | 8.06 mV | mismatch bench, 20 samples, comparator of design notes 3.20 (16, 13 and 18 gave a figure) |
| Comparator front end to fep and fen, bandwidth and gain | 4.80 GHz, 1.76 | 4.38 GHz, 1.56 | 5.30 GHz, 1.85 | frontend bench, schematic |
| Comparator supply current | 1.44 mA | 1.24 mA | 1.71 mA | comparator_tran bench, schematic |
| Rising against falling lobe at the comparator input, long mode | 5 ps | 11 ps | 4 ps | hbridge bench, schematic |
| Logic testbench | 44 cases, 0 failures, 0 unknown outputs after reset | | | logic bench (development and model tables) |
| Deskew step, worst adjacent codes / span | 12.2 / 677 ps | 18.6 / 1019 ps | 8.2 / 461 ps | deskew bench |

The comparator was rebuilt around a wideband resistor-loaded front end, and the lane now carries
PRBS7 with no error on both channels at tt and fast and on the short channel at slow. The logic
trains no codes on the model's slow long-channel table yet, because its clock search lands on a
code at which the latch falls back after a large lobe. The model's voltage margin is under its row
at tt, and the comparator's two detectors differ by more than its trim can centre in some mismatch
samples. Every row of the specification not yet met, and every part not yet built, is in
signoff/pending with its reason.

![Model margin against the codes](doc/figures/margin_scan.png)

![Training trace of a cold wake](doc/figures/training_trace.png)

The figures of the last sign-off run stand in build/signoff/lane/spec/table.md after
`make signoff`.

## Use

Two commands set up and check the lane. The first runs the lane bench at the typical corner
(the model, the logic's training on it, then the transistor deck with the trained codes) and writes
doc/figures/lane_eye.png; the second runs the tests.

```
make lane
make test
```

`make signoff` runs the sign-off on every configuration in signoff/, as CI does (.ci/run). The
design benches run at the three corners with `make window` (comparator window), `signoff sim signoff/lane.toml frontend` (comparator front end), `make model`
(model bench, and the margin-scan plot) and `make logic` (logic testbench, and the training-trace
plot); `make opposite` combines the slow transmitter with the fast receiver and the reverse, and
`make lane-tables` copies the model's lane tables into tb/tables/. `make crossed` runs the block
benches at the crossed corners (slow and cold, fast and hot at the low supply, and each corner's
transistors with the other's passives) from a configuration that it writes into build/crossed, so
sign-off never runs them, and the design notes give the results in section 9. The figures in
doc/figures are generated by kilt/plots.py and kilt/logic.py, the sizing tables in tables/ by
kilt/tables.py (`make tables`), and the development lane tables in tests/cases/ by
`python -m kilt.logic cases`.

## Sign-off

The project needs `signoff`, a tool installed on the machine, to judge what is built. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list, which is not a sign-off.

## Packages

Python 3 with numpy, scipy, matplotlib and pytest from PyPI (requirements.txt, installed into
build/venv by `make venv`), ngspice with the kit's OSDI models, Icarus Verilog (iverilog and vvp)
for the logic, and the IHP SG13G2 kit under $PDK_ROOT.
