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

The transistor figures of sections 4, 5 and 7 come from simulations of the schematic with
estimated wire loads, and every figure marked as a model figure comes from the peak-distortion
model fed by block runs of the same schematics. The comparator and its coil bias are now drawn,
and the figures of section 8 come from their extracted layouts. On the drawn comparator the lane
does not train yet (section 8.3), so the lane figures of section 5 are those of the schematic.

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
       break-before-make gate drive; leg A's P and N turn-on are matched so that both lobes leave
       together, and leg B turns on quickly to catch the coil node near the rail
   * - hbridge
     - pa na pb nb short coil_a coil_b
     - two legs of about 3.9 ohm switches at tt; short disables half of each switch and closes a
       transmission gate across the coil, which brings the drive to about half the supply; short
       feeds only a mode inverter, which drives the block's own shortb and short copy (7.4 and
       3.7 pF), and is driven through 1 kohm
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
and an aggressor lane with an independent PRBS7. The model's voltage margin is under its row at tt
and slow; the reasons and every other open row are in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Run
   * - PRBS7 bit errors, 40 um, 1.2 Gb/s
     - 0 of 127 compared at tt, slow and fast
     - lane bench, tt / slow / fast, schematic, run lane_rs (codes th_data 16 / 12 / 14, th_clock
       16 / 12 / 14, deskew 29 / 25 / 31)
   * - PRBS7 bit errors, 15 um, 1.2 Gb/s, short mode
     - 0 of 127 compared at tt, slow and fast
     - lane bench, tt / slow / fast, schematic, run lane_rs (th_data 24 / 20 / 20, th_clock
       25 / 20 / 22)
   * - Eye width at the retiming flop inputs, 40 um
     - 0.910 UI (tt), 0.852 UI (slow), 0.905 UI (fast)
     - lane bench, schematic, flop window of the same corner, run lane_rs
   * - Eye height at the comparator input, 40 um
     - 126.1 mV (tt), 98.0 mV (slow), 145.3 mV (fast)
     - lane bench, schematic, run lane_rs
   * - Model eye against the lane, width / height, 40 um
     - 0.2 / 0.5 % (tt), 1.8 / 5.2 % (slow), 2.4 / 0.1 % (fast)
     - lane bench, schematic and model, run lane_rs
   * - Energy per bit, data and clock paths, long mode
     - 12.76 pJ/b
     - lane bench, tt, schematic, run lane_rs
   * - Transmit supply ripple, peak to peak
     - 46.7 mV
     - lane bench, tt, schematic, run lane_rs
   * - Lane simulation cost, 40 um
     - 7.5 / 6.9 / 8.6 CPU s a bit
     - lane bench, tt / slow / fast, run lane_rs, on a machine loaded near 8
   * - Model voltage and timing margin, long channel
     - 13.66 mV, 0.332 UI (tt), -1.74 mV, 0.326 UI (slow), 23.49 mV, 0.335 UI (fast)
     - model bench (estimates, section 7), run model of make lane-tables
   * - Cold wake, long / short channel
     - 982 / 993 (tt), 986 / 996 (slow), 855 / 913 (fast) word clocks
     - model bench
   * - Wake from idle, long / short channel
     - 38 / 38 at every corner
     - model bench
   * - Coil inductance, series resistance
     - 3.40 nH, 6.12 ohm
     - channel model, tt
   * - Coil shunt capacitance per terminal
     - 134 fF
     - channel model
   * - Own-pair coupling, 40 um / 15 um
     - 0.148 / 0.425
     - channel model, filament integration
   * - Lobe at the comparator input, 40 um, long mode, rising / falling
     - 153 / 150, 128 / 119, 169 / 167 mV
     - hbridge bench, tt / slow / fast, schematic
   * - Lobe at the comparator input, 15 um, short mode, rising / falling
     - 239 / 247, 200 / 190, 259 / 260 mV
     - hbridge bench, tt / slow / fast, schematic
   * - Falling lobe against rising lobe at the comparator input, long mode 40 um / short mode 15 um
     - 5 / -6, 11 / -3, 4 / -4 ps
     - hbridge bench, tt / slow / fast, schematic (half-peak crossings)
   * - t_pulse, long / short mode, rising / falling edge
     - 87 / 83, 68 / 66 ps
     - hbridge bench, tt, schematic
   * - Mode net swing (pin behind 1 kohm, shortb, short copy), long / short mode
     - 18 / 31, 13 / 28, 26 / 39 mV
     - hbridge bench, tt / slow / fast, schematic
   * - Coil node, highest / lowest, long mode
     - 1.31 / -0.14, 1.31 / -0.19, 1.35 / -0.14 V
     - hbridge bench, tt / slow / fast, schematic
   * - Gate and bridge energy per edge, long mode
     - 3.86 and 1.81 pJ
     - hbridge bench, tt, schematic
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
     - window bench records, tt, slow, fast (runs win_A, read after the time limit, comparator of
       design notes 3.20)
   * - Comparator working thresholds, 40 um
     - 73.6 to 139.3 mV (tt), 51.3 to 152.4 mV (fast)
     - window bench records, scaled lobes in steps of 13 to 14 mV, comparator of design notes 3.20
   * - Comparator offset after trim, worst of the samples with a figure
     - 7.06 / 5.33 / 8.70 mV (16, 13 and 19 of 20 samples gave a figure)
     - comparator mismatch bench, tt / slow / fast, code 14 (runs off_Z_tt, off_Z_slow,
       off_Z_fast, schematic)
   * - Offset trim step at the input, mean of 20 samples
     - 2.58 / 2.82 / 2.72 mV, range 38.6 / 42.3 / 40.8 mV
     - comparator mismatch bench, tt / slow / fast
   * - Latch held through cal, release after cal falls
     - within 1.8 mV, 130 / 173 / 97 ps
     - comparator_startup bench, tt / slow / fast (runs start_Z2)
   * - Front end settled after en rises
     - 10.1 to 14.4 ns
     - comparator_startup bench, tt / slow / fast (runs start_Z2)
   * - Comparator decision delay, lobe peak to out, 40 um
     - 329 / 501 / 249 ps
     - frontend bench, tt / slow / fast (runs fe_Z)
   * - Comparator hold-off, 40 um
     - 405 / 483 / 335 ps
     - frontend bench, tt / slow / fast (runs fe_Z)
   * - Comparator front-end bandwidth to fep and fen, peak gain
     - 5.01 / 4.56 / 5.59 GHz, 1.84 / 1.61 / 1.98
     - frontend bench, tt / slow / fast (runs fe_Z)
   * - Front-end gain at the lobe, 40 um
     - 1.42 to 1.44 / 1.26 to 1.49 / 1.50 to 1.56
     - frontend bench, tt / slow / fast (runs fe_Z)
   * - Largest residual after the hold-off at the input, 40 um / 15 um
     - 11.2 / 10.1, 0.5 / 2.4, 12.2 / 15.9 mV
     - frontend bench, tt, slow, fast (runs fe_Z)
   * - Comparator supply current
     - 1.48 / 1.29 / 1.75 mA
     - frontend bench, tt / slow / fast (runs fe_Z)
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
only and training PRBS7, then a word-aligned end marker of 0xFF and 0x00, and then user bytes. The
training PRBS ends only at a word after which its next bit would be 0, so the first 1 of the
marker is always the first bit that breaks the PRBS. The user bytes are scrambled by an additive
PRBS of another polynomial, restarted from its seed at the end marker on both dies. The sequences
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Sequence
     - Polynomial and seed
     - Use
   * - Training PRBS7
     - x^7 + x^6 + 1, seed 0x7F
     - Restarted at the first training word; the checker judges it bit by bit
   * - End marker
     - 0xFF, then 0x00
     - PRBS7 has no run of eight ones, so the marker cannot occur inside it
   * - User scrambler
     - x^15 + x^14 + 1, seed 0x7FFF
     - XORed onto each user byte, eight generator bits a byte, bit 0 first; its longest run is
       15 bits

