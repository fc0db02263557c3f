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
peak-distortion model fed by block runs of the same schematics. A lane run proves no low error
rate: it counts the bits that it simulated. Model margins are estimates at a bit error ratio of
1e-12 with 2 mV rms comparator noise and 8 ps rms jitter.

| Figure | Value | Run |
|---|---|---|
| PRBS7 bit errors, long channel (40 um), 1.2 Gb/s, trained codes | 0 of 127 bits compared | lane bench, tt, schematic |
| Eye width at the retiming flop inputs | 0.822 UI | lane bench, tt, schematic |
| Eye height at the comparator input | 118.9 mV (smallest lobe 142.8 mV, largest residual 23.9 mV) | lane bench, tt, schematic |
| Model eye against the lane, width / height | 9.3 / 8.6 % | lane bench, tt, schematic and model |
| Energy, data and clock paths, long mode | 10.81 pJ/b | lane bench, tt, schematic |
| Lane simulation cost | 4.42 CPU s a bit (aim 3) | lane bench, tt |
| Model margin, long channel | -11.2 mV, 0.326 UI (limit 20 mV, 0.2 UI, open) | model bench, tt |
| Cold wake, long / short channel | 785 / 830 word clocks | model bench (logic on the lane model), tt |
| Wake from idle, long / short channel | 43 / 42 word clocks | model bench, tt |
| Comparator working codes on each channel's pattern, long / short | 17 to 25 / 21 to 36 (tt); none at slow | model bench, tt / slow |
| Comparator offset after trim, worst of 20 samples | 5.1 / 7.1 / 3.7 mV | comparator mismatch bench, tt / slow / fast |
| Logic testbench | 27 cases, 0 failures, 0 unknown outputs after reset | logic bench (development tables) |
| Deskew step, worst adjacent codes | 12.2 / 18.6 / 8.2 ps | deskew bench, tt / slow / fast |
| Deskew span | 677 / 1019 / 461 ps | deskew bench, tt / slow / fast |
| Short-mode lobe, 15 um, rising / falling | 239 / 243 mV (tt), against 436 / 428 mV in long mode | hbridge bench, tt |
| Coil inductance, resistance at tt | 3.40 nH, 6.1 ohm | channel model |
| Own-pair coupling, long / short | 0.148 / 0.425 | channel model (filament integration) |

The lane takes its codes from the logic trained on the model, which judges the comparator by
pattern runs on each channel's own pulse. At tt the long channel carries PRBS7 with no error. The
lane does not work yet at the slow corner, where no threshold code works on either channel, and
the model's voltage margin is negative at tt, because the comparator's preamplifier recovers from
each lobe with a swing that the detectors see as a tail. Every row of the specification not yet
met, and every part not yet built, is in signoff/pending with its reason. The comparator's front
end is the open item that most of them wait for.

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
design benches run at the three corners with `make window` (comparator window), `make model`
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
