=====================
Kilt Lane: Datasheet
=====================

1. Description
==============

Kilt is an inductively coupled die-to-die lane on IHP SG13G2 with 1.2 V sg13_lv MOS devices. It
carries an 8-bit word at 150 MHz (1.2 Gb/s, UI = 833.3 ps) between stacked dies with no TSV, over a
short channel (15 um, the adjacent die) or a long one (40 um, two tiers up). A serialiser on four
300 MHz phases drives an H-bridge, which turns each data edge into a current pulse of length
t_pulse through a square spiral coil of 84 um in TopMetal2 and TopMetal1. The receive coil, biased
at vdd/2, feeds a comparator that sets its state on a positive lobe and resets it on a negative
one, and blanks the opposite lobe detector for a hold-off window after each decision so that the
pulse's tail cannot undo it. A 600 MHz clock launched in quadrature crosses on a second coil pair
with the same transmitter and comparator, passes a switched-capacitor deskew line, and retimes the
data on both edges; two 1:2 deserialisers hand four bits at 300 MHz to the logic.

Every transistor figure in this datasheet comes from a simulation of the schematic with estimated
wire loads, and every figure marked as a model figure comes from the peak-distortion model fed by
block runs of the same schematics. No block is drawn yet, and no figure comes from an extracted
layout.

2. Blocks
=========

The lane is built from the leaf blocks in the following table. Each is one subcircuit in its own
file, with vdd and vss as its last ports; codes are binary with the most significant bit first.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Block
     - Ports
     - Function
   * - serialiser
     - d0 d1 d2 d3 ph0 ph90 ph180 ph270 out
     - 4:1 transmission-gate mux with a latch in each branch, so the word may change at one
       instant 100 to 400 ps after ph0 rises; d0 leaves in the ph90 window
   * - mux_match
     - in en out
     - clock launch stage with the serialiser's output gate; en is retimed to in and holds out low
   * - predriver
     - in short pa na pb nb
     - leg A follows in, leg B follows it t_pulse later (two delay cells in both modes), with
       break-before-make gate drive
   * - hbridge
     - pa na pb nb short coil_a coil_b
     - two legs of about 3.9 ohm switches at tt; short disables half of each switch and closes a
       transmission gate across the coil, which brings the drive to about half the supply; short
       carries 3.7 pF inside the block
   * - coil_bias
     - en coil_a coil_b vmid
     - rppd divider to vdd/2 and 82 ohm from each coil terminal to vmid, which damps the coil
   * - comparator
     - inp inn en cal short os4..os0 th5..th0 out
     - AC-coupled resistor-loaded front end (fep, fen) whose coupling nodes are shorted to their
       bias while en is low or cal is high, two lobe detectors whose 6-bit threshold is an I x R
       shift ahead of their gain, a state latch held low while en is low or cal is high, and a
       hold-off started by every firing and timed by one t_pulse cell; with cal high, out follows
       the set detector (short low) or the inverted reset detector (short high); os4 high adds the
       trim magnitude to the input
   * - deskew
     - in c5..c0 out
     - 18-inverter line with 64 codes of switched cap_cmim loads
   * - clock_split
     - in clk clkb
     - complementary retiming clocks
   * - retime_flop
     - d clk q
     - transmission-gate master-slave flop on the rising edge
   * - divider
     - clk rst clk_half
     - divide by 2 with an asynchronous reset
   * - deserialiser
     - d clk_half q0 q1
     - 1:2; q0 and q1 change after the rising edge of clk_half, and q1 is the earlier bit

The levels above the leaf blocks, the supply entry through pads and damped decoupling, and the
aggressor lane of the bench are in blocks/lane.sp.

3. Operating conditions
=======================

The lane is signed off at the three corners of the following table. The sheet resistances set
the coil resistance, with their temperature coefficients applied by the channel model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
     - rs_tm1 / rs_tm2 (ohm/sq)
   * - tt
     - tt
     - 1.20
     - 25
     - typical
     - 0.018 / 0.011
   * - slow
     - ss
     - 1.14
     - 125
     - wcs
     - 0.021 / 0.0145
   * - fast
     - ff
     - 1.26
     - -40
     - bcs
     - 0.015 / 0.0075