The receive logic (rtl/rx_lane.sv) forms bytes from the four deserialiser outputs on clk_half and
passes them to the local 150 MHz clock through an 8-word FIFO with Gray pointers and three
synchroniser flops, released at half full. The two dies must share one reference clock, so that
the recovered and the local word clocks have one frequency and an unknown phase. A frequency
offset between the dies fills or empties the FIFO, which raises the FIFO error flag and stops the
lane, so wrong words are never delivered as good. The PRBS7 checker counts any run of more than
seven equal bits as an error. The training sequencer runs on the local clock, and every working
state has a time-out.

A cold wake first holds cal high through the settle count, so the comparator's latch rests until
cal falls, and then runs the offset search of both comparators at once in cal mode at threshold
code 0. The logic drives the comparator's short pin during the search: the set detectors are read
with short low and then the reset detectors with short high. Each pass takes the sign at magnitude
zero and then a successive approximation from bit 3 to bit 0, 16 word clocks a read, so the two
passes take 160 word clocks. The result of a pass is the last signed trim before that detector's
level flips, and the trim in use is the mean of the two detectors' results, truncated toward zero,
which centres the hysteresis. A detector whose level does not flip within the trim range raises
the calibration-failure flag of its comparator. The logic then raises the clock threshold until
edges are lost and keeps the last code with edges as the clock's top. With the clock at three
quarters of the top and the data threshold at half the loss code, it finds the edges of the
error-free deskew window, the data threshold bounds at the window centre, then the clock's floor
(the lowest code reached downward with no bit error and no added edge). The clock threshold is
set to the middle of floor and top, the deskew window is found once more, and the lane is trained
after 64 error-free words. A clock floor search whose first check fails raises STATUS bit 15. A search that reaches the end of its range with no
failure takes that end as its bound and sets a bit in RANGE_END. Idle keeps every code and the
divider state. A wake from idle also holds cal high through its settle count, then needs clock
restart, alignment and 16 error-free words, and the checker restarts its history at the first data
transition so that the first training bits are not judged against the silent preamble.

