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
come from simulations of the schematics unless the source names the extracted layout, and model
figures from the peak-distortion model fed by block runs of the same schematics. The comparator
and its coil bias are drawn (layout/comparator.py), and sign-off simulates their extracted
netlists; on the drawn comparator the model stops and the lane does not train yet (see below), so
the lane and model rows of the table are those of the schematic. The lane runs are design runs of
the lane bench (`signoff sim signoff/lane.toml lane`) on the codes that the logic trained on the
model at the same corner. A lane run proves no low error rate: it counts the bits that it
simulated. Model margins are estimates at a bit error ratio of 1e-12 with 2 mV rms comparator
noise and 8 ps rms jitter.

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| PRBS7 bit errors, long channel (40 um), 1.2 Gb/s | 0 of 127 | 0 of 127 | 0 of 127 | lane bench, schematic, run lane_rs |
| PRBS7 bit errors, short channel (15 um), short mode | 0 of 127 | 0 of 127 | 0 of 127 | lane bench, schematic, run lane_rs |
| Trained codes th_data / th_clock / deskew, long channel | 16 / 16 / 29 | 12 / 12 / 25 | 14 / 14 / 31 | logic on the model's tables, in the lane runs |
| Eye width at the retiming flops, long / short | 0.910 / 0.914 UI | 0.852 / 0.869 UI | 0.905 / 0.929 UI | lane bench, schematic, run lane_rs |
| Eye height at the comparator input, long / short | 126.1 / 201.5 mV | 98.0 / 162.4 mV | 145.3 / 224.4 mV | lane bench, schematic, run lane_rs |
| Model eye against the lane, long channel, width / height | 0.2 / 0.5 % | 1.8 / 5.2 % | 2.4 / 0.1 % | lane bench, schematic and model, run lane_rs |
| Energy, data and clock paths, long mode | 12.76 pJ/b | | | lane bench, schematic, run lane_rs |
| Lane simulation cost, long channel | 7.5 CPU s a bit | 6.9 | 8.6 | lane bench, run lane_rs, machine loaded near 8 |
| PRBS7 at 1.6 Gb/s, short channel (stretch) | 0 of 127 | | | lane bench, schematic, run lane_rs |
| Model margin, long channel | 13.66 mV, 0.332 UI | -1.74 mV, 0.326 UI | 23.49 mV, 0.335 UI | model bench, run model of make lane-tables |
| Cold wake, long / short | 982 / 993 | 986 / 996 | 855 / 913 word clocks | model bench (logic on the lane model) |
| Wake from idle, long / short | 38 / 38 | 38 / 38 | 38 / 38 word clocks | model bench |
| Comparator offset after trim, worst sample with a figure | 7.06 mV | 5.33 mV | 8.70 mV | mismatch bench, 20 samples, runs off_Z (16, 13 and 19 gave a figure) |
| Comparator front end to fep and fen, bandwidth and gain | 5.01 GHz, 1.84 | 4.56 GHz, 1.61 | 5.59 GHz, 1.98 | frontend bench, schematic, runs fe_Z |
| Comparator supply current | 1.48 mA | 1.29 mA | 1.75 mA | frontend bench, schematic, runs fe_Z |
| Rising against falling lobe at the comparator input, long mode | 5 ps | 11 ps | 4 ps | hbridge bench, schematic |
| Logic testbench | 45 cases, 0 failures, 0 unknown outputs after reset | | | logic bench (development and model tables) |
| Deskew step, worst adjacent codes / span | 12.2 / 677 ps | 18.6 / 1019 ps | 8.2 / 461 ps | deskew bench |
| Comparator decision delay, lobe peak to out, code 12 | 448 ps | no falling decision | 337 ps | comparator_delay bench, extracted layout, signoff/comparator.toml |
| Coil bias vmid against vdd/2 | -0.58 mV | 0.65 mV | -0.31 mV | coil_bias bench, extracted layout, signoff/coil_bias.toml |
| Drawn area, comparator / coil bias | 15,627 / 885 um2 | | | layout/comparator.py, DRC 0 errors, LVS match |

The lane carries PRBS7 with no error on both channels at tt, slow and fast, on the codes that the
logic trains on the model of the same corner. The model's voltage margin is under its row at tt and
slow, and some mismatch samples of the comparator re-flip on the test lobe's tail, after three
recorded attempts at the comparator's front end. Every row of the specification not yet met, and
every part not yet built, is in signoff/pending with its reason.

The drawn comparator passes DRC and LVS but carries 8 to 19 fF of wiring on its fast nets, where
the schematic estimated 1 to 3 fF. Its detectors then need 25 to 30 % more front-end output to
fire, the model bench stops at threshold code 48 at every corner, and its decision at slow fails
(design notes 10.3 to 10.7, after three recorded attempts). At slow the lane therefore fails on
the long channel, since no threshold code rebuilds the data without a falling decision, and at tt
and fast the lane runs no bits, because the logic has no trained codes. The detectors and front end
must be resized for the drawn wiring and drawn again, so the lane rows, which sign-off now judges
on the extracted comparator, stand open in signoff/pending until then.

![Layout of the comparator and coil bias](doc/figures/layout.png)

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
`make lane-tables` copies the model's lane tables into tb/tables/. `make layout` draws the
comparator and coil bias into build/gds and stops on crossed wires or on N+ active more than 20 um
from a substrate tie, and `make layout-plot` writes doc/figures/layout.png. `make crossed` runs the block
benches at the crossed corners (slow and cold, fast and hot at the low supply, and each corner's
transistors with the other's passives) from a configuration that it writes into build/crossed, so
sign-off never runs them, and the design notes give the results in section 9. The figures in
doc/figures are generated by kilt/plots.py, kilt/logic.py and layout/plot.py, the sizing tables in tables/ by
kilt/tables.py (`make tables`), and the development lane tables in tests/cases/ by
`python -m kilt.logic cases`.

## Sign-off

The project needs `signoff`, a tool installed on the machine, to judge what is built. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list, which is not a sign-off.

## Packages

Python 3 with numpy, scipy, matplotlib, pytest and gdstk from PyPI (requirements.txt, installed into
build/venv by `make venv`), ngspice with the kit's OSDI models, Icarus Verilog (iverilog and vvp)
for the logic, and the IHP SG13G2 kit under $PDK_ROOT.