4. Codes and training
=====================

The logic trains every code of the receive lane. The lane bench applies to the transistor deck the
codes that the logic found on the model of the same corner, and a lane run whose model run cannot
train fails, because it has no codes. The codes trained at tt are given in the following table
(model bench, tt, schematic).

.. list-table::
   :header-rows: 1

   * - Corner, channel
     - th_data
     - th_clock
     - os_data
     - os_clock
     - deskew
   * - tt, long
     - 20
     - 20
     - 0
     - 0
     - 28
   * - tt, short
     - 28
     - 25
     - 0
     - 0
     - 27

Offset codes are sign-magnitude ({os4, os3..os0} as an unsigned number). At fast the logic trained
th_data 37, th_clock 30 and deskew 31 on the long channel, on the comparator as it was before its
cal-mode change (model bench, fast). At slow no threshold code works on either channel's pattern,
so the logic trains no codes there.

5. Characteristics
==================

The figures of the following table were measured at tt unless the run says otherwise. The lane
figures come from the lane bench on the 40 um channel at 1.2 Gb/s, with PRBS7 after a preamble of
8 alternating bits, the word driven from one ph0 edge, the codes trained by the logic on the model
and an aggressor lane with an independent PRBS7. The lane does not work at slow yet, and the
model's voltage margin is negative at tt and fast; the reasons and every other open row are in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Run
   * - PRBS7 bit errors, 40 um, 1.2 Gb/s
     - 0 of 127 compared
     - lane bench, tt, schematic (codes th_data 20, th_clock 20, deskew 28)
   * - Eye width at the retiming flop inputs
     - 0.822 UI
     - lane bench, tt, schematic (flop window 41.5 / 11.0 ps at the corner)
   * - Eye height at the comparator input
     - 118.9 mV
     - lane bench, tt, schematic (smallest lobe 142.8 mV, largest residual 23.9 mV)
   * - Model eye against the lane, width / height
     - 9.3 / 8.6 %
     - lane bench, tt, schematic and model
   * - Energy per bit, data and clock paths, long mode
     - 10.81 pJ/b
     - lane bench, tt, schematic
   * - Transmit supply ripple, peak to peak
     - 46.9 mV
     - lane bench, tt, schematic
   * - Lane simulation cost
     - 4.42 CPU s a bit
     - lane bench, tt
   * - Model voltage and timing margin, long channel
     - -11.2 mV, 0.326 UI
     - model bench, tt (estimates, section 7)
   * - Cold wake, long / short channel
     - 785 / 830 word clocks
     - model bench, tt
   * - Wake from idle, long / short channel
     - 43 / 42 word clocks
     - model bench, tt
   * - Comparator working threshold codes on the channel's pattern, long / short
     - 17 to 25 / 21 to 36
     - model bench, tt
   * - Coil inductance, series resistance
     - 3.40 nH, 6.12 ohm
     - channel model, tt
   * - Coil shunt capacitance per terminal
     - 134 fF
     - channel model
   * - Own-pair coupling, 40 um / 15 um
     - 0.148 / 0.425
     - channel model, filament integration
   * - Lobe at the comparator input, 40 um, long mode
     - 150 / 124 / 164 mV
     - hbridge bench, tt / slow / fast (rising edge)
   * - Lobe at the comparator input, 15 um, short mode, rising / falling
     - 239 / 243, 201 / 187, 253 / 255 mV
     - hbridge bench, tt / slow / fast
   * - t_pulse, long / short mode, rising edge
     - 86 / 64 ps
     - hbridge bench, tt
   * - Gate energy per edge, long mode
     - 3.28 pJ
     - hbridge bench, tt
   * - Serialiser wrong bits, word from one ph0 edge at 100, 250 and 400 ps
     - 0 at every corner
     - serialiser bench, tt / slow / fast
   * - Serialiser word latency, ph0 edge to d0
     - 1.205 UI
     - serialiser bench, tt
   * - Clock launch mismatch against the serialiser
     - 3.1 ps or less
     - mux_match bench, tt / slow / fast
   * - Comparator working threshold codes, 40 um / 15 um
     - 11 to 23 / 13 to 32, 11 to 16 / 14 to 26, 8 to 23 / 9 to 28
     - window bench records, tt, slow, fast (runs win_A, read after the time limit)
   * - Comparator working thresholds, 40 um
     - 73.6 to 139.3 mV (tt), 51.3 to 152.4 mV (fast)
     - window bench records, scaled lobes in steps of 13 to 14 mV
   * - Comparator offset after trim, worst of 20 mismatch samples
     - 5.1 / 7.1 / 3.7 mV (the previous comparator; not run on this one)
     - comparator mismatch bench, tt / slow / fast
   * - Offset trim step at fep - fen
     - 5 mV (3 uA into 1.6 kohm), not yet measured at the input
     - schematic values
   * - Latch held through cal, release after cal falls
     - 3.9 / 3.6 / 4.8 mV, 107 / 141 / 80 ps
     - comparator_startup bench, tt / slow / fast
   * - Front end settled after en rises
     - 12.0 / 14.0 / 10.2 ns
     - comparator_startup bench, tt / slow / fast
   * - Comparator decision delay, lobe peak to out, 40 um
     - 456 / 681 / 342 ps
     - frontend bench, tt / slow / fast
   * - Comparator hold-off, 40 um
     - 310 / 345 / 270 ps
     - frontend bench, tt / slow / fast
   * - Comparator front-end bandwidth to fep and fen, peak gain
     - 4.80 / 4.38 / 5.30 GHz, 1.76 / 1.56 / 1.85
     - frontend bench, tt / slow / fast
   * - Front-end gain at the lobe, 40 um
     - 1.34 to 1.37 / 1.21 to 1.63 / 1.41 to 1.46
     - frontend bench, tt / slow / fast
   * - Largest residual after the hold-off at the input, 40 um / 15 um
     - 6.8 / 12.6, 0.9 / 4.2, 13.3 / 18.3 mV
     - frontend bench, tt, slow, fast
   * - Comparator supply current
     - 1.43 / 1.23 / 1.69 mA
     - frontend bench, tt / slow / fast
   * - Deskew step, worst adjacent codes
     - 12.2 / 18.6 / 8.2 ps
     - deskew bench, tt / slow / fast
   * - Deskew span
     - 677 / 1019 / 461 ps
     - deskew bench, tt / slow / fast
   * - Retime flop setup + hold
     - 51.6 / 78.0 / 37.6 ps
     - retime bench, tt / slow / fast