After training the first checker error marks the end of the training PRBS, and the end marker is
accepted only if it starts at exactly that bit, which is judged two words later. The bit offset of
the user bytes is taken from that bit. When the marker is not there and either of the next two
words holds a checker error, the PRBS has ended without a valid marker: the marker flag is raised,
the lane stops in the failed state, and the host retrains it with a new wake of both dies (enable
written low, then high). Two clean words after such a break mean a single bit error in the PRBS,
which is counted, and the wait goes on.

The data watch raises the no-signal flag after 16 checked words with no data transition. It is
armed in lock, marker wait and run, where the codes are final and the data must move. It is not
armed while the transmitter is silent or sends the clock alone (offset search, clock wait, clock
search, idle), nor during the deskew and threshold searches, which set codes above the lobe on
purpose. With scrambled user data a constant user byte still toggles the data coil, so 16 quiet
words mean a dead coil. While the logic waits for the training PRBS after the clock search, 64
word clocks with no data transition end in the same flag.

The wake counts of the following table come from the logic bench (run logic_floor), an Icarus run
of the logic on the lane model read from the development tables (tests/cases), with the preamble
given below the register table. They are not model figures, which come from the model's own tables. Each count
runs from the wake request to trained, in 150 MHz word clocks.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Development table
     - Cold wake
     - Wake from idle
     - Trim codes (data, clock)
   * - tt, long
     - 1078
     - 42
     - 1, 17
   * - tt, short
     - 1049
     - 41
     - 1, 0
   * - slow, long
     - 1009
     - 43
     - 18, 2
   * - slow, short
     - 1017
     - 42
     - 18, 3
   * - fast, long
     - 971
     - 40
     - 6, 25
   * - fast, short
     - 897
     - 42
     - 2, 0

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
     - [0] enable (a rising edge starts a cold wake), [1] idle, [2] short mode (the logic drives
       the short pin itself during the offset search), [3] force codes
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
       [11] no eye, [12] clock lost, [13] FIFO error, [14] end marker missed, [15] no clean clock
       code at the start of the clock floor search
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
worst training time (cold: settling plus 176 silent words, 16 words of clock only and 1,792 words
of training PRBS; from idle: settling, 8 and 256). The silent words cover the settle count and the
160 word clocks of the offset search with 16 to spare.

7. Model
========

The peak-distortion model (kilt/model.py) predicts the lane's voltage and timing margins, its eye
and the table of the logic's lane model from block runs of the schematics at one corner. The
received voltage of any bit sequence is the sum of two isolated edge responses, a rising and a
falling one, taken from a transistor run of the transmitter into the channel and the coil bias with
the comparator as its load. Each response is passed through the comparator's front-end response,
fitted to an AC run of the comparator from its inputs to its front-end outputs and used at unit
gain, so every voltage of the model stays referred to the comparator input. Peak distortion over
every run-length history within the tail span then gives, for each kind of edge, the smallest and
largest lobe as the detectors see it and the largest late tail from the end of the hold-off to the
next launch. Each lobe is judged against its own detector's threshold at the trained threshold and
trim codes, each tail against the other detector's, and the spread of the lobes sets the spread of
the decision times through the measured delay against overdrive.

7.1 Block runs
--------------

The model bench (kilt/model_bench.py) makes the runs of the following table through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST at each corner, one comparator a deck. Every comparator sits on
its own coil bias, and the transmitter's short pin is driven through 1 kohm.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Run
     - Circuit and stimulus
     - Figures taken
   * - Pulse (kilt/model_pulse.py)
     - Data transmitter in the channel's own mode, channel, three coil biases, data comparator at
       code 22; an isolated rise, an isolated fall, then six alternating edges one UI apart
     - Edge responses at the comparator input and at the clock coil, drive delays, the
       superposition check and the pattern check
   * - Supply ripple
     - Data and clock transmitters behind one pad, bond wire and damped decoupling, 20 PRBS7 bits
       into the long channel
     - Supply ripple (half its peak to peak over vdd) and the spread of each kind of data launch
   * - Rest point (kilt/model_comparator.py)
     - Operating point of one comparator at rest, quiet input, at trim 0 and at trim +15
     - Node voltages that seed the front-end run, and the trim step as the shift of fep - fen over
       the front end's gain
   * - Front end
     - AC run, 1 MHz to 100 GHz, from the coil terminals to the front-end outputs fep and fen
     - Gain, delay, two poles, a zero where two poles leave more than 5 % of the peak, and a
       high-pass corner where the response falls at low frequency
   * - Thresholds
     - The long channel's own lobe, cut before its late tail, scaled by bisection on whether the
       latch state moved; set detector at codes 8, 12, 16 and 48, reset detector at code 16 after
       a rising lobe has set the latch
     - Threshold of each detector against code, detector delay against overdrive
   * - Rebound
     - The long channel's rising lobe, scaled by bisection on whether the latch falls back after
       its hold-off, at codes 8, 12 and 16
     - Largest lobe, as the detectors see it, that each code decides without falling back
   * - Hold-off
     - The lobe of each kind at its own size, then a step of the opposite sign 200 ps after launch,
       in each mode
     - Hold-off after each kind of lobe (the blanking on the other detector's release node, laid
       from launch), and the latch path from each detector to out
   * - Cal mode
     - Quiet input, threshold code 0, the trim swept through its 32 codes in one transient, short
       low and high
     - The cal-mode output of the set and of the reset detector against the trim code
   * - Settling
     - en rising with the coil bias (cold) and with the bias already on (idle), cal high
     - Time until vmid and the front-end output stay within 1 mV at the input
   * - Timing (kilt/model_timing.py)
     - Three decks: the serialiser and the launch stage; the deskew line at codes 0, 32 and 63 with
       the clock split; 40 retime flops on one clock
     - Launch delays, deskew delay against code, split delays, flop setup and hold

The lane bench runs the same stage for its own channel and leaves out the supply ripple run, which
only the margins read.

The pulse run's data comparator is the coil's load and, at code 22, the model's transistor check: its
output edges on the eight lobes of the run are set against the decisions that the model makes on the
same launches. The aggressor's and the clock lane's crosstalk onto the data coil are the data
response scaled by the channel model's coupling ratios. The reset detector's threshold at code 48 is
its value at code 16 plus the set detector's rise from 16 to that code, because both detectors take
their threshold from one DAC design. A data code at which the largest lobe with crosstalk reaches the
rebound level is closed in the lane table, and such a clock code is marked as crossing (mode 2),
because the reset detector integrates the undershoot that follows a large rising lobe and is still
firing when the hold-off ends.

7.2 Assumptions of the margins
------------------------------