6. Logic
========

The transmit logic (rtl/tx_lane.sv) runs on ph0 at 300 MHz. It sends a preamble of silence, clock
only and training PRBS7 (x^7 + x^6 + 1, seed 0x7F), then a word-aligned end marker of 0xFF and
0x00, which PRBS7 cannot contain because it has no run of eight ones, and then user bytes. The
receive logic (rtl/rx_lane.sv) forms bytes from the four deserialiser outputs on clk_half, passes
them to the local 150 MHz clock through an 8-word FIFO with Gray pointers and three synchroniser
flops, released at half full, and aligns the bit order on the end marker. The PRBS7 checker counts
any run of more than seven equal bits as an error. The training sequencer runs on the local clock,
and every working state has a time-out.

A cold wake settles the bias, runs the offset search of both comparators in cal mode (sign at
magnitude zero, then successive approximation from bit 3 to bit 0), raises the clock threshold
until edges are lost and takes half that code, finds the edges of the error-free deskew window at
the clock threshold, the data threshold bounds at the window centre and the deskew window once
more, and is trained after 64 error-free words. A search that reaches the end of its range with no
failure takes that end as its bound and sets a bit in RANGE_END. Idle keeps every code and the
divider state, and a wake from idle needs bias settling, clock restart, alignment and 16
error-free words.