The margins are estimates at a bit error ratio of 1e-12, given per side at the codes that the logic
trained on the model's table. They carry the terms of the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Term
     - Value
   * - Comparator noise
     - 2 mV rms at Q = 7.03, on both voltage sides
   * - Random jitter
     - 8 ps rms at Q = 7.03, on both timing sides
   * - Crosstalk
     - Aggressor lane beside the lobe plus the clock lane half a UI away, summed over the tail span
   * - Supply ripple
     - The ripple run's relative ripple, on the lobe and the tail
   * - Ripple jitter
     - Half the ripple run's launch spread on each timing side
   * - Offset after trim
     - Half the measured trim step; the detectors' own thresholds carry the trained trim
   * - Flop window
     - Setup and hold measured at the same corner

The eye width and height that the model predicts for the lane bench are taken without noise, on the
lane bench's bit pattern. The height is read at the comparator input and needs a hold-off that ends
before the next launch. The mismatch spread of the comparator is not run by the model, and the
comparator mismatch bench gives it.

7.3 Lane table
--------------

The model writes one table a corner and channel (lane_<corner>_<channel>.hex) for tb/lane_model.sv,
with the sections of the following table. ``make lane-tables`` copies the six tables into tb/tables/.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Section
     - Address
     - Content
   * - DATA_OK
     - 0x0000
     - 1 where threshold code th and deskew code d open the eye without noise, at 0x0000 + 64 th + d
   * - CLOCK_MODE
     - 0x1000
     - 0 where clock edges are lost, 2 where a late tail crosses, else 1, by threshold code
   * - CAL_DATA
     - 0x1040
     - Cal-mode output of the data comparator's set detector, by trim code
   * - CAL_CLOCK
     - 0x1060
     - The same for the clock comparator's set detector
   * - PARAMETERS
     - 0x1080
     - settle_cold and settle_idle in word clocks, latency in UI
   * - CAL_DATA_RESET
     - 0x10A0
     - Cal-mode output of the data comparator's reset detector, by trim code
   * - CAL_CLOCK_RESET
     - 0x10C0
     - The same for the clock comparator's reset detector

Data and clock comparators are one block, so their tables are equal. The table takes the trim that
centres the two detectors, as the logic's offset searches set it.

7.4 Figures
-----------

The following table gives the model bench's figures on the comparator of design notes 3.22, with
thresholds judged on the latch state, the rebound limit and the hold-off read on the release node,
from the model run of ``make lane-tables``. Where a value holds three figures they are tt, slow and
fast in that order. Every run is of the schematic with estimated wire loads, and the margins are
model estimates.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Run
   * - Voltage margin, long channel, lobe / tail side
     - 13.7 / 39.1 mV; -1.7 / 30.8 mV; 23.5 / 45.1 mV
     - model bench, tt, slow, fast
   * - Timing margin, long channel, setup / hold side
     - 355 / 277 ps; 271 / 302 ps; 367 / 280 ps
     - model bench, tt, slow, fast
   * - Margin, long channel, as the rows read it
     - 13.66 mV, 0.332 UI; -1.74 mV, 0.326 UI; 23.49 mV, 0.335 UI
     - model bench, tt, slow, fast
   * - Voltage margin, short channel
     - 33.3, 7.1, 43.9 mV
     - model bench, tt, slow, fast
   * - Timing margin, short channel
     - 0.317, 0.306, 0.325 UI
     - model bench, tt, slow, fast
   * - Smallest lobe and largest late tail as the detectors see them, long
     - 119.3 / 23.5 mV; 96.0 / 25.8 mV; 131.1 / 18.4 mV
     - model bench, tt, slow, fast
   * - Crosstalk of both neighbours, long
     - 3.80, 3.16, 4.23 mV
     - model bench, tt, slow, fast
   * - Predicted eye width, long / short
     - 0.911 / 0.881 UI; 0.867 / 0.826 UI; 0.927 / 0.906 UI
     - model bench, tt, slow, fast
   * - Predicted eye height, long / short
     - 125.4 / 198.1 mV; 92.8 / 152.5 mV; 145.4 / 222.7 mV
     - model bench, tt, slow, fast
   * - Front-end gain, bandwidth, high-pass
     - 1.82, 5.01 GHz, 60.0 ns; 1.59, 4.47 GHz, 63.5 ns; 1.96, 5.62 GHz, 48.5 ns
     - model bench, tt, slow, fast
   * - Set detector threshold at codes 8, 12, 16 and 48
     - 45.0, 63.9, 81.0, 216.9; 48.1, 71.1, 92.0, 223.4; 50.7, 72.7, 94.0, 262.3 mV
     - model bench, tt, slow, fast
   * - Reset detector threshold at codes 8, 12, 16 and 48
     - 48.0, 67.0, 84.1, 219.9; 53.8, 76.8, 97.7, 229.1; 52.7, 74.7, 96.0, 264.3 mV
     - model bench, tt, slow, fast
   * - Rebound level at codes 8, 12 and 16
     - 128.0, 198.4, 269.0; 94.1, 166.2, 274.1; 200.3, 294.5, 376.8 mV
     - model bench, tt, slow, fast
   * - Trim step, hysteresis centre untrimmed
     - 2.27 and -1.51; 2.45 and -2.85; 2.42 and -1.00 mV
     - model bench, tt, slow, fast
   * - Hold-off in long mode after a rising / falling lobe
     - 312 / 302 ps (code 10); 342 / 338 ps (code 8); 294 / 283 ps (code 10)
     - model bench, tt, slow, fast
   * - Supply ripple, ripple jitter
     - 2.14 %, 14.8 ps; 2.59 %, 34.3 ps; 2.10 %, 12.6 ps
     - model bench, tt, slow, fast
   * - Settling after en, cold / from idle
     - 37.1 / 0 ns; 43.1 / 0 ns; 29.3 / 0 ns
     - model bench, tt, slow, fast
   * - Retime flop setup / hold
     - 45 / 5 ps; 75 / 5 ps; 35 / 5 ps
     - model bench, tt, slow, fast
   * - Superposition check, long: peak / time
     - 5.05 mV / 5 ps; 2.04 mV / 10 ps; 3.14 mV / 4 ps
     - model bench, tt, slow, fast
   * - Superposition check, short: peak / time
     - 4.10 mV / 9 ps; 1.04 mV / 7 ps; 6.69 mV / 2 ps
     - model bench, tt, slow, fast
   * - Pattern check at code 22, long
     - 8 of 8 levels within 17.3 ps; no edge on either side; 8 of 8 levels within 14.9 ps
     - model bench, tt, slow, fast
   * - Pattern check at code 22, short
     - 8 of 8 levels within 42.4 ps, 37.4 ps and 36.4 ps
     - model bench, tt, slow, fast
   * - Trained codes, long: th_data, th_clock, os, deskew
     - 16, 16, 0, 29; 12, 12, 0, 25; 14, 14, 0, 31
     - model bench, tt, slow, fast
   * - Trained codes, short: th_data, th_clock, os, deskew
     - 24, 25, 0, 29; 20, 20, 0, 25; 20, 22, 0, 31
     - model bench, tt, slow, fast
   * - Cold wake, long / short
     - 982 / 993; 986 / 996; 855 / 913 word clocks
     - model bench, tt, slow, fast
   * - Wake from idle, long / short
     - 38 / 38; 38 / 38; 38 / 38 word clocks
     - model bench, tt, slow, fast
   * - Model bench CPU time
     - 215.1, 242.7, 206.1 s
     - model bench, tt, slow, fast

The long channel meets the timing row at every corner and the voltage row at fast only. The voltage
margin is 13.7 mV at tt and -1.7 mV at slow, both set by the lobe side. The data codes below the rebound level are closed in
the table, because a large lobe at those codes sets the latch and lets it fall back as the
hold-off ends, and the logic's clock search keeps its floor above them (section 6). Both trims
train to 0 at every corner, because the schematic has no mismatch. At slow, code 22 lies above
the smallest long-channel lobe, so the pattern check there is not a test of the model. The margins
against the codes at each corner are plotted in doc/figures/margin_scan.png
(``python -m kilt.plots margin-scan``).

8. Layout
=========

8.1 Drawing
-----------

The comparator and the coil bias are drawn by one gdstk script (layout/comparator.py, ``make
layout``) on the kit's layers, with device geometry as the kit's parameterised cells draw it, and
checked by their own configurations (signoff/comparator.toml and signoff/coil_bias.toml) with the
kit's KLayout deck, an LVS match and a capacitance-only extraction. The script itself stops on
wires of two nets closer than the metal space, and on any part of N+ active more than 20 um from a
substrate tie (LU.b), since the kit's deck flags only a shape with no part in reach. The following
table gives the results of ``signoff run`` on both configurations.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - DRC errors
     - LVS
     - Extracted wiring
   * - comparator
     - 312.7 x 50.0 um
     - 15,627 um2
     - 0
     - 206 devices and 19 ports match
     - 1,263 fF
   * - coil_bias
     - 54.6 x 16.2 um
     - 885 um2
     - 0
     - 6 devices and 6 ports match
     - 28 fF