The register block (rtl/registers.sv) has 8-bit addresses and 16-bit data on the local clock, with
registered read data. Its registers are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 18 50 10 14

   * - Address
     - Name
     - Fields
     - Access
     - Reset
   * - 0x00
     - CONTROL
     - [0] enable (a rising edge starts a cold wake), [1] idle, [2] short mode, [3] force codes
     - RW
     - 0x0000
   * - 0x01
     - SETTLE
     - [7:0] cold settling, [15:8] settling from idle, in word clocks
     - RW
     - 0x0410
   * - 0x02
     - FORCE_THRESHOLD
     - [5:0] data, [13:8] clock
     - RW
     - 0x1616
   * - 0x03
     - FORCE_OFFSET
     - [4:0] data, [12:8] clock, as {os4..os0}
     - RW
     - 0x0000
   * - 0x04
     - FORCE_DESKEW
     - [5:0]
     - RW
     - 0x0020
   * - 0x08
     - STATUS
     - [3:0] state, [4] trained, [5] aligned, [6] no signal on data, [7] no signal on clock,
       [8] calibration failure on data, [9] calibration failure on clock, [10] time-out,
       [11] no eye, [12] clock lost, [13] FIFO error
     - RO
     - 0x0000
   * - 0x09
     - RANGE_END
     - [0] deskew low, [1] deskew high, [2] threshold low, [3] threshold high, [4] clock threshold
     - RO
     - 0x0000
   * - 0x0A
     - THRESHOLD
     - codes in use, [5:0] data, [13:8] clock
     - RO
     - 0x0000
   * - 0x0B
     - OFFSET
     - [4:0] data, [12:8] clock
     - RO
     - 0x0000
   * - 0x0C
     - DESKEW
     - [5:0]
     - RO
     - 0x0020
   * - 0x0D
     - ERROR_COUNT
     - checker bit errors from lock to the marker, saturating
     - RO, a write clears
     - 0x0000
   * - 0x0E
     - WAKE_COUNT
     - word clocks from the last wake request to trained
     - RO
     - 0x0000
   * - 0x0F
     - EDGE_COUNT
     - clk_half edges in the last window of 8 word clocks (16 nominal)
     - RO
     - 0x0000

The state field counts 0 off, 1 settle, 2 offset, 3 clock wait, 4 clock search, 5 data wait,
6 search, 7 lock, 8 marker, 9 run, 10 idle, 11 failed and 12 deskew scan. The host writes SETTLE
from the settling figures of the model, and the transmit die's preamble must be longer than the
worst training time (cold: settling plus 96 silent words, 16 words of clock only and 1,792 words of
training PRBS; from idle: settling, 8 and 256).

7. Model
========

The peak-distortion model (kilt/model.py) is fed at each corner by block runs of the schematics
(kilt/model_bench.py): the transmit pulse into each channel in its own mode with the coil bias and
the comparator as load, the crosstalk of the aggressor and clock coils, pattern runs of the
comparator on each channel's own pulse (isolated edges, runs of seven and 1-0-1 toggles) that find
the lowest and highest threshold codes with no added or lost edge and the code from which a running
clock loses edges, the comparator's threshold at the two ends of that window, its decision delay
against overdrive, its hold-off and its cal-mode output, the retiming flop's setup and hold, and the
deskew and clock path delays. The lobe and the tail that the detectors see are taken as the
thresholds half a code outside the window, because the preamplifier's recovery after each lobe acts
on the detectors as a tail far larger than the channel's own. The
receive voltage of any bit sequence is the superposition of the isolated edge responses, checked
once against a direct run of an 8-bit pattern (1.9 mV at the lobe peaks at tt). Peak distortion
over the run lengths within the tail span gives the smallest lobe, the largest late tail after the
hold-off and the crossing-time spread.

The margins are estimates at a bit error ratio of 1e-12 and assume the following: 2 mV rms
comparator noise and 8 ps rms jitter (Q = 7.03), the crosstalk of both neighbours, 3 % supply ripple
and 5 mV of offset after trim, taken per side at the codes that the logic trains. The eye width and
height that the model predicts for comparison with the lane bench are taken without noise. The
model also writes the table of the logic's lane model (tb/lane_model.sv) for each corner and
channel, and the wake figures come from the logic running on that table.

8. Open items
=============

The rows not yet met and the parts not yet built are listed, each with its reason, in
signoff/pending, which CI prints on every run. The area section of this datasheet (bandwidth per
unit area, silicon under the coils and the two top metals, and the serialiser estimate) is one of
them.