The comparator's reset detector is the set detector's cell turned over above it, so both have the
same wiring, and the gating gates, state latch, hold-off and output stage sit in one row between
their output ends. The front end, its input network, the controls and the bias form one row beside
the detectors' input ends. The plot of both cells is doc/figures/layout.png (``make layout-plot``,
layout/plot.py).

.. image:: figures/layout.png

8.2 Matching and shielding
--------------------------

The drawing follows the points of the following table.

.. list-table::
   :header-rows: 1

   * - Point
     - As drawn
   * - Lobe detectors
     - One cell placed twice, the reset copy turned over about a horizontal axis; XA/XB and XC/XD
       each two 1 um fingers in ABBA common centroid with a shared source, load resistors side by
       side beside their stage
   * - Threshold and trim DACs
     - Threshold DAC units in two common-centroid halves with bit 1 at the centre; trim DAC
       units common centroid, XTN and XTP sharing a source beside the front end
   * - Coupling capacitors and front end
     - XCCP and XCCN identical 10 x 10 um cap_cmim side by side on the front end's axis with
       mirrored pins; XFA and XFB interdigitated ABBAABBA with a common source; gp and gn in the
       front row only, between a ground shield below and a 2 um ground rail above, more than 30 um
       from the latch and output
   * - Input
     - inp and inn on parallel TopMetal1 strips of equal length, 2 um wide and 2.5 um apart, from
       the block's bottom edge to the capacitor plates
   * - Supplies
     - 2 um Metal3 rails on the set detector, logic and front rows, 1.2 um on the reset detector,
       joined by 2 um Metal4 straps with via arrays at the left end; wire resistance is not
       extracted, so the drop was not checked
   * - Ties
     - Substrate ties in the detectors and the front row and a substrate ring around the block;
       in the logic row a well tie between each pair of PMOS groups and a substrate tie between
       each pair of NMOS groups and at both ends, so that every part of N+ active lies within 20 um
       of a substrate tie (LU.b), as ``make layout`` checks
   * - Coil bias
     - XRT and XRB side by side in one orientation, XRA and XRB2 side by side, the 15 x 15 um
       capacitor beside the row

8.3 Extracted figures
---------------------

The following table compares the drawn blocks' own rows with their schematics, on the benches of
their configurations (comparator_delay bench, fixed lobes of 129 and -121 mV at threshold code 12;
coil_bias bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Source
   * - Comparator decision delay, lobe peak to out (row: at most 600 ps)
     - 448 ps
     - no falling decision (rising 707 ps)
     - 337 ps
     - extracted layout, ``signoff run signoff/comparator.toml``
   * - The same on the schematic
     - 315 ps
     - 445 ps
     - 240 ps
     - schematic with estimated wire loads
   * - Coil bias vmid against vdd/2 (row: within 30 mV)
     - -0.58 mV
     - 0.65 mV
     - -0.31 mV
     - extracted layout, ``signoff run signoff/coil_bias.toml``

The drawn comparator carries 8 to 19 fF of wiring on its fast nets where the schematic estimated 1
to 3 fF, and its detectors need 25 to 30 % more front-end output to fire than on the schematic. At
threshold code 48 the set detector does not fire on a 400 mV test lobe, so the model bench stops
at every corner and the logic has no trained codes (runs model_ext and lane_ext, design notes 10.5
to 10.7). At slow the lane fails on the long channel, because the drawn comparator takes no falling
decision there (the decision delay above), so no threshold code rebuilds the data. At tt and fast
the lane runs no bits, because the logic has no trained codes. The comparator must be resized for
its drawn wiring and drawn again, and until then the lane rows stand open in signoff/pending with
these causes.

9. Open items
=============

The rows not yet met and the parts not yet built are listed, each with its reason, in
signoff/pending, which CI prints on every run. The area section of this datasheet (bandwidth per
unit area, silicon under the coils and the two top metals, and the serialiser estimate) is one of
them.
