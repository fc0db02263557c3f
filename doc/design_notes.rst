=========================
Kilt Lane: Design Notes
=========================

Each note below is a design failure met while the blocks were built, with its cause and the fix
that is now in the block. Figures come from the block benches or from scratch runs of the same
circuits at the typical corner unless a note says otherwise.

1. Transmitter
==============

1.1 Predriver dead time of 200 ps
---------------------------------
The first predriver drove its dead-time copy from a minimum inverter loaded by about 24 fF of gate,
so the dead time reached 200 ps and the coil overshot to 1.85 V. The NAND and NOR that build the
non-overlap now take a fast and a slow inverter from one node, which gives 16 to 27 ps.

1.2 Lagging second segment
--------------------------
Segment 2 of each H-bridge switch takes its gate through pass gates, and the first 8 um / 16 um pass
gates lagged 100 to 150 ps behind about 0.5 pF of Miller-loaded gate. Wider pass gates cut the lag to
about 30 ps, and the predriver's dead time covers it. Up to 33 ps of overlap near the 0.3 V levels
remains, with about 0.4 mA of estimated shoot-through against a 23 mA pulse.

1.3 Delay cell too slow
-----------------------
A delay cell loaded with a cap_cmim was never under 70 ps, too slow for a 50 ps tap. The cell is an
unloaded 3u/1.5u and 4u/2u inverter pair, and the taps are one cell (short mode) and two cells
(long mode).

1.4 Serialiser jitter
---------------------
A clocked tri-state mux gave 31 ps of data-dependent jitter, because floating stack nodes kept bits
from earlier windows. Split N and P paths in each branch still gave 8 ps, because a P-only node
stopped a threshold above ground. The serialiser is now a transmission-gate mux fed by data drivers,
with 1.7 ps of data-dependent jitter.

1.5 Clock launch stage slower than the serialiser
-------------------------------------------------
The clock launch stage needs the complement of its clock for the P gates, and the inverter that
makes it added 24 ps. A wide inverter and stronger drivers on the two working branches bring the
mismatch to 2 ps.

1.6 Short mode from a lower rail
--------------------------------
Legs fed from a rail near 0.6 V, first through an NMOS follower and then from a resistor-fed diode
clamp, left the P switches about 100 ohm of on-resistance and pulled the leg to -0.23 V before they
conducted, so the 40 um lobe was 18 mV. Short mode now closes a transmission gate across the coil,
which forms a divider with the half-width switches, so the coil starts each pulse from about
0.52 vdd with 10.5 ohm behind it at tt.

1.7 One delay cell with the shunt
---------------------------------
With the shunt the coil sees t_pulse less the dead time, so the one-cell tap gave a falling drive
of 0.22 V and a 27 mV lobe at 40 um. Both modes now take the two-cell tap, and the tap select
gates stay, with tied inputs and dummy loads, so the delay cells keep their long-mode load (without
them t_pulse fell from 82 to 69 ps and the lobe from 150 to 144 mV).

1.8 Segment-2 clamps
--------------------
At 1 um the clamps let the off segment's gates move by 0.35 V in short mode. They are 10 um wide.

1.9 Short-mode falling lobe
---------------------------
The falling drive in short mode peaks at 0.37 V against 0.66 V on the rising edge, so the 15 um
lobes are 258 and 142 mV at tt. Two attempts to speed up leg A's N gate ramp in short mode did not
change it, and the cause is not confirmed. Note 1.13 gives the cause and the fix.

1.10 Serialiser word change
---------------------------
No schedule of one latch a branch lets d0 go out in window 0 when the word changes inside that
window, because the d1 latch would have to close 100 ps before the earliest word change. Each
branch now latches its bit, and d0 leaves in the ph90 window, 1.2 UI after the ph0 edge at tt.

1.11 Clock launch stage at slow
-------------------------------
With 8 um and 4 um drivers mux_match lagged the serialiser by 4.4 and 6.1 ps at slow. The drivers
were fitted at slow (7.5 um P, 3.4 um N), which leaves 3.1 ps or less at every corner.

1.12 Temperature in a bench inductor
------------------------------------
A temperature expression in an inductor value turned it into a behavioural inductor, and the
transient stopped at the first edge. The benches take the coil's temperature from the resistors'
own coefficients referenced to 25 C.

1.13 Short-mode shunt gates
---------------------------
The weak falling lobe of note 1.9 came from the shunt's own gates. The coil's common mode rises from
ground during a rising pulse and falls from vdd during a falling one, and the channel of the shunt's
200 um P half dragged its gate, which a 1 um N device held low. At tt that gate rose 0.30 V during a
rising pulse and fell 0.24 V during a falling one. Near the peak of the drive the P half carried
2 mA beside 21 mA in the N half on a rising pulse, and 25 mA beside 1 mA on a falling pulse, so the
shunt was about 27 ohm on one edge and 13 ohm on the other. The predriver is not the cause: with
the bridge's gates driven from sources with equal 40 ps ramps and a 400 ps pulse, the drive peaked
at 0.69 V rising and 0.39 V falling, and at 0.57 and 0.55 V once both shunt gates were held by
sources (scratch runs of the schematic at tt).

The mode inverter's N device is now 40 um, which holds the P gate within about 0.1 V, and a 3.7 pF
cap_cmim on short holds the N gate when the mode pin is driven through 1 kohm. That left a falling
to rising lobe ratio of 0.84 at tt and 0.75 at slow, because the P half at minimum length is
stronger at the high common mode of a falling pulse than the N half at the low common mode of a
rising one. The P half is now 195 um by 0.26 um. The longer channel weakens it in short mode alone,
and the width, which sets its drag on shortb and its junction load on the coil in long mode, stays
near the old 200 um. Four other changes were tried and dropped. A shortb held stiff in both modes
moved the long-mode 15 um tail by 4 %, because the segment-2 pass gates take their gates from shortb
and were timed with it moving (0.87 to 1.51 V in long mode at tt). A 160 um N half moved the same
tail by 3.6 %, a 140 um P half with a 128 um N half moved long-mode t_pulse and bridge energy by
2 %, and N switches widened in short mode made the ratio worse (0.80).

The table gives the 15 um figures of the hbridge bench (schematic) before and after the change, at
tt, slow and fast. The falling lobe is now within 1.5 % of the rising one at tt, 6.9 % at slow and
0.6 % at fast (3.1 % at tt with the mode pin behind 1 kohm, scratch run). Every long-mode figure of
the bench stays within 1 % at tt, t_pulse and bridge energy included (the falling t_pulse moves
most, by 0.85 %).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, tt / slow / fast
     - After, tt / slow / fast
   * - Short-mode lobe, rising (mV)
     - 258.2 / 217.4 / 274.5
     - 239.0 / 200.8 / 253.1
   * - Short-mode lobe, falling (mV)
     - 141.7 / 107.7 / 143.9
     - 242.5 / 186.9 / 254.5
   * - Short-mode tail peak after the rise (mV)
     - -95.9 / -153.8 / -55.3
     - -66.3 / -101.3 / -44.2
   * - Short-mode tail decay time (ps)
     - 232 / 136 / 396
     - 233 / 159 / 350
   * - Long-mode lobe, rising (mV)
     - 435.4 / 350.9 / 484.3
     - 435.6 / 351.6 / 484.4
   * - Long-mode lobe, falling (mV)
     - 428.2 / 328.7 / 486.3
     - 427.8 / 328.0 / 486.1
   * - Long-mode tail peak after the rise (mV)
     - -215.5 / -326.6 / -112.6
     - -213.9 / -323.4 / -113.2
   * - Long-mode t_pulse at tt, rising / falling (ps)
     - 85.3 / 101.8
     - 85.6 / 100.9
   * - Long-mode bridge energy per edge at tt (pJ)
     - 2.222
     - 2.205

At 400 ps after the lobe the short-mode tail is 7.3 % of the lobe at tt against 8.2 % in long mode,
and its decay time is 233 ps against 253 ps at tt and 350 ps against 391 ps at fast (at slow the
bench reads 159 and 116 ps). Its early peak is smaller (28 % of the lobe against 49 %), because the
shunt takes the flyback that the undriven leg makes in long mode during the dead time. The drive
across the coil in short mode peaks at 0.61 to 0.62 V at tt and 0.52 to 0.54 V at slow (scratch
runs), which is close to half the supply at tt and below it at slow.

1.14 Falling lobe late
----------------------
The falling lobe reached the comparator input 67, 93 and 48 ps after the rising lobe on the long
channel in long mode, and 60, 81 and 43 ps on the short channel in short mode (tt / slow / fast,
each lobe timed where it crosses half its own peak from the data edge that launched it). The rising
lobe starts when leg A's P switch turns on and the falling lobe when its N switch turns on. At tt
the P gate reached half supply 362 ps after the data edge and the N gate 424 ps after it, because
the N turn-on ran through the NOR's series P pair, a 6 um pull-down and a 30 um pull-up that had
been kept weak to make the dead time (scratch runs of the schematic with the mode pin behind
1 kohm).

Speeding the N turn-on and the P turn-off in both legs brought the skew to -2 ps at tt, but it cost
0.93 pJ of gate energy an edge (4.21 against 3.28 pJ, hbridge bench at tt) and lengthened the
short-mode pulse from 64 to 73 ps. The fix rests on what each leg does. Leg A starts the pulse with
no current in the coil, so its gaps may be long. It keeps its old sizes for the turn-off paths and
delays its P turn-on instead, through a 1.8 um xd pull-up, with a 24 um p2 pull-up and a 52 um pg
pull-down to keep the P gate's edge sharp, while a 1.6 um xd pull-down and an 8 um n2 pull-down set
the N turn-on to match. A slower P turn-on in the last two stages (a 10 um p2 pull-up and a 24 um pg
pull-down) was tried first, and it cut the long-mode rising lobe from 150 to 136 mV at tt, so the
delay sits at the start of the path and the pg edge stays sharp. The skew is now 5 ps at tt and 11
ps at slow on the long channel, and -6 and -2 ps on the short channel (hbridge bench, schematic).
Measured at the lobe peaks the long-channel skew at slow is 17 ps (scratch run).

1.15 Mode nets dragged by the coil
----------------------------------
In long mode shortb, held by a 2 um PMOS against the overlap of the 195 um shunt P half, swung from
0.96 to 1.44 V at tt and from 0.88 to 1.44 V at slow, and the segment-2 pass gates take it as their
gate. In short mode the same net moved 192 mV at tt, and the mode pin, which carried the shunt's N
gate behind 1 kohm, moved 45 mV (scratch runs). The coil's common mode moves from one rail to the
other at every edge, so the shunt's channel and overlap push charge into both gates.

The pin now feeds only the mode inverter, which is 40 um / 160 um, and a second inverter of 80 um
makes the bridge's own copy of short (local) for the shunt's N gate and the pass gates. shortb
carries 7.4 pF of cap_cmim and local 3.7 pF. With 3.7 pF on shortb and an 80 um pull-down, shortb
still moved 64 mV at fast in short mode (scratch run). The worst swing of the pin, shortb and local
is now 18 / 13 / 26 mV in long mode and 31 / 28 / 39 mV in short mode (tt / slow / fast, hbridge
bench). Note 1.13 kept shortb soft in long mode because a stiff shortb moved the long-mode 15 um
tail by 4 %. That tail now changes with the predriver as well, and note 1.17 gives it.

1.16 Coil node flyback
----------------------
Leg B switches while the coil carries its peak current. Its P gate reached half supply 79 ps after
its N gate at tt on a rising pulse (50 ps after segment 2's N gate), and the current drove the coil
node to 1.51 / 1.66 / 1.36 V (tt / slow / fast) in the dead time, past the rail by up to 0.52 V at
slow, where it forward biases the drain junctions. The node falls in the same way below ground on a
falling pulse.

Leg B now has its own driver (predriver_leg_end), with an xd inverter nearly as strong as x and
final stages of 140 um / 80 um on the P gate and 40 um / 32 um on the N gate. Its P turn-off leads
the lag of the pass gates, and the opposite switch turns on as the coil current brings the node to
the far rail. Giving both legs a quick driver of this kind raised the bridge energy from 1.91 to
2.67 pJ an edge at tt (scratch runs, charge over the first rise and fall), and the gate timing
points to shoot-through in leg A, which switches with no current to slew its node. Leg A therefore
keeps the long gaps of note 1.14. The coil node now peaks at 1.31 / 1.31 / 1.35 V and dips to -0.14
/ -0.19 / -0.14 V (tt / slow / fast, hbridge bench), within 0.2 V of the rails.

1.17 Transmitter figures after notes 1.14 to 1.16
-------------------------------------------------
The following table compares the hbridge bench before and after the three changes, at tt, slow and
fast. The figures before come from the same bench deck with the old cells in place of the new (runs
of the schematic), so both columns drive the mode pin through 1 kohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, tt / slow / fast
     - After, tt / slow / fast
   * - Lobe skew, long mode, 40 um (ps)
     - 67 / 93 / 48
     - 5 / 11 / 4
   * - Lobe skew, short mode, 15 um (ps)
     - 60 / 81 / 43
     - -6 / -3 / -4
   * - Mode net swing, long mode (mV)
     - 488 / 555 / 414
     - 18 / 13 / 26
   * - Mode net swing, short mode (mV)
     - 192 / 191 / 236
     - 31 / 28 / 39
   * - Coil node, highest, long mode (V)
     - 1.51 / 1.66 / 1.36
     - 1.31 / 1.31 / 1.35
   * - Coil node, lowest, long mode (V)
     - -0.23 / -0.33 / -0.15
     - -0.14 / -0.19 / -0.14
   * - Long-mode lobe, 40 um, rising, falling (mV)
     - 150, 148 / 124, 116 / 164, 166
     - 153, 150 / 128, 119 / 169, 167
   * - Long-mode tail peak after the rise, 40 um (mV)
     - -71 / -113 / -36
     - -53 / -76 / -35
   * - Long-mode tail at 400 ps, 40 um (mV)
     - -12.8 / -8.3 / -13.5
     - -14.6 / -14.5 / -12.8
   * - Long-mode tail at 400 ps, 15 um (mV)
     - -35.6 / -24.0 / -37.2
     - -40.8 / -40.7 / -35.7
   * - Short-mode lobe, 15 um, rising, falling (mV)
     - 235, 242 / 198, 187 / 248, 254
     - 239, 247 / 200, 190 / 259, 260
   * - t_pulse, long mode, rising, falling (ps)
     - 85, 101 / 108, 122 / 74, 85
     - 87, 83 / 113, 103 / 71, 65
   * - t_pulse, short mode, rising, falling (ps)
     - 64, 66 / 85, 91 / 49, 50
     - 68, 66 / 92, 88 / 55, 51
   * - Gate energy per edge, long mode (pJ)
     - 3.28 / 2.83 / 3.80
     - 3.86 / 3.34 / 4.47
   * - Bridge energy per edge, long mode (pJ)
     - 2.21 / 2.68 / 1.91
     - 1.81 / 2.18 / 1.70

The long-mode pulse is now nearly equal on both edges (87 and 83 ps at tt against 85 and 101 ps).
The bench reads its tails after the rising edge only, and that tail grows because the rising pulse
is longer and the coil node no longer flies past the rail, which used to dump part of the coil
current into the supply. Taken from the lobe peak on both edges at slow, the worst late tail is 10.2
mV at 400 ps and 3.1 mV at 600 ps against 8.4 and 2.5 mV before, while the smallest lobe grew from
116.2 to 118.9 mV (scratch runs of the bench's circuits, long channel). The early tail peak fell
from -113 to -76 mV at slow. At tt the worst late tail of the two edges is below the old one at
every time from 200 ps on (11.5 against 12.6 mV at 400 ps, scratch runs).

Gate and bridge energy per edge in long mode add to 5.68 pJ at tt against 5.49 pJ before. The gate
energy rises by 0.58 pJ with leg B's wider driver, and the bridge energy falls by 0.40 pJ. The cause
of the fall was not isolated. The predriver bench still reads overlap at half supply in leg B, where
the coil current is carrying the node across. Its segment-2 turn-off ends 2 and 8 ps after the
opposite turn-on at tt, 5 and 17 ps after it at slow and 0 and 4 ps after it at fast. The 15 um
short-mode lobes differ by up to 5 % rising against falling (1.04 at tt, 0.95 at slow, 1.01 at
fast). The shunt's P half was shortened from 0.26 to 0.24 um to centre that ratio, because leg A's
softer P turn-on lowered the rising lobe in short mode (1.06 at tt with 0.26 um).

2. Channel
==========

2.1 Receive coil ringing
------------------------
With 1 kohm of bias on each terminal the receive coil rings near 9 GHz with a quality factor of about
8, so the lobe and the early tail at 40 um were 258 mV and -163 mV instead of 150 and -50 mV. The
coil bias is now 82 ohm a side, which damps the ringing at the cost of about 8 % of the lobe. The
comparator is AC coupled, so the low resistance draws no current.

2.2 Test tolerances
-------------------
pytest.approx allows 1e-12 absolute by default, which let a doubled capacitance pass. The channel
tests now set abs=0.

2.3 Damping slip as a model fault
---------------------------------
The coil bias's damping resistors drawn with width and length swapped (about 1 kohm a side) were
tried as a circuit fault for the model. The model's margin at tt rose from 43.1 to 74.5 mV (model
bench on a patched copy, the comparator and model of that time), because the smaller damping
raises the lobe from about 145 to 229 mV and the model blanks the larger early tail through the
hold-off. The slip is no fault that the model can catch, and it was not kept.

3. Comparator
=============

3.1 No tail headroom at vdd/2
-----------------------------
An NMOS pair at the coil's 0.6 V common mode leaves about 50 mV across a tail source. The received
pulses carry no DC, so the comparator is AC coupled through 216 fF and each preamplifier biases
itself at its own trip point.

3.2 Thresholds steered by logic were late
-----------------------------------------
Threshold currents switched from the logic-level output arrived 100 ps or more after the crossing,
so every lobe was missed.

3.3 Hysteresis latch too slow for a 90 ps lobe
----------------------------------------------
A pair with cross-coupled loads either was not bistable at low threshold current (a resistive load
needs gm R above 1) or, once bistable, could not be flipped by a 150 mV lobe lasting 90 ps: its
latched nodes moved 0.12 V during the lobe. A DAC of cross-coupled PMOS widths loaded those nodes
with about 100 fF and made it worse.

3.4 Early tail undid the decision
---------------------------------
When the latch did flip, the opposite early tail (-60 mV after a rising edge, +75 mV after a falling
one, 100 ps after the lobe) flipped it back, because a hold-off from the logic-level output engaged
about 150 ps after the decision. A hold-off pair with AC-coupled gates reacted at once but made an
astable multivibrator with the latch.

3.5 Fix: lobe detectors and a state latch
-----------------------------------------
The comparator now has two self-biased inverter preamplifiers, two lobe detectors with the
threshold DAC on their mirror, and a CMOS state latch. A detector's own pulse blanks the other
detector at once, and the window after each state change continues the blanking, so the early
tail cannot undo a decision. At tt on the 40 um channel the codes 16 to 28 were error-free on the
scratch pattern, and the default is 22. The window blanked the next lobe when it ran five delay
cells from the slow latch output, so it now runs two cells in long mode and one in short mode, the
same cells as t_pulse.

3.6 Hole in the hold-off window
-------------------------------
The window first ran through nine gates after the latch, so it opened about 465 ps after the
lobe's detector pulse, and the blanking had a 188 ps hole after that pulse ended (comparator_tran
bench, tt). The window is now a three-input NOR of the latch outputs, the delayed state and cal,
and the blanking holds for 626 ps without a break.

3.7 Open at slow and fast
-------------------------
The comparator_tran bench at the default code 22 gives 0 errors in 30 bits at tt, 16 at slow and 4
at fast. At slow neither detector fires on the 134 mV lobe, so the threshold at code 22 lies above
it; at fast the preamplifier output takes about 0.5 ns to recover after a lobe and fires the other
detector after the window. The detectors are slow near their threshold (pulses of 200 to 300 ps
for a 90 ps lobe), the decision takes 648 ps from the lobe peak, and the comparator draws 0.71 mA
at tt and 1.0 mA at fast against the plan's 0.7 mA. In the lane, the long channel is error-free at
tt but has 30 wrong bits of 140 at fast, and the short channel has 73 wrong bits of 138 at tt with
the long-channel codes, a result whose cause has not been analysed. These stay open until the
comparator is reworked.

3.8 Resistor-loaded preamplifier
--------------------------------
A constant-gm bias with resistor loads and current-mirror lobe detectors (99 devices) gave a DC
gain of 2.1 and about 3 GHz at tt, but only about 1.1 at the 100 ps lobe. No code set the latch at
any lobe up to the full 145 mV, because each detector's output rests deep in its linear region and
the lobe is over before the node reaches the logic threshold. This was the first of three
recorded attempts at the rework, and it is not in the block.

3.9 Regenerative detectors
--------------------------
Regenerative detectors with a self-timed clear (97 devices) rest near the pair's source at about
0.4 V. With a 0.4 to 0.45 V sense threshold they chattered, and with 0.55 V they never tripped. This
was the second attempt, and it is not in the block.

3.10 Hold-off on every firing
-----------------------------
A window latch opened by every counted firing (189 devices) first locked shut, because a 150 ps
firing does not pass a delay cell loaded with 216 fF. Fed from the window itself and emptied when
it closes, it worked, but the window then lasted 1.15 ns behind a decision 0.6 ns after the lobe,
so it blanked the next lobe on 1-0-1 toggles (4 errors at tt and 6 at slow at the best code). This
was the third attempt, and it is not in the block.

3.11 Latch state at enable
--------------------------
The latch came up set, and the output rose 1.2 to 1.5 ns after start-up. The latch's q gate is now
a three-input NOR with the inverted enable, so it rests at the transmitter's rest level while en is
low.

3.12 Trim turned the wrong way
------------------------------
With os4 low the trim current went into the reset detector's mirror, which adds to inp - inn,
while the logic's offset search takes os4 high as the positive direction. The search walked away
from the offset to magnitude 15 and flagged a calibration failure at tt and fast. The two trim
switches now take os4 and its complement the other way round.

3.13 Cal mode holds the latch
-----------------------------
With cal high the threshold code and its floor are zero, and at balance both detectors' outputs
sit past the first inverter's trip point, so set and reset fire together and the latch holds
whatever it had. Read continuously while the trim steps, as the logic reads it, the output does not
follow the sign of the input, and the mismatch bench's calibration fails in 59 of 60 samples. Read
once after en rises from rest, as the model reads each trim code, the output turns cleanly. The
fix needs a cal-mode path that compares the two detectors, and it is open.

3.14 Front end and window at slow
---------------------------------
The window bench finds codes 16 to 24 at tt and 29 to 46 at fast on the long channel, and none at
slow on either channel. The self-biased inverter preamplifier has 0.39 GHz at tt and 0.25 GHz at
slow, its gain moves with the corner, and the comparator draws 1.09 mA at fast. These stay open
with the rework.

3.15 Cal mode by tied detectors
-------------------------------
The fix for 3.13 keeps the threshold code in cal mode and ties each detector's output node to the
other detector's mirror diode through an NMOS switch. Each tied node then carries one pair current
of each sign plus the other side's threshold and trim current, so equal thresholds cancel and the
difference between the two output nodes follows the difference of the two detectors' margins,
about 19 mV a trim step at tt. Alone, that difference is too small for the detectors' inverters,
which both fired at balance. A PMOS-input readout on the two diode nodes, on only in cal mode, and
a NOR drive out, and the latch is held at rest in cal mode. The readout's offset is about two trim
steps, and within a step of the balance it takes up to 10 ns at slow to settle. The offset bench
with 20 mismatch samples gives offset_mv of at most 5.1 mV at tt, 3.7 mV at fast and 7.1 mV
at slow, with no calibration failure. The trim step measures 0.6 mV at the input at tt and the range
about 9 mV, not the 3 mV and 45 mV of the architecture, because the trim units carry the threshold
DAC's 2.5 uA and act on one detector only. The untrimmed offset spread of about 2 mV (one sigma)
lies well inside that range. The cal path adds 15 MOS devices and the start-up hold of 3.17 adds
12, and the six gates that cleared the code (36 devices) are gone, so the comparator has 175 MOS
devices against 184. In normal mode the comparator_tran bench decides every bit right at tt,
as before, with 32 ps more delay on the rising output (721 against 688 ps), mostly from the NOR.
At fast, where code 22 lies below the working codes, it gets 12 bits wrong against 14, and at slow
neither version fires at code 22. Normal mode is not unchanged, though. The window bench at tt finds
working codes 16 to 22 on the long channel, against 16 to 24 before, and 18 to 22 on the short
channel, where no code was error-free before. The tie switches load the detectors' output nodes
with their junctions. At slow, on a 400 mV lobe at code 48, the set detector's output swings 0.88 V
with the 1 um switches, 0.96 V with 0.5 um switches and 1.0 V without them (scratch runs of the
model's threshold deck). Smaller switches are the next step, and the window shift is open.

3.16 Offset bench saw flips that no test lobe made
--------------------------------------------------
With 1.8 ns slots and a tail of -25 % over 1.2 ns, the bench's trip searches at tt found centres of
up to 30 mV after the cal-mode fix. A negative preset lobe of about 2.4 times the trip point set the
latch again on its own tail after the hold-off, and the output crossed in the next slot, so a test
lobe of 1 mV was counted as a set. The front end also remembers each lobe for several ns. With the
new tail in 5.4 ns slots, a test at slow that followed a lobe of the other sign tripped up to 30 mV
later than one that followed lobes of its own sign. The bench now uses a tail of -6.25 %
over 4.8 ns, slots of 10.8 ns, cal-mode reads of two slots and presets of 1.125 times the trip
point, because at slow a preset of 1.25 times was still reset by its own tail in one sample whose
reset trip point lay 13 mV below its set trip point. Two fast mismatch samples failed
their transient operating point, and the bench now solves it from the latch's rest state. The
behavioural stand-in of the bench tests let its latch state run away between lobes, which the
longer slots exposed, and its hold term now vanishes at both rails.

3.17 Latch not reset by a short low pulse on en
-----------------------------------------------
At slow the model bench's threshold run found the latch set when its test lobe came. The 150 ps low
pulse on en pulled q only to 0.5 V before the latch regenerated to its old state, so the latch was
never reset, rather than set while the preamplifiers powered up. A NAND of en, two RC nodes and the
inverted cal now drives the latch's rest input. The short node (25 kohm, 24 fF) is emptied by any
low pulse and holds the latch for about 0.5 ns more. The long node (88 kohm, 150 fF) has a weak
pull-down, so only a real power-down restarts it, and it releases the latch 11.7 ns after en rises
at tt, 14.5 ns at slow and 9.5 ns at fast (comparator_startup bench, wake from idle). In that bench
no detector fires after en rises, out stays low until the first lobe 28 ns later, and the first 16
bits are decided exactly as by a comparator enabled throughout, at all three corners. The
preamplifiers' common mode comes within 20 mV of its final level only 18 to 22 ns after en rises,
after the release, but the detectors see only the difference of the two preamplifiers. The model
bench at slow now passes the rest check and stops instead because code 48 does not set the latch on
a 400 mV lobe. The same happens with the cal path removed, so it stays open with 3.14.

3.18 Decision path and front end at slow
----------------------------------------
At slow the decision came 0.93 ns after the lobe's peak on the window bench's long-channel pattern
(scratch runs). The detector's pulse took 0.19 ns, the AND gate and the NOR latch, whose NMOS
devices are 0.5 um, took 0.40 ns, and two buffers and the output NOR took 0.34 ns more. On 1-0-1
toggles the next lobe then arrived while the window still blanked its detector. A latch of two
NANDs behind a gating NAND, with out taken from q, brings a detector's pulse to q through two gates.
It was tried and is not in the block. The comparator_tran bench at tt gave a delay of 485 ps
against 720 ps and a hold-off of 480 ps against 669 ps, at the same 0.71 mA and 175 MOS devices. At
slow, with the bits started at 30 ns, codes 8 and 10 passed the long-channel pattern, where both
lose the two toggles with the NOR latch. The model bench gave the same figures at tt (margin -11.16
mV, windows 17 to 25 and 21 to 37) and -4.00 mV against -6.75 mV at fast, and the mismatch bench at
tt gave 5.11 mV as before. The lane bench at tt on the long channel, with the codes that the logic
found on the model (th_data 20, deskew 24), carried 127 bits with no error, but its eye width was
0.587 UI against 0.822 UI (setup and hold slack 226 and 264 ps against 360 and 325 ps), and the
model predicted 0.622 UI. The cause of the narrower eye was not found. Slow still trains no codes,
so nothing was gained on any row, and the NOR latch stays.

The slow window stays about 3 codes (10 mV) wide, and the model bench's hold-off run at slow found
no decision on an isolated rise lobe at code 10. Three causes were found at slow. The preamplifiers'
common mode reaches 0.59 V only about 25 ns after en rises (0.46 V at 12 ns), because while en is
low the preamplifier's output sits at vdd and charges its input to vdd through the 60 kohm
feedback resistor. The detector tails then have 84 mV across them (36 mV at 12 ns). The 2 um PMOS
mirror needs 0.8 V of gate drive, so md rests at 0.36 V and the two pair devices run at different
drain voltages. The detector's output node integrates, so a 1 ns recovery of 20 mV acts almost like
a 100 ps lobe of 165 mV. Scratch variants at slow on the long channel, none kept:

- Detectors driven straight from the coupling capacitors, biased at 0.6 vdd, with no
  preamplifier. The recovery tail is gone, but the detector output swings only 0.2 V around a rest
  level near its inverter's trip point, and no more than two codes work.
- A 4 um PMOS mirror, or an 8 um pair. The window moves down by 2 codes and is no wider.
- A resistor of 4 to 16 kohm between the preamplifier outputs to flatten their gain. Fewer codes
  work, because the lobe loses gain too.
- A resistor of 2 to 6 kohm from the detector's output node to md, so that the node follows the
  margin instead of integrating it, read by an inverter, a skewed inverter or a PMOS stage matched
  to the mirror. The readout's trip point does not track md over codes, so no more than two codes
  work.
- A cascoded detector, and a second stage that compares the output node with md. The PMOS-input
  second stage keeps only 33 mV across its tail at slow.

This was the fourth recorded attempt at the front end, and it stays open with 3.14.

3.19 Longer preamplifier feedback with a wake switch
----------------------------------------------------
The recovery of 6.6 is the preamplifier's input high-pass. The 60 kohm feedback resistor, divided
by the inverter's gain, gives a time constant of about 1.2 ns with the 216 fF coupling capacitor,
so each lobe's area returns as a tail of the other sign. A longer resistor shrinks that tail, but
it also slows the start-up, which is already slow. While en is low the inverter's output sits at
vdd and charges its input to vdd through the resistor, and at slow the input needs about 25 ns
after en rises to come back. A transmission gate across each resistor, closed while en is low and
until settle2 releases (12 MOS devices with their NAND and inverter), lets the inverter charge its
own input, and the input then settled in 2 ns at slow (scratch run). When the gates opened, the
output fell by about 0.1 V and took about 15 ns to recover.

The model bench was run at all three corners with this wake and a 240 kohm rppd (run model_U),
and again with a 1 Mohm rhigh (run model_W). Neither is kept.

.. list-table::
   :header-rows: 1

   * - Feedback
     - tt margin, long channel
     - tt windows, long / short
     - fast margin, long channel
     - fast windows, long / short
   * - 60 kohm (the block)
     - -11.16 mV
     - codes 17 to 25 / 21 to 36
     - -6.75 mV
     - codes 30 to 42 / 33 to 49
   * - 240 kohm and wake
     - 0.95 mV, 0.325 UI
     - codes 11 to 20 / 13 to 30
     - 17.72 mV, 0.333 UI
     - codes 15 to 36 / 17 to 44
   * - 1 Mohm and wake
     - 6.35 mV, 0.338 UI
     - codes 10 to 22 / 12 to 33
     - threshold run failed
     - none

The judged tail at tt fell from 108.5 mV to 88.8 and 73.5 mV, and the predicted eye width on the
long channel rose to 0.892 and 0.918 UI. The wakes at tt stayed within 30 word clocks of the
block's. At fast the logic first did not train on the short channel's table (status 0x080b, no
eye), although the model gave 23.0 mV of margin at th_data 31 and deskew 32. The table's clock modes
were wrong (see 7.6), and with the writer mended it trains th_data 30, th_clock 26 and deskew 31.
The lane bench at tt on the long channel (run lane_U_tt) carried 127 bits with no error, with an eye
of 0.844 UI and 121.3 mV against 0.822 UI and 118.9 mV, 10.75 pJ/b, and 5.7 and 8.2 % from the
model. Two faults keep the 240 kohm version out of the block. At slow the hold-off run found no
hold-off after an isolated rise lobe, so slow still trains nothing. The mismatch bench (run
offset_U) gave 5.21 mV at tt and 4.18 mV at fast, but at slow sample 10 a cal-mode read was not
steady at the end of its two slots, the bench counted a fault and printed no offset, so the
comparator_offset row, which is met with the block, had no figure. The bench's slots were sized for
the 60 kohm front end's memory (3.16) and would have to be sized again for the longer one. With 1
Mohm the threshold run at fast found code 14 set by the prime lobe, and at slow the hold-off run
found no decision. With the NAND latch of 3.18 added to the 1 Mohm version, the hold-off run at slow
found a hold-off that never ended after the fall lobe (run model_WK). This was the fifth recorded
attempt. The longer feedback with its wake switch is the largest gain in margin found so far. The
slow corner and the mismatch bench's slots stand in its way.

3.20 Wideband front end with the threshold ahead of the gain
------------------------------------------------------------
The sixth front end replaces the self-biased preamplifiers. The received pulse is AC coupled through
150 fF into a resistor-loaded NMOS pair (1.6 kohm rppd loads, 430 uA at tt), whose outputs fep and
fen feed both lobe detectors. The coupling nodes are biased at 0.78 vdd through 300 kohm of rhigh
(a 45 ns high-pass), and a transmission gate shorts them to that bias while en is low or cal is
high. Each detector subtracts its threshold in front of its gain: the DAC's current (1.5 uA a code
at tt) flows through a 2.5 kohm rppd in series with one input, so the threshold is an I x R shift
at fep and fen. Behind it come two resistor-loaded pairs (the second with a cross-coupled pair of
gm R about 0.5), a differential-to-CMOS stage with a 2:1 mirror and two inverters. A constant-gm
reference (rppd of the same kind as the loads) biases every tail, the DAC and the trim. The latch
is a pair of NANDs held at rest while run (en and not cal) is low, each firing detector blanks the
other at once through its inverted output, and every firing opens a hold-off window that closes
after one copy of the predriver's t_pulse cell.

Scratch runs of the window bench's pattern deck on the long channel (schematic) first decided
every bit at tt and slow and then at fast, and the DAC's step was then halved to 1.5 uA a code so
that the windows hold more codes.

Four faults were met and fixed on the way, each in scratch runs at slow. A 5-transistor stage with a
1:1 mirror reached only 0.6 V on a 100 ps lobe, so no detector fired; the 2:1 mirror brings it to
0.8 V and beyond. A PMOS feedback across that stage made the detector fire cleanly but held it for
400 to 600 ps, which blanked the next lobe on 1-0-1 toggles, so it is gone. An inverter skewed for
a fast rise (0.3 um PMOS) took about 1 ns to release its output, with the same effect. The first
hold-off was the window latch or its delayed copy through two cells and a mode mux, which lasted
up to 720 ps at slow behind a 250 ps latch path, and the toggles were lost. One cell, direct NAND
blanking and stronger latch gates give the hold-off of the front-end bench below.

The window bench was run at each corner with this block (runs win_A_tt, win_A_slow and win_A_fast,
schematic, three corners side by side). Each run stopped at the bench's 60-minute limit before its
last confirm and bandwidth runs, so it printed no figures. The following table is read from the
records that those runs left (pattern records of every code tried, scaled-lobe records of each
window end), judged by the bench's own functions. The threshold in mV is the lobe peak of the first
scaled lobe that sets the latch, in steps of 13 to 19 mV, so each end is known to about one step.
The slow thresholds come from the same scaled-lobe runs made again with the lobe shape that starts
at the transmit current's onset (scratch runs, schematic), in steps of 10.7 mV on the long channel
and 17.6 mV on the short one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Long channel codes
     - Long channel thresholds, span
     - Short channel codes
     - Short channel thresholds, span
   * - tt
     - 11 to 23
     - 73.6 to 139.3 mV, 65.6 mV
     - 13 to 32
     - 104.9 to 221.2 mV, 116.3 mV
   * - slow
     - 11 to 16
     - 83.1 to 115.3 mV, 32.2 mV
     - 14 to 26
     - 113.5 to 201.4 mV, 87.9 mV
   * - fast
     - 8 to 23
     - 51.3 to 152.4 mV, 101.0 mV
     - 9 to 28
     - 85.5 to 221.2 mV, 135.7 mV

Both channels' windows share codes at every corner, and the case that starts with the latch
opposite to the first lobe decided every bit at the middle code of the long channel at all three
corners (and of the short channel at tt and fast; its run at slow was not reached). The long
channel's span at slow falls short of the 90 mV that the voltage budget needs, for two reasons.
The smallest lobe of the bench's pattern at slow is 87.6 mV (a 1-0-1 toggle), not the 108 mV of
the budget's line, so no window can span 90 mV there. The detectors also need about 50 mV of
overdrive on a 100 ps lobe (code 11 at tt is a static threshold near 21 mV and trips on a 74 mV
lobe), because the two gain stages and the differential-to-CMOS stage behind the threshold shift
pass a narrow lobe at a third of its height. The scaled-lobe runs at slow found no set within half
a slot, because the slot began at the data edge and the transmitter's delay (about half a UI at
slow) and the comparator's 0.68 ns left the decision past the slot's first half. The lobe shape now
starts 100 ps before the transmit current moves.
At slow the long channel's upper threshold (115.3 mV at code 16, on the isolated rise's shape) lies
above the pattern's smallest lobe (87.6 mV, on a toggle), which code 16 still decides. The scaled
isolated lobe is therefore a poor stand-in for the toggle lobes at slow, whose shape differs.

The front-end bench (runs fe_A_tt, fe_A_slow and fe_A_fast, schematic, codes 14 on the long channel
and 24 on the short one) gives the figures of the following table. The front end has 4.4 GHz at slow
into its real load, short of the 8 GHz that the plan asks for. Its load is about 20 fF per side
(the pair's own drains, the rppd loads, both detectors' inputs and the trim switches), and halving
the 1.6 kohm loads would halve a gain of 1.2 to 1.6 at the lobe, which the detectors' overdrive
cannot spare, while doubling the current would take the comparator past 1.5 mA at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Bandwidth to fep and fen, peak gain
     - 4.80 GHz, 1.76
     - 4.38 GHz, 1.56
     - 5.30 GHz, 1.85
   * - Gain at the lobe, long channel
     - 1.34 to 1.37
     - 1.21 to 1.63
     - 1.41 to 1.46
   * - Largest residual after the hold-off at the input, long / short
     - 6.8 / 12.6 mV
     - 0.9 / 4.2 mV
     - 13.3 / 18.3 mV
   * - Lobe peak to out, long channel
     - 456 ps
     - 681 ps
     - 342 ps
   * - Hold-off, long channel
     - 310 ps
     - 345 ps
     - 270 ps
   * - Supply current
     - 1.43 mA
     - 1.23 mA
     - 1.69 mA

The comparator_tran bench at code 12 (runs tran_A_tt, tran_A_slow and tran_A_fast) decided all 30
bits at tt and slow and got bits 20 and 22 wrong at fast, two of the 1-0-1 toggles. Its coils keep
the tt values at every corner, and the likely cause is the early tail after a hold-off of 251 ps
at fast, which was not checked further. The comparator_startup bench (runs start_A_tt, start_A_slow
and start_A_fast) held q within 4.8 mV of ground through cal, released the latch 80 to 141 ps after
cal fell, saw no detector fire between the release and the first lobe, and decided its 16 bits
exactly as the reference comparator at all three corners (both with the same two wrong bits at
fast). The front end settled within 20 mV 10.2 to 14.0 ns after en rose, inside the 26.7 ns of a
wake from idle.

Cal mode was checked by DC operating points at code 0 with both inputs at vdd/2, one for each trim
code from -15 to +15 and each setting of short (scratch runs, schematic, three corners). out rises
with the trim in both settings. The set detector's output turns between trim codes -3 and -2 at tt
and fast (-4 and -3 at slow), and the inverted reset detector's between +2 and +3 (+3 and +4 at
slow), so the mean of the two lies at zero without mismatch. The two detectors overlap by five or
six trim steps at code 0, because the 2:1 mirror of the differential-to-CMOS stage trips before its
pair balances. That lowers every threshold code by the same amount, and the window bench's codes
include it.

This block is kept. It decides the long channel's pattern at slow, where the previous comparator
had no working code, and keeps working codes on both channels at tt and fast. The bandwidth, the
span at slow, the comparator_tran bits at fast and the mismatch bench (not run on this block)
remain open.

3.21 Output stage for equal rising and falling decisions
--------------------------------------------------------
Out is now a second copy of the latch's q gate, a NAND3 on a buffered sb, on qb and on the cal
readout, in place of the AOI31 and inverter behind q. A set reaches out through sb, two inverters
and the NAND3, and a reset through rb, qb and the NAND3. The buffer (a 1 um and a 2 um inverter)
keeps the NAND3's 5 um of gates off sb. Out stays at 0 while en is low or cal is high, since both
sb and qb rest high, and gives the selected detector in cal mode through the NAND3's third input.
The front end, the detectors, the gating NAND4s, the hold-off window and the cal readout are as in
note 3.20.

The block of note 3.20 decided a falling lobe later than a rising one, because out followed q. A set
reached out through sb, q, outb and out, while a reset went through rb, qb, q, outb and out, one gate
more and through the stacked NMOS of the NAND and the series PMOS of the AOI31. The model bench
read the hold-off after each edge with about twice that gap between them, since each hold-off is
counted from one kind of output edge to the other. With inverting gates a set and a reset can never
reach out through the same number of stages (the detector outputs rise on both events while out
moves opposite ways), so one stage of difference is left to be balanced by size.

The model bench gave the figures of the following table (schematic, long channel, decision delay
from launch at the overdrive given, hold-off of the long mode). Runs model_tt_before and
model_slow_before are of the block of note 3.20 and runs model_tt_after3 and model_slow_after3 of
the new output, with model_fast_after3 at fast (the block of note 3.20 was not run at fast here).
The other runs are of the two outputs that failed, described below.

.. list-table::
   :header-rows: 1

   * - Run
     - Rise decision
     - Fall decision
     - Hold-off after rise / fall
     - Long channel margin
   * - model_tt_before
     - 464 ps at 18.5 mV
     - 530 ps at 16.9 mV
     - 573 / 429 ps
     - 27.2 mV, 0.290 UI
   * - model_slow_before
     - 627 ps at 16.1 mV
     - 770 ps at 18.0 mV
     - 753 / 531 ps
     - 14.9 mV, 0.161 UI
   * - model_tt_after3
     - 425 ps at 18.5 mV
     - 410 ps at 16.9 mV
     - 500 / 515 ps
     - 28.8 mV, 0.332 UI
   * - model_slow_after3
     - 555 ps at 16.1 mV
     - 541 ps at 18.0 mV
     - 663 / 413 ps
     - 14.9 mV, 0.331 UI
   * - model_fast_after3
     - 339 ps at 23.6 mV
     - 334 ps at 19.8 mV
     - 428 / 431 ps
     - 35.3 mV, 0.341 UI
   * - model_tt_after1
     - 466 ps at 18.5 mV
     - 397 ps at 16.9 mV
     - 436 / 562 ps
     - 28.8 mV, 0.292 UI
   * - model_slow_after1
     - 688 ps at 16.1 mV
     - 525 ps at 18.0 mV
     - 486 / 289 ps
     - 11.2 mV, 0.159 UI
   * - model_tt_after2
     - 361 ps at 18.5 mV
     - 414 ps at 16.9 mV
     - 579 / 442 ps
     - 27.9 mV, 0.293 UI
   * - model_slow_after2
     - not reached
     - not reached
     - not reached
     - not reached

The slow timing margin doubles and the voltage margins hold (the slow long channel stays limited on
the lobe side at 14.9 mV). The short channel's margins rose from 36.4 mV and 0.180 UI to 38.1 mV and
0.320 UI at slow, and from 47.5 mV and 0.292 UI to 48.4 mV and 0.318 UI at tt. The model counts each hold-off
from the launch of the lobe, so every one in the table ends within 700 ps of its decision. The
short mode's hold-off at slow is 657 ps after a rise and 723 ps after a fall from launch. The largest tail after the hold-off on the long channel at slow rose from 6.8 to 13.7 mV
without moving the margin.

Two outputs failed on the way. Output A took out from qb through a NAND2 with the cal readout, so a
set passed sb, q, qb and out and a reset rb, qb and out. The gap turned over, because the set now
waited on the fall of qb through the three-high stack of the latch's rest gate with the output's
gates on it. The hold-off after a fall at slow dropped to 289 ps and the largest tail grew to 27.0
mV, so the slow margin fell to 11.2 mV. Output B was the present NAND3 with sb on it directly (3 um
PMOS, 4.5 um NMOS). At slow the model bench stopped in its first hold-off run, where out fell again
234 ps (less the lobe's crossing time) after it had risen. A scratch copy of that run with the latch
nodes recorded showed that sb, loaded by the NAND3's gates, fell only to about 0.2 V before the
reset detector's firing on the step cut it short through resetb. Q rose to 0.85 V at most, qb
stayed above 0.8 V, the latch did not take the set, and out fell when sb rose. Smaller output gates
and a 4.5 um stack in the rest gate gave the same result in another scratch run, and the buffer on
sb fixed it in a third.

The comparator_tran bench, which now also reads the hold-off after the isolated fall on go_set,
gave the figures of the following table (schematic, delay from the lobe peak to out, hold-off as
the time that the other detector's go node is low). Runs tran_tt, tran_slow and tran_fast are of
the block of note 3.20 and runs tran3_tt, tran3_slow and tran3_fast of the new output. Every run
decided all 30 bits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before / after
     - slow, before / after
     - fast, before / after
   * - Rise decision
     - 385 / 340 ps
     - 539 / 473 ps
     - 289 / 259 ps
   * - Fall decision
     - 454 / 335 ps
     - 635 / 466 ps
     - 343 / 257 ps
   * - Hold-off after rise
     - 309 / 318 ps
     - 368 / 381 ps
     - 247 / 252 ps
   * - Hold-off after fall
     - 305 / 295 ps
     - 367 / 354 ps
     - 235 / 227 ps
   * - Supply current
     - 1.44 / 1.44 mA
     - 1.24 / 1.24 mA
     - 1.71 / 1.71 mA

The comparator_startup bench (runs start3_tt, start3_slow and start3_fast) held q within 1.9 mV of
ground through cal, released the latch 106, 141 and 79 ps after cal fell, saw no detector fire
before the first lobe, and decided its 16 bits exactly as the reference comparator at each corner.

The front-end bench at slow (run fe3_slow, codes 14 and 24) gave a lobe peak to out of 510 ps on
the long channel against 681 ps in run fe_A_slow, a hold-off of 365 ps, a largest residual of 1.1 /
3.5 mV at the input (long / short), 4.38 GHz and 1.23 mA.

This block is kept. The front-end bench was not run at tt or fast, and the window bench was not
run on it.

3.22 Front end and detectors sized for matching
-----------------------------------------------
The comparator of note 3.21 missed the comparator_offset row, because the latch re-flipped in the
trip searches of some samples and because some detectors lay beyond the trim range (notes 3.33 and
3.34). Its front-end pair, the first and second pairs of both detectors, the trim units and the
gating NANDs of the latch were resized. The devices changed are given in the following table. The
topology, the threshold DAC, the hold-off and the output stage are as in note 3.21.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - Front-end pair XFA, XFB
     - w=4u l=0.13u ng=2
     - w=8u l=0.2u ng=4
   * - Front-end loads XFRA, XFRB
     - rppd w=1u l=5.5u, 1.6 kohm
     - rppd w=1u l=5u, 1.45 kohm
   * - Detector first pair XA, XB
     - w=2u l=0.13u
     - w=2u l=0.16u
   * - Detector second pair XC, XD
     - w=2u l=0.13u
     - w=2u l=0.16u
   * - Trim units XE0 to XE3
     - w=0.4u l=0.5u
     - w=0.6u l=0.5u
   * - Gating NAND4 stack (XGS, XGR)
     - 3 um NMOS
     - 5 um NMOS
   * - Detector output PMOS XI2P
     - 1.5 um
     - 2 um

The offsets were attributed in two ways. The kit's mismatch parameters for sg13_lv_nmos give a
threshold spread of 3.9 mV um over the root of the gate area and, for every device whatever its
size, a length spread of 2 nm and a width spread of 4 nm. The front-end pair of note 3.21 (0.52 um2
a device) therefore has 5.4 mV a device and 7.6 mV across the pair at the input, and the detectors'
first pairs (0.26 um2) 10.8 mV across the pair at fep and fen. The 2 nm on a 0.13 um length adds
about 1 mV for each nm of length difference at the front end (in seed 6 of the scratch sweeps
below, 21 mV of threshold difference and 5.6 nm of length difference across the pair gave an offset
of 25.8 mV). Scratch DC sweeps then gave each group's share. The comparator at tt, with the
mismatch of one group of devices on and that of every other device off (mm_ok=0), was swept by
moving one coupling node's bias, and each detector's trip is where its output crosses vdd/2. The
seeds are 1 to 20 as in the bench's samples (1 to 12 where the table says so), though the draws do
not fall on the devices as in the bench. The centre is the mean of the two trips and the spread
their difference, both at the input and at threshold code 0 unless the table says code 14. The
standard deviations over the seeds are given in the following table.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Centre, before / after
     - Spread, before / after
   * - Front-end pair
     - 10.1 / 5.9 mV
     - 0.5 / 0.4 mV
   * - Front-end loads (12 seeds, before only)
     - 1.5 mV
     - 0.5 mV
   * - Detector first pairs
     - 5.4 / 4.2 mV
     - 5.7 / 4.6 mV
   * - First-stage loads (12 seeds, before only)
     - 0.8 mV
     - 1.2 mV
   * - Second pairs and their loads (12 seeds, before only)
     - 1.5 mV
     - 3.2 mV
   * - Cross-coupled pairs (12 seeds, before only)
     - 0.7 mV
     - 0.6 mV
   * - Differential-to-CMOS stages and inverters (12 seeds, before only)
     - 1.0 mV
     - 1.2 mV
   * - Threshold resistors and cascodes, code 14 (12 seeds, before only)
     - 0.3 mV
     - 0.6 mV
   * - Threshold DAC units, code 14 (19 of 20 seeds read, before only)
     - 1.0 mV
     - 0.8 mV

The front-end pair sets most of the centre and the detectors' first and second pairs set the spread.
These DC figures are smaller than the bench's, which refers each offset to a lobe. A detector needs
about twice its static threshold as a lobe at fep, so a static offset moves a lobe trip point about
twice as far.

A larger pair loads fep and fen, and the bandwidth to them at slow (window bench's AC deck, scratch
runs) was 2.60 GHz with first pairs of w=3.2u l=0.3u, 3.37 GHz with w=2.5u l=0.2u and 4.11 GHz with
w=2u l=0.16u, each with a front-end pair of w=8u l=0.3u. The first pairs therefore grew only in
length. A front-end pair of w=8u l=0.3u with 1.45 kohm loads and 495 uA (runs off_K_tt, off_K_slow
and off_K_fast, fe_K_tt and fe_K_slow) had the lowest centre spread but a peak gain of 1.43 at slow.
The front-end bench at slow then decided no bit of the short channel at code 24, and the current at
tt was 1.5005 mA. The pair of w=8u l=0.2u with 1.45 kohm and the former 465 uA keeps the gain and
gives 4.56 GHz at slow.

Rerunning tt sample 2 of run off_K_tt with the latch nodes recorded showed a second kind of re-flip.
A lobe within 1 mV of the set trip point gave a set pulse of about 150 ps, sb fell only to 0.4 V
through the 3 um stack of the NAND4, q reached 0.7 V, qb never fell, and the latch fell back when
set ended, so out showed a runt. With a 5 um stack and a 2 um output PMOS, samples 2 and 14 of that
run no longer re-flipped (scratch reruns), while samples 13 and 18 still did, on a lobe's tail.

The comparator_tran and comparator_startup benches read out at a latency of 1.05 ns after the data
edge plus half a UI. The faster comparator brought the data edge to out delay at fast to 0.63 ns,
and that read fell on the next bit's edge (11 of 30 bits wrong in run tran_Z_fast, 9 of 16 in run
start_Z_fast, the same 9 for its reference comparator). The delay is 0.82 ns at tt and 1.12 ns at
slow, and both benches now read at a latency of 0.85 ns, at least 0.15 ns inside the bit at every
corner.

The mismatch bench was run with 20 samples at each corner (signoff sim signoff/lane.toml comparator
--corner CORNER, three samples at a time, schematic). The runs before are off_base_tt on the block
of note 3.21 and runs offset_slow3 and offset_fast3 of note 3.32, and the runs after are off_Z_tt,
off_Z_slow and off_Z_fast. The untrimmed spread is the standard deviation over the samples without a
fault, and the detector spread is the set detector's flip result less the reset detector's, in trim
steps, which is about -5 steps without mismatch (note 3.20). The figures are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before / after
     - slow, before / after
     - fast, before / after
   * - Samples with a figure
     - 14 / 16 of 20
     - 13 / 13 of 20
     - 18 / 19 of 20
   * - Worst offset_mv
     - 6.70 / 7.06 mV
     - 4.06 / 5.33 mV
     - 8.06 / 8.70 mV
   * - Untrimmed offset, sigma
     - 13.2 / 10.8 mV
     - 14.5 / 12.6 mV
     - 15.0 / 10.1 mV
   * - Detector spread, lowest to highest (sigma)
     - -23 to +3 (6.3) / -16 to +1 (4.3) steps
     - not read / -18 to 0 (4.6) steps
     - not read / -14 to +1 (3.7) steps
   * - Trim step, mean (lowest, highest)
     - 2.11 (1.74, 2.29) / 2.58 (2.19, 2.77) mV
     - 2.25 (1.84, 2.47) / 2.82 (2.42, 3.02) mV
     - 2.39 (1.99, 2.58) / 2.72 (2.23, 2.94) mV
   * - Trim range, mean (lowest)
     - 31.7 (26.1) / 38.6 (32.8) mV
     - 33.8 (27.6) / 42.3 (36.3) mV
     - 35.8 (29.9) / 40.8 (33.4) mV
   * - Trim range over the untrimmed sigma
     - 2.4 / 3.6
     - 2.3 / 3.3
     - 2.4 / 4.1
   * - Detectors beyond 15 trim steps
     - 11, 14 / none
     - 11, 14 / none
     - 11 / none
   * - CPU s a sample (user time over 20)
     - 14.9 / 15.6
     - 13.9 / 14.9
     - 14.3 / 14.7

The row still fails at every corner. Every sample without a figure re-flipped its latch, except tt
sample 4, whose last read of the reset detector in cal mode was not steady. The re-flipping samples
were rerun with the latch nodes recorded (scratch reruns of runs off_Z_tt, off_Z_slow and
off_Z_fast). In tt samples 12, 13 and 20, slow samples 8, 12, 13, 18 and 20 and fast sample 12 the
other detector fired on the lobe's tail after the hold-off had ended, and in slow samples 9 and 15
the latch took a runt from a lobe at the set trip point. Each of these tail re-flips came on a lobe
of 64 mV, the first of a search in every sample (58 mV at the input). Its tail of about -14.5 mV at
the input reaches about 30 mV at fep, because a 1 ns tail sees the front end's low-frequency gain
(2.23 at tt), while the static threshold at code 14 is 36.8 mV at fep (16.5 mV at the input, scratch
DC sweep at tt with no mismatch). A detector whose own offset lowers its threshold by a few mV
therefore fires on that tail, so the spread left would have to shrink to about a third for every
sample to pass. Faster detectors would let a higher static threshold sit at the same lobe trip
point, which the sizing alone cannot give.

Stronger latch NANDs (5 um stacks in the NAND3 of qb and the hold-off start, 3 um in the NAND2 of q)
took the set in the two slow samples with a runt (scratch reruns of run off_Z_slow). In full runs
(off_L_tt and off_L_slow) they gave 14 and 13 of 20 samples, with other samples now re-flipping on a
tail, so they were not kept.

The front-end bench (runs fe_Z_tt, fe_Z_slow and fe_Z_fast, codes 14 and 24) gives the figures of
the following table. The figures before are those of runs fe_A_tt and fe_A_fast (note 3.20) and of
run fe_base_slow on the block of note 3.21.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before / after
     - slow, before / after
     - fast, before / after
   * - Bandwidth to fep and fen
     - 4.80 / 5.01 GHz
     - 4.38 / 4.56 GHz
     - 5.30 / 5.59 GHz
   * - Peak gain
     - 1.76 / 1.84
     - 1.56 / 1.61
     - 1.85 / 1.98
   * - Gain at the lobe, long channel
     - 1.34 to 1.37 / 1.42 to 1.44
     - 1.22 to 1.43 / 1.26 to 1.49
     - 1.41 to 1.46 / 1.50 to 1.56
   * - Largest residual after the hold-off at the input, long channel
     - 6.8 / 11.2 mV
     - 1.1 / 0.5 mV
     - 13.3 / 12.2 mV
   * - Largest residual after the hold-off at the input, short channel
     - 12.6 / 10.1 mV
     - 3.5 / 2.4 mV
     - 18.3 / 15.9 mV
   * - Lobe peak to out, long channel
     - 456 / 329 ps
     - 510 / 501 ps
     - 342 / 249 ps
   * - Hold-off, long channel
     - 310 / 405 ps
     - 365 / 483 ps
     - 270 / 335 ps
   * - Supply current
     - 1.43 / 1.48 mA
     - 1.23 / 1.29 mA
     - 1.69 / 1.75 mA

The comparator_tran bench (runs tran_Z2_tt, tran_Z2_slow and tran_Z2_fast, code 12, latency 0.85 ns)
decided all 30 bits at every corner, with the figures of the following table. The figures before are
those of runs tran3_tt, tran3_slow and tran3_fast (note 3.21).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before / after
     - slow, before / after
     - fast, before / after
   * - Rise decision
     - 340 / 324 ps
     - 473 / 452 ps
     - 259 / 245 ps
   * - Fall decision
     - 335 / 321 ps
     - 466 / 450 ps
     - 257 / 245 ps
   * - Hold-off after rise
     - 318 / 411 ps
     - 381 / 506 ps
     - 252 / 324 ps
   * - Hold-off after fall
     - 295 / 378 ps
     - 354 / 471 ps
     - 227 / 294 ps
   * - Supply current
     - 1.44 / 1.49 mA
     - 1.24 / 1.30 mA
     - 1.71 / 1.77 mA

The hold-off grew by about 90 ps at tt and 120 ps at slow with the stronger NAND4 and output PMOS.
The cause was not looked into. The hold-off stays over 300 ps at slow and ends within 700 ps of
the decision at every corner. The comparator_startup bench (runs start_Z2_tt, start_Z2_slow and
start_Z2_fast, latency 0.85 ns) held q within 1.8 mV of ground through cal, released the latch
130, 173 and 97 ps after cal fell, saw no detector fire before the first lobe, and decided its 16
bits exactly as the reference comparator at each corner. The front end settled within 20 mV 10.1
to 14.4 ns after en rose.

The trim step at the input is now 2.58, 2.82 and 2.72 mV on average at tt, slow and fast (2.11, 2.25
and 2.39 mV before), within 3 mV on average at every corner, and its largest sample is 3.02 mV at
slow. This block is kept. It removes the detectors beyond the trim range at every corner, raises the
trim range from about 2.4 to between 3.3 and 4.1 standard deviations of the untrimmed offset, and
keeps the bandwidth above its former figures (still short of the 8 GHz of the plan) and the
current and timing inside their budgets. The comparator_offset row (20 of 20
samples with a figure) and the range of five standard deviations are still missed, with the best
figures above (16, 13 and 19 of 20 samples, 3.6, 3.3 and 4.1 standard deviations). The faster
detectors and the rebound of note 6.31 were not attempted, and the window, model and lane benches
were not run on this block.

3.30 Offset bench calibrated as the logic calibrates
----------------------------------------------------
The comparator_offset bench runs the receive logic's offset search on the comparator itself. Each
mismatch sample starts in cal mode at threshold code 0 with the coil quiet. The set detector is read
with short low and then the reset detector with short high, each by the logic's search: a read at
trim zero, the sign that turns the level, and four magnitude bits from 8 down, keeping the last
magnitude at which the level had not flipped. The trim is the mean of the two results, truncated
toward zero as in the logic's centred function. Two more reads hold the trim at +15 and -15 steps,
and the front end's outputs (fep, fen) at those codes give the trim's range. Then cal falls, the
trim is applied, and both trip points are found with hysteresis on at threshold code 14 by lobes
through the receive coil, halved 7 times from 0 to 128 mV (1 mV). The offset is the magnitude of the
centre of the two trip points at the input.

Code 14 is the middle of the long channel's working codes at slow (11 to 16 in 3.20), the narrowest
of its windows, and lies inside its windows at tt and fast. The centre is judged at a working code
because each detector's threshold DAC adds its own mismatch there, which the cal-mode reads at code
0 cannot see. The trim step and range are read at the front end's outputs and referred to the input
by the front end's gain on the test lobes (lobe_gain, the peak of fep - fen over the peak of inp -
inn), which is the shift that a trim code gives the trip points. The untrimmed offset is derived in
the same way, as the trimmed centre plus the trim's shift, and is not a search of its own.

Each sample prints the figures in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - set_steps, reset_steps
     - Each detector's flip result in signed trim steps (positive where os4 is high)
   * - trim_code, trim_steps
     - The trim applied, as the 5-bit code and in signed steps
   * - cal_failed
     - 1 when either detector has not flipped at 15 steps
   * - set_trip_mv, reset_trip_mv
     - Lobe peaks at the input that flip the latch, at the working code after the trim
   * - centre_mv, offset_mv
     - Centre of the two trip points, and its magnitude (the row's figure)
   * - lobe_gain
     - Peak of fep - fen over the peak of inp - inn on the test lobes
   * - trim_step_mv, trim_range_mv
     - Trim step and the range of 15 steps, referred to the input
   * - untrimmed_mv
     - Centre at trim zero, derived from the trimmed centre
   * - reflips, faults, slots
     - Trip slots with a re-flip, all sample faults, and the slots used
   * - latest_move_ns
     - Latest output crossing in any trip slot, from the slot's start

A sample prints no offset_mv, so the row fails visibly, on any of the faults in the following table.

.. list-table::
   :header-rows: 1

   * - Sample fault
     - Bench message or figure
   * - A detector that has not flipped at 15 steps, as the logic flags it
     - cal_failed = 1
   * - A cal-mode read that is not steady over its last 0.3 ns
     - cal read not steady
   * - More than one output crossing in a trip slot
     - latch re-flipped, reflips
   * - A crossing before the slot's lobe starts
     - latch moved before the lobe
   * - An output between 0.2 and 0.8 vdd at the end of a trip slot
     - trip read undecided
   * - A missed preset, an unfinished search or no flip within 128 mV
     - faults
   * - A trim that does not lower the trip points
     - faults

The tests (tests/test_offset_bench.py) run the deck on a behavioural comparator whose two detectors
carry forced offsets. With +14 and -2 mV and a 3 mV step the trim must be -2 steps and the centre 0
mV, where a search of the set detector alone leaves +6 mV and one of the reset detector alone -6 mV.
The same offsets swapped must give the same trim, +10 and +1 mV must give a trim of -1 step and a
centre of -2.5 mV (rounding down would take -2 steps), and the mirrored offsets must give the
mirrored answer. A 1.5 mV step must read as 1.5 mV and a range of 22.5 mV. An offset beyond the trim
range, a trim turned the wrong way, a latch re-flipped by its own tail, a threshold beyond the
search span, an output stuck at half supply and a missing comparator must each leave offset_mv out.
Four one-line mutations of the deck (the set detector's result taken alone, the sign bit inverted,
the step taken over 7.5 codes instead of 15, and the mean rounded down) each failed between 1 and 7
of the 11 tests.

3.31 Read length, lobe source and cost
--------------------------------------
The first form of the bench read each cal-mode level after 1.2 ns. A detector turns about 0.9 ns
after a step of 38 mV at the front end's outputs (checkpoint comparator with 3 uA units, nominal
devices at tt, scratch run), so the reads at the second and seventh code were not steady and the
reset detector's flip result came out at +8 steps against +3 with reads of 4.8 ns. Reads now last
4.8 ns. In slow samples 2 and 11 of the same comparator, reads of 19.2 ns found the same flip
results, and the centres moved by 0.75 and 0.64 mV, within the 1 mV resolution of the trip searches.

The lobe first came from a periodic source with the slot as its period. Its 14 corners a slot forced
time points through the cal-mode reads as well, and two samples at tt cost 24 and 27 CPU s. Each
trip slot's pulse is now written into the source when the slot starts, which brought the same two
samples to 13 and 16 CPU s.

The trim's range was first found by trip searches at +15 and -15 steps. At threshold code 16 one
trip point then lay near a third of the other, and the tail of a lobe at the far trip point re-
flipped the latch. At code 32 the searches worked on the behavioural comparator, but at about 10 ms
a time point for the comparator's devices (PSP through OSDI) two scratch samples took 85 and 144 CPU
s. The range is now read at the front end's outputs in cal mode, in two extra reads.

The trip slots are 2.4 ns long. The latest output crossing in any passing sample at slow came 1.3 ns
after its slot started (latest_move_ns), 1.0 ns at tt and 0.8 ns at fast, so the slot holds the
lobe, its 1.2 ns tail, the hold-off and the decision with 1.1 ns to spare.

3.32 Mismatch runs of the rebuilt comparator
--------------------------------------------
The bench was run with 20 mismatch samples at each corner on the schematic with the kit's mismatch
models (signoff sim signoff/lane.toml comparator --corner CORNER, two samples at a time). It was run
first on the comparator's checkpoint with 3 uA trim and threshold units at threshold code 10 (runs
offset_tt, offset_slow and offset_fast), then on the block as it now stands (2 uA trim units and 1.5
uA threshold units) at code 12 (runs offset_tt2, offset_slow2 and offset_fast2) and at code 14 (runs
offset_tt3, offset_slow3 and offset_fast3). The CPU time is the user and system time of the whole
command under /usr/bin/time, divided by the 20 samples. The untrimmed spread is the standard
deviation over the samples whose trip searches had no fault. The results are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Comparator, corner
     - Samples with a figure
     - Worst offset_mv
     - Untrimmed offset, sigma (lowest, highest)
     - Trim step, mean (lowest, highest)
     - Trim range, mean (lowest)
     - CPU s a sample
   * - Checkpoint, code 10, tt
     - 19 of 20
     - 7.04 mV (sample 2)
     - 15.2 mV (-34.7, +22.9)
     - 3.00 mV (2.50, 3.23)
     - 45.0 mV (37.6)
     - 13.3
   * - Checkpoint, code 10, slow
     - 18 of 20
     - 6.44 mV (sample 2)
     - 15.8 mV (-36.3, +22.9)
     - 3.25 mV (2.74, 3.50)
     - 48.7 mV (41.0)
     - 13.1
   * - Checkpoint, code 10, fast
     - 19 of 20
     - 6.27 mV (sample 3)
     - 14.9 mV (-32.5, +23.9)
     - 3.25 mV (2.69, 3.50)
     - 48.8 mV (40.4)
     - 12.6
   * - Block, code 12, tt
     - 14 of 20
     - 7.81 mV (sample 18)
     - 14.2 mV (-27.7, +23.1)
     - 2.11 mV (1.75, 2.29)
     - 31.7 mV (26.3)
     - 12.6
   * - Block, code 12, slow
     - 11 of 20
     - 4.38 mV (sample 16)
     - 14.3 mV (-31.1, +18.9)
     - 2.25 mV (1.84, 2.48)
     - 33.8 mV (27.6)
     - 13.3
   * - Block, code 12, fast
     - 17 of 20
     - 9.85 mV (sample 18)
     - 15.3 mV (-35.6, +22.5)
     - 2.39 mV (2.02, 2.57)
     - 35.9 mV (30.3)
     - 11.8
   * - Block, code 14, tt
     - 16 of 20
     - 5.58 mV (sample 18)
     - 13.0 mV (-26.9, +22.6)
     - 2.11 mV (1.72, 2.28)
     - 31.7 mV (25.8)
     - 14.4
   * - Block, code 14, slow
     - 13 of 20
     - 4.06 mV (sample 2)
     - 14.5 mV (-30.3, +23.1)
     - 2.25 mV (1.84, 2.47)
     - 33.8 mV (27.6)
     - 13.9
   * - Block, code 14, fast
     - 18 of 20
     - 8.06 mV (sample 18)
     - 15.0 mV (-35.8, +22.4)
     - 2.39 mV (1.99, 2.58)
     - 35.8 mV (29.9)
     - 14.3

Every sample that printed a figure met the 12 mV row, but the row fails at every corner in every
run, because a sample without a figure fails it. The samples without a figure and their faults are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Comparator, corner
     - Latch re-flipped in a trip slot
     - Detector beyond 15 trim steps
     - Other
   * - Checkpoint, code 10, tt
     - 12
     -
     -
   * - Checkpoint, code 10, slow
     - 12
     - 11 (set detector)
     -
   * - Checkpoint, code 10, fast
     - 12
     -
     -
   * - Block, code 12, tt
     - 7, 11, 12, 13, 20
     - 11 (set), 14 (reset)
     -
   * - Block, code 12, slow
     - 2, 7, 8, 11, 12, 14, 18, 20
     - 11 (set), 14 (reset)
     - 13, set trip point near 115 mV and the reset search unfinished
   * - Block, code 12, fast
     - 12, 13
     - 11 (set)
     -
   * - Block, code 14, tt
     - 11, 12, 13
     - 11 (set), 14 (reset)
     -
   * - Block, code 14, slow
     - 8, 11, 12, 13, 18, 20
     - 11 (set), 14 (reset)
     -
   * - Block, code 14, fast
     - 12
     - 11 (set)
     -

3.33 Latch re-flipped by the test lobe's own tail
-------------------------------------------------
In the samples that re-flip, the two detectors' cal-mode flip results lie far apart (-13 and +2
steps in tt sample 13, -13 and +12 in slow sample 12), so after the trim each detector keeps about
half that difference, and at code 12 one trip point comes within 15 to 34 mV of zero (tt samples 7,
13 and 20 of run offset_tt2). In tt sample 13 of run offset_tt2 the set trip point is 21 mV and the
reset trip point -15 mV. A first test lobe of 64 mV set the latch, and its tail of -14 mV at the
input (-24 mV at the front end's outputs) fired the reset detector 1.1 ns into the slot, after the
hold-off had ended, so the latch was reset again. The spread of the detectors' own offsets, referred
to the input through a front-end gain of about 1.5, is the likely cause. It is open with the
comparator.

The bench's tail is larger after the hold-off than the late tail of the voltage budget (about 23 %
of the lobe when the hold-off ends at tt, against 8 mV of a 108 mV lobe). With a tail of -8.3 % over
3.6 ns in 4.4 ns slots, which matches the budget's late tail, tt sample 13 still re-flipped once,
3.0 ns into a slot, and tt sample 18 gave 7.36 mV against 7.81 mV, but the two samples cost 15 and
17.5 CPU s (scratch runs), so the shorter tail stays. With a tail equal and opposite to the lobe,
300 ps after its peak, tt sample 18 re-flipped in 25 slots (scratch run), so the blanking did not
keep the reset detector from firing on an early tail of the lobe's own size.

The detectors were resized for matching in note 3.22, which gives the spread and the re-flips left.

3.34 Trim range against the untrimmed spread
--------------------------------------------
The untrimmed offset has a standard deviation of 13 to 16 mV at every corner in every run. The
architecture asks for a trim range of at least five standard deviations (about 75 mV), and the
block's range is about 32 to 36 mV on average, about 2.3 standard deviations, with 45 to 49 mV on
the checkpoint with 3 uA units. The step of that checkpoint was 3.25 mV on average at slow and fast,
over the 3 mV of the architecture, and the block's 2 uA units bring it to 2.1 to 2.4 mV at the cost
of range. The set detector of sample 11 lies beyond -15 steps at every corner of the block, and the
reset detector of sample 14 beyond +15 steps at tt and slow. The range is open with the comparator.

The trim range and the untrimmed spread after the resizing are given in note 3.22.

4. Clock path
=============

4.1 Deskew load switches
------------------------
NMOS-only load switches left the capacitor plates floating when off, and the operating point failed
at every code but 63. Transmission-gate switches with a plate pull-down fixed it.

4.2 Deskew step at the MSB
--------------------------
Bits placed on separate stages gave a 63 ps step at 47 to 48, because the delay per unit varied by
15 to 20 % with stage position. Bits 5, 4 and 3 are spread evenly over all eight stage pairs.

4.3 Subcircuit multiplier on a capacitor
----------------------------------------
An m= on the enclosing subcircuit did not scale the nested cap_cmim (4 units gave 11.9 fF against
18.3 fF), so the unit's own devices carry the multiplier.

4.4 Replica line
----------------
The data path's replica deskew line is held at code 32, so the units that are off at that code
never switch. Each node's off units are merged into one instance with the summed multiplier, the
same silicon, which brings the replica from 240 to 132 MOS. The deskew bench checks the replica
against code 32 of the clock line (within 0.6 ps at tt).

4.5 Lighter clock line
----------------------
One loaded node a pair cut the lane's CPU by 29 %, but the span at fast fell to 391 ps with the
2.1 fF unit. With 2.7 fF the span held (444 ps at fast), but the uneven rise and fall loading added
14 to 25 ps of duty-cycle distortion and moved the lane's eye width by up to 5.7 %, so the clock
line keeps its original loads.

5. Tables
=========

5.1 Gate capacitance for fT
---------------------------
The device's own cgg leaves out the overlap capacitances, about two thirds of the total at L 0.13,
so fT came out about four times too high. The table script adds them back.

6. Model
========

6.1 Comparator operating point
------------------------------
The latch needs many gmin steps, so each threshold run spent about 7 s on its operating point. The
operating point is solved once and passed back as a nodeset.

6.2 Scaled lobes
----------------
Lobes drawn with 10 to 20 ps PWL steps forced about 900 time points a test. A lobe fitted with
about 40 corners, to 2 mV of the unit lobe, keeps the same peak and width.

6.3 Latch at rest before a test
-------------------------------
A 400 mV prime lobe set the latch through the preamplifier's overload recovery, and a lobe of the
real size left its late tail to set others. Each test now starts from an en low pulse and a 2 ns
wait, with test lobes cut before their late tail.

6.4 Undershoot read as a launch
-------------------------------
At slow the coil drive undershoots to -0.59 V as leg B switches, which read as extra launches. A
crossing within UI/2 of the previous launch is dropped.

6.5 Static threshold too high
-----------------------------
On a comparator whose lowest threshold was about 78 mV, the logic's range-end rule centred the data
threshold at 108.8 mV, against the 60.5 mV line of the voltage budget, and the margin was 9.4 mV.
The threshold codes must reach well below the middle of the voltage window.

6.6 Preamplifier recovery read as a late tail
---------------------------------------------
The model judged the data threshold by the channel's late tail after the hold-off (6 to 7 mV at
tt) against a straight line through the thresholds at codes 16 and 48, so the logic trained
th_data 12 at tt and 24 at fast, and the lane on transistors had 27 and 25 wrong bits of 127. A
scratch run of the comparator at tt on the window bench's pattern, built from the pulse run's
isolated responses, showed the cause. After a -147 mV lobe the preamplifier output (na - pa)
reaches -261 mV, then recovers past zero and stays between +21 and +35 mV from the end of the
hold-off until about 1.5 ns after the lobe, while the input there is 9 mV falling to under 1 mV.
The self-biased inverter passes the 90 ps lobe at a gain of about 1.8 and its own recovery at a
much higher one, so at code 8 the opposite detector fired 0.2 ns after the hold-off ended and the
next lobe found the latch already set (13 errors in the 30-bit pattern, 3 at code 16). The model
now runs the comparator on each channel's own pattern (isolated edges, runs of seven, 1-0-1
toggles) and searches the lowest and highest codes with no added or lost edge, and it measures
the thresholds at those two codes. The tail and lobe are taken as the thresholds half a step
outside that window. The following table gives what the model bench found.

.. list-table::
   :header-rows: 1

   * - Corner
     - Long channel codes (window bench)
     - Judged tail against input tail
     - Short channel codes
   * - tt
     - 17 to 25 (16 to 24)
     - 105.2 against 6.4 mV
     - 21 to 24
   * - fast
     - 30 to 44 (29 to 46)
     - 108.9 against 13.5 mV
     - 32
   * - slow
     - none (none)
     - none
     - none

With crosstalk added to both sides no short-channel code opens the table at tt or fast, so the
logic does not train on the short channel. On the long channel the voltage margin at the trained
code falls from 43.1 to -8.0 mV at tt, the fast table does not train (see 6.9), and at slow no code
works on the pattern (codes 9 and 10 lose 2 edges, code 8 adds 2), with a hold-off of 958 ps after
a rising lobe and 904 ps after a falling one, longer than the UI. The comparator rework stays open.

6.7 Latch set at power-up
-------------------------
The threshold and hold-off runs put the latch at rest with a 0.2 ns low pulse on en and tested the
lobe 2 ns later. At slow the latch set while the preamplifiers powered up, so the model bench
stopped. Every comparator run of the model now starts with en rising from rest and waits four word
clocks (26.7 ns), the settling that a wake from idle allows. The channel's own isolated falling
edge then puts the latch at its rest level before the first judged lobe. The settling counts
written to the lane table are at least those four word clocks. At slow the bench now runs every
block run, writes its tables and stops when the logic cannot train on them. With no working code
the threshold run takes the lowest code that added no edge (9 at slow) and the code 8 above it,
because code 48 did not fire on a 400 mV lobe there. The retime flop's setup for falling data at
slow (65 to 75 ps at the 10 % push-out) lay at the end of the setups tried, which now reach
150 ps.

6.8 Time step trapped at a PWL corner
-------------------------------------
At slow a pattern run stopped with "timestep too small" at a corner of the input PWL when the
print step equalled the 50 ps largest step, and again with both at 20 ps. A 5 ps print step gets
past it. A run that still stops is repeated once with a 20 ps largest step.

6.9 Logic start code outside the fast table
-------------------------------------------
The logic sets the clock threshold to half the code at which clock edges are lost and starts its
data search there. On the transistor comparator a running clock loses edges only from code 41 at
tt and 60 at fast, because each lobe is helped by the recovery of the one before, so the clock
code is 20 at tt and 30 at fast. At tt the logic trains th_data 21, th_clock 20 and deskew 28,
inside the long channel's window, and the lane bench at tt with those codes carried 127 PRBS7 bits
on the long channel with no error (eye 0.861 UI and 118.8 mV, which the model's eye meets within
6.2 and 8.9 %). At fast the table's lowest open data code is 31 (the window
starts at 30 and crosstalk takes one code), so the search starts on a closed row and the logic
does not train. Note 7.5 gives the fix.

6.10 Cost of the pattern runs
-----------------------------
A pattern run costs 10 to 20 CPU s, about 0.7 s for each judged lobe, because the comparator's
devices are evaluated at 2 to 5 ps steps for about a nanosecond after every lobe. A largest step
of 200 ps instead of 50 ps saved about 10 %, and a behavioural source without PWL breakpoints
saved 60 % but moved the decisions by about 30 ps, so neither is used. The following table gives
the model bench's CPU time a corner, with three benches running at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before the pattern runs
     - With them
     - Pattern runs
   * - tt
     - 133 s
     - 463 to 567 s
     - 24
   * - fast
     - 153 s
     - 627 s
     - 27
   * - slow
     - stopped
     - 608 s
     - 29

The aim is 180 s. Open.

6.11 Time points of the pattern runs
------------------------------------
A tt pattern run (long channel, code 24) took 13.4 s of analysis over 3,317 time points and 9,790
Newton iterations, of which device evaluation took 89 %, the operating point 4 % and the matrix
factor and solve 4 %. The 27 ns settling after en held 560 points at the 50 ps largest step, and the
492 corners of the pattern source held most of the rest. ngspice cuts the step to a tenth of the gap
to the next corner at each corner of a PWL source, and the fitted lobes have corners 2 to 10 ps
apart, so each corner cost about four steps of 0.2 to 3 ps. A minbreak of 5 ps lets a corner closer
than that to the last breakpoint set none, while the source still passes through it. The run then
took 2,054 points and 6,301 iterations. The following table gives the other settings tried on the
same deck, with the largest shift of the 12 output edges against the old deck.

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations
     - Largest edge shift
     - Used
   * - Old deck
     - 9,790
     - none
     - no
   * - minbreak 5 ps
     - 6,301
     - 5.0 ps
     - yes
   * - minbreak 10 ps
     - 5,341
     - 9.5 ps
     - no
   * - minbreak 20 ps
     - 4,577
     - 24.9 ps
     - no
   * - Behavioural source without breakpoints
     - 3,699
     - 42.7 ps
     - no
   * - The same with trtol 0.5
     - 6,952
     - 11.0 ps
     - no
   * - minbreak 5 ps, largest step 100 ps
     - about 5,100 (other codes)
     - one verdict changed
     - no
   * - minbreak 5 ps, bypass
     - 6,301
     - none
     - no
   * - minbreak 5 ps, reltol 2e-3
     - 6,031
     - 4.6 ps
     - no

A reference run with a 2 ps largest step and a reltol of 1e-4 put the old deck's edges 2 to 14 ps
late, and the behavioural source with trtol 0.5 within 6.4 ps of it, but the codes must stay those
of the old deck, so the smallest change was kept. With a minbreak of 5 ps the verdicts of the codes
at both ends of each window and clock search at tt (long 16, 17, 26 and 27, short 21, 22, 37 and 38,
clock 40, 41, 51 and 52) were those of the old deck. A 100 ps largest step made short code 38, which
loses 2 edges, work. On the threshold run a minbreak of 5 ps changed neither the decisions nor the
time, and a 200 ps largest step saved about 28 % but moved the decision times by up to 9.5 ps, so it
is not used. The operating point and the matrix factor and solve (the part that KLU would speed)
each hold under 5 % of a run, so they were left alone.

The clock search now starts at 1.45 times the data window's top plus one (1.6 before). The losses
begin at 1.52, 1.37 and 1.33 times it (tt long, tt short and fast long), so each clock search takes
4 runs, against 6 before on the tt short channel. The lane bench runs the model for its own channel
only. The long channel's data search is always made, because its window ends are the threshold run's
codes, while the other channel's searches, table and wake are left out.

The model bench was run at tt and fast before and after, three benches at once. Every printed
figure is unchanged (window and clock codes, thresholds at the window ends, judged tail and lobe,
margins, wakes, trained codes and eyes), except the count of lost edges at two failing codes at fast
(long 46 loses 2 edges instead of 4, short 52 loses 4 instead of 2). The following table gives the
CPU time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pattern runs
     - Their CPU
     - Bench CPU
   * - tt, before
     - 30
     - 423 s
     - 628 s
   * - tt, after
     - 28
     - 298 s
     - 526 s
   * - fast, before
     - 31
     - 580 s
     - 793 s
   * - fast, after
     - 31
     - 371 s
     - 610 s

A model run for the long channel alone at tt, as the lane bench now makes it, took 345 CPU s with
13 pattern runs (9 data, 4 clock), and gave the same codes, margin, wakes and eye as the bench.

The block runs other than the pattern runs take 200 to 240 s a corner (pulse runs 50 to 60 s,
threshold run 60 to 80 s), so the 180 s aim cannot be met by the pattern runs alone. On the four
windows found, a search started anywhere from code 24 to 32, or the short channel's from the long
window, takes at most one run fewer, because the gallop and bisection already come close to the
fewest runs that fix two ends. Stopping a failing run at its first deciding error was not tried.
Open.

6.12 Model bench time by step
-----------------------------
The model bench was run at tt with ``signoff sim -j 1`` under ``/usr/bin/time`` on the shared
8-core machine, where other runs kept the load near 7, so the CPU time of one Newton iteration moved
by up to 20 % from run to run. The old and the new code were therefore run at the same time, side
by side. The table gives the CPU time of each step from the bench's own
counts (ngspice and the logic's wakes, without signoff and Python).

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
     - Before
     - After
   * - Pulse runs
     - 2
     - 43.3 s
     - 44.2 s
   * - Cal-mode reads and settling
     - 9
     - 22.0 s
     - 21.6 s
   * - Pattern runs that work
     - 18
     - 158.4 s
     - 137.2 s
   * - Pattern runs that fail
     - 10
     - 91.2 s
     - 43.1 s
   * - Threshold run
     - 2
     - 62.8 s
     - 62.6 s
   * - Hold-off, timing and flop runs
     - 3
     - 53.8 s
     - 52.8 s
   * - Bench, children
     -
     - 433.5 s
     - 363.7 s
   * - Bench, whole command
     -
     - 469.8 s
     - 400.9 s

Three changes were made. Every pattern run solved its operating point with en low through failed
gmin stepping and then source stepping, 1,494 iterations before the first time point (1.5 s of a
10.8 s run). The first run of each search now hands its initial transient solution to the later ones
as .nodeset, which leaves about 300 iterations (scratch run of code 20, long channel). The threshold
run changed its lobe scales by alterparam, which needs a reset that reads the whole circuit again
for each of the seven bisection steps. The scales are now sources altered between steps. In a
scratch pair this took 64.8 s against 69.2 s, with the same echoed values to the last digit but one
rest level at 1e-13 V. In the side-by-side bench runs the difference was lost in the load.

A run of the window searches whose code fails now stops at its first certain error. These runs only
tell the bisection which side a code lies on, while the gallop that finds the first working code,
and the clock searches, whose added edges the table reads, still run the whole pattern. The run is
paused after each decision window (2 ns after the launch and 100 ps more) and at the end of each
stretch between windows. It stops when a decision's output never crossed half the supply in its
window, or when the output lies on the wrong side between windows. Either implies a judged error. At
tt the seven failing codes above the windows stopped at 31.8 ns of 57.2 ns, at the first decision,
and the three below them at 39.7 and 45.5 ns, where the output lay on the wrong side after a run of
ones. A pause on time itself sets a breakpoint and moved every later time point. The pauses are set
on a node that follows time instead, and a working code's record (long channel, code 24) was then
identical to the unpaused run's. The report gives a stopped code's counts up to the stop and marks
it, and the fallback threshold codes skip such a code, because it may have added edges later.

Every printed figure of both bench runs is the same (window and clock codes, thresholds, judged tail
and lobe, margins, wakes, trained codes and eyes, superposition checks), and so are the codes found
by the earlier bench runs at tt. At fast, runs of the old and new code made one after the other
(567 and 535 CPU s) printed the same figures too (long window 30 to 42, short 33 to 49, margin
-6.75 mV and 0.328 UI), with six of the 31 pattern runs stopped early. The bench now costs 401 CPU s
at tt against the 180 s aim. The pulse runs and the threshold run, each with the 27 ns settling of a
wake from idle, hold 107 s, and the working pattern runs 137 s. Open.

The lane bench's model run gains the same way. On the short channel at tt it makes 24 pattern runs,
and the side-by-side lane runs spent 413 s of wall time in it against 489 s before, and 1,322 CPU s
in all against 1,407 s. A model run for the long channel alone now also leaves out the short
channel's pulse run (19 to 29 CPU s at tt), which no figure of the long channel reads, and on the
long channel the side-by-side lane runs spent 286 s in the model run against 328 s, and 1,145 CPU s
in all against 1,227 s. Every printed figure of both pairs is the same. The short channel's model
run keeps the long channel's pulse run, whose lobe the threshold and hold-off runs take.

6.13 Transistor pattern runs as the model's engine
--------------------------------------------------
The model judged the comparator by the lowest and highest threshold codes that worked on transistor
pattern runs, driven from behavioural sources through 10 ohm instead of through the coil and its
bias. The judged tail at tt was 108 mV against 6 mV at the input, and the offset, the supply ripple
and its jitter were the same constants at every corner. The model now passes the superposed edge
responses through the comparator's front-end response, fitted to an AC run at the corner, and judges
each lobe and tail against the thresholds of its own detector, measured by bisection on the
channel's own lobe. Offset, ripple and ripple jitter come from runs at the corner. The pulse run's
data comparator, on the coil and its bias, is now a check of the model on eight lobes and not its
engine. Model bench at tt: on the current comparator the front end has a gain of 17.7, a 0.45 GHz
bandwidth and a 0.74 ns high-pass, so the smallest lobe as the detectors see it is 13.0 mV at unit
gain against 147 to 149 mV at the input, and the voltage margin is -10.5 mV on the long channel.
At tt the check agreed on all eight output levels on both channels, within 65 ps on the long
channel and 112 ps on the short one. At fast the transistors made a ninth edge on both channels,
a rise after the last falling lobe that the model does not predict, which is the front end's
recovery of note 6.6. At slow, code 22 lies above the lobe: neither side made an edge on the long
channel, and on the short channel the transistors set and reset once where the model made no
edge.

6.14 Test lobes started from a stored operating point
-----------------------------------------------------
The threshold runs were first started from one comparator's rest operating point by .ic and uic,
to avoid solving an operating point for every bisection step. The set detector at code 16 then did
not fire on any lobe, even with 1.26 V across the front-end outputs, while the same deck with its
own operating point fired with 0.63 V there (scratch runs at tt). The kit's devices have internal
nodes that .ic cannot set, so the detectors started far from their operating point. Seeded by
.nodeset from the same point, an operating point of five comparators failed with a time step too
small, and solved on its own it needed 12 to 15 s of gmin and source stepping. Every transient run
now holds one comparator and solves its own operating point, which takes well under a second.

6.15 Reset detector fired by the front end's recovery
-----------------------------------------------------
With a rising and a falling test lobe 2 ns apart on one comparator, the reset detector of the
current comparator fired on every falling lobe down to 3 mV at code 0. The self-biased front end's
recovery after the rising lobe reached the reset detector (note 6.6). Each threshold run now gives
a comparator one test lobe of one sign.

6.16 Cost of the cal-mode reads
-------------------------------
Each cal-mode read as an operating point took 1.3 to 3.7 CPU s of gmin and source stepping, 35 s for
the 14 reads of both detectors at tt, and seeded by the rest point it failed with a time step too
small. The trim code is now swept through its 32 codes in one transient per detector, 1.5 ns a code,
as the logic's search changes it, which took 11 s at tt. On the current comparator the swept output
turned between trim +1 and +2, where the reads turned between -1 and -0. The likely cause is that
the combined comparison of its cal mode settles more slowly than 1.5 ns a code, which leaves the
table two codes off its static turn; a slower sweep was not run. The rebuilt comparator's detectors
drive out directly in cal mode. Open for the current block.

6.17 Flop window by bisection
-----------------------------
The lane bench's flop script bisects setup and hold of each edge in its own transients and cost
110 CPU s inside the model bench at tt. The model measures the window with 40 flops on one clock in
one run (16.5 s at tt), each flop with its own data offset on a 10 ps grid, so setup and hold are
known to 5 ps.

6.18 Hold-off past the next launch
----------------------------------
The current comparator's hold-off, measured from launch with a step of the opposite sign, is 750 ps
after a rising lobe and 859 ps after a falling one in long mode at tt (706 and 826 ps in short
mode). A lobe followed a UI later by one of the other sign therefore leaves no window for the late
tail, and the model gives no eye height on either channel (model bench at tt). The lane bench's
height has no window there either, so the model eye height row fails until the rebuilt comparator's
hold-off ends before the next lobe.

6.19 Superposition on the short channel
---------------------------------------
The superposition check sets the lobe peaks of six alternating edges one UI apart, summed from the
isolated responses, against a simulation of the same pattern. The following table gives the largest
differences in the final model bench runs, against the lines of 5 mV and 7 ps.

.. list-table::
   :header-rows: 1

   * - Channel
     - tt
     - slow
     - fast
   * - Long, peak and time
     - 1.22 mV, 6 ps
     - 2.08 mV, 3 ps
     - 1.35 mV, 3 ps
   * - Short, peak and time
     - 5.22 mV, 6 ps
     - 1.80 mV, 16 ps
     - 5.77 mV, 7 ps

The long channel meets both lines at every corner. The short channel misses the peak line at tt
and fast and the time line at slow. Its lobes are 1.6 times the long channel's (233 against 149 mV
at tt), and the pulse run uses a 20 ps largest step. The cause has not been isolated. Open.

6.20 Detectors still held by cal at slow
----------------------------------------
The threshold runs release cal 50 ps into the run and sent the test lobe 350 ps later. At slow the
current comparator's set detector stayed high until about 0.5 ns, so every bisection step read a
detector already firing and the run stopped (model bench at slow). The test lobes now start at
0.6 ns, after the detectors are free at every corner, and a detector found high at the launch
still fails the run.

6.21 Hold-off step through the high-pass
----------------------------------------
At slow the hold-off run's code lay below the measured threshold codes, where the straight line
through codes 16 and 48 put the threshold below the lobe, and the set detector did not fire on the
lobe at its own size. With the code held inside the measured ones and the lobe raised to twice its
threshold, the falling step 200 ps after launch then never reset the latch. The current block's
front end has a high-pass of 0.5 to 0.7 ns, so the step had decayed under the threshold before the
blanking ended. The step now rises over 500 ps and then holds, so the reset detector still fires when the
blanking ends. A blanking that ends before the ramp passes the threshold is read late by the
difference.

6.22 Model bench time by run
----------------------------
The model bench cost 401 CPU s at tt with the pattern runs (note 6.12). Without them, with one
comparator a deck, the following table gives the CPU time of each group of runs from the bench's own
counts, in the final runs at the three corners (two benches side by side on the shared machine).

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - tt
     - slow
     - fast
   * - Pulse runs, long and short channel
     - 2
     - 30.0 s
     - 27.5 s
     - 36.1 s
   * - Rest point and front end
     - 2
     - 2.5 s
     - 3.5 s
     - 6.4 s
   * - Thresholds
     - 4
     - 35.7 s
     - 55.2 s
     - 49.0 s
   * - Hold-off, both modes
     - 4
     - 10.7 s
     - 18.1 s
     - 21.9 s
   * - Cal mode, both detectors
     - 2
     - 15.7 s
     - 11.9 s
     - 10.0 s
   * - Settling
     - 1
     - 7.7 s
     - 3.3 s
     - 7.5 s
   * - Supply ripple
     - 1
     - 21.5 s
     - 13.3 s
     - 17.8 s
   * - Launch and deskew timing
     - 1
     - 24.1 s
     - 18.7 s
     - 21.3 s
   * - Flop window
     - 1
     - 15.5 s
     - 14.9 s
     - 13.7 s
   * - Whole bench, with the logic's wakes
     -
     - 166.5 s
     - 168.6 s
     - 186.8 s

The bench is over its 120 s aim by 47 to 67 s. A comparator transient costs about 1.5 ms a Newton
iteration, so each threshold bisection step costs about 1.5 s. The brackets after the first
threshold are narrowed from the first one, which saved 5 of 28 steps. The ripple run was cut from 48
to 20 bits. Deskew slots of 3 ns lost the last code's falling edge at slow (2.5 ns at tt), so they
stay at 4 ns. An earlier tt run with 3 ns slots cost 139 s in all, so the totals move by about a
fifth with the machine's load. Open.

6.23 Front-end fit of the rebuilt comparator
--------------------------------------------
The model read the front end at the old comparator's nodes na and pa, so the bench stopped at its
first AC run on the rebuilt block. It now reads fep and fen. The two-pole fit of the new front end
then put its second pole at 8e52 Hz with a largest error of 14.6 % of the peak, the test lobes seen
through that fit were not numbers, and the trimmed threshold deck was written with a bracket of nan
(model bench at tt). Seen from the coil terminals, the response falls more slowly above its corner
than two poles allow, from 1.74 at 100 MHz to 0.97 at 10 GHz and 0.42 at 100 GHz. Where two poles
leave more than 5 % of the peak, the fit now adds one real zero, and every pole and zero is held
between 10 MHz and 1 THz. The following table gives the fit in the final runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Gain
     - 1.74
     - 1.55
     - 1.83
   * - Bandwidth (-3 dB)
     - 4.47 GHz
     - 4.47 GHz
     - 5.01 GHz
   * - Poles
     - 3.23, 27.98 GHz
     - 3.14, 27.12 GHz
     - 3.47, 30.66 GHz
   * - High-pass time constant
     - 55.5 ns
     - 59.6 ns
     - 44.1 ns
   * - Largest fit error
     - 2.8 %
     - 3.3 %
     - 2.4 %

The zero lies at 6.12 GHz at tt. The bandwidth is lower than the 8 GHz of the front end's own
load because the AC run includes the coil bias and the coupling network ahead of it and both
detectors behind it.

6.24 Trim step read on the reset detector
-----------------------------------------
The trim step was the shift of the reset detector's threshold at code 16 between trim 0 and trim
+15. On the rebuilt comparator the detector did not fire at trim +15 on any lobe up to the top of
its bracket at tt, and at slow and fast it fired just under the top, which read 3.94 mV a step at
both corners. At rest the same 15 steps move fep - fen by 48.5 mV at tt, which is 1.86 mV a step at
the input. The trim acts at fep and fen, where the detectors judge, so the step is now that shift
over the front end's gain, read from a second operating point in the rest deck. This also drops one
bisection run of about 9 CPU s. Why the reset detector's trip moved by more than the front-end shift
was not looked into. Open.

6.25 Cal read at a detector's trip
----------------------------------
At tt, trim code 10011 of the set detector's cal sweep read 0.449 V, inside the undecided band of
0.3 vdd about the middle, and the run stopped (model bench at tt). That code lies at the detector's
trip. The band is now 0.1 vdd, because a CMOS input reads a level that far from the middle as one
bit. A level inside the band still fails the run.

6.26 Hold-off step through the wideband front end
-------------------------------------------------
With the rebuilt block's 45 ns high-pass, the 500 ps ramp of note 6.21 was first replaced by a
50 ps step. At slow the step then cut the rising lobe before the set detector fired, and the run
found no decision (model bench at slow). The ramp stays. In long mode the hold-off is 573 ps after
a rising lobe and 429 ps after a falling one at tt, so it ends before the next launch, and the model
gives an eye height at every corner (note 6.18).

6.27 Deskew code changed too late at slow
-----------------------------------------
The timing run set each deskew code 0.1 ns ahead of its slot. At slow the code-32 slot gave
1,426 ps for a rising edge and 1,524 ps for a falling one, while codes 0 and 63 were within 8 ps of
each other. A scratch copy of the same deck with code 32 set from the start read 1,534 and 1,526 ps,
so the c5 units had not yet switched in when the rising edge passed. Codes now change 0.8 ns ahead
of their slot, after the last slot's edges have left the line. The model's data replica and clock
line both take the code-32 delays, so the false spread narrowed the slow eye twice over. With the
fix, the long channel's predicted eye at slow went from 0.330 to 0.539 UI and its timing margin
from 0.054 to 0.161 UI (model bench at slow).

6.28 Margins at slow
--------------------
At slow the long channel misses both margin rows on the model (model bench at slow, 14.9 mV and
0.161 UI). The following table gives the model's margins against th_data at the trained th_clock 9
and deskew 25, from the same run's block figures.

.. list-table::
   :header-rows: 1

   * - th_data
     - Lobe side
     - Tail side
     - Setup side
     - Hold side
   * - 4
     - 29.8 mV
     - 13.3 mV
     - 136 ps
     - 166 ps
   * - 6
     - 22.4 mV
     - 20.8 mV
     - 135 ps
     - 167 ps
   * - 8 (trained)
     - 14.9 mV
     - 28.2 mV
     - 134 ps
     - 167 ps
   * - 10
     - 7.5 mV
     - 35.7 mV
     - 132 ps
     - 167 ps

The voltage margin peaks at about 21 mV near th_data 6. The logic trains 8, the middle of the open
codes 0 to 17, because the open region reaches code 0, whose 23.6 mV threshold already lies above
the 6.8 mV tail. The timing margin stays near 0.16 UI at every code. The reset path decides 146 ps
later than the set path at slow (delay fits of 615 and 761 ps at large overdrive), which moves both
the falling data edges and the clkb sampling edges. The flop's 75 ps setup and 34 ps of ripple
jitter take most of what is left. The pattern check on the short channel puts the model's falling
edges 22 ps later, relative to its rising ones, than the transistors give. Open.

6.29 Model bench time on the rebuilt comparator
-----------------------------------------------
The following table gives the CPU time of each group of runs, from the bench's own counts in the
final runs at the three corners (three benches side by side on the shared machine).

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - tt
     - slow
     - fast
   * - Pulse runs, long and short channel
     - 2
     - 36.6 s
     - 34.3 s
     - 37.2 s
   * - Rest point with the trim reading, front end
     - 2
     - 3.6 s
     - 3.6 s
     - 3.7 s
   * - Thresholds
     - 3
     - 28.8 s
     - 36.4 s
     - 27.1 s
   * - Hold-off, both modes
     - 4
     - 12.2 s
     - 8.1 s
     - 9.4 s
   * - Cal mode, both detectors
     - 2
     - 11.5 s
     - 11.1 s
     - 13.3 s
   * - Settling
     - 1
     - 3.0 s
     - 3.7 s
     - 3.1 s
   * - Supply ripple
     - 1
     - 22.2 s
     - 16.3 s
     - 17.9 s
   * - Launch and deskew timing
     - 1
     - 21.6 s
     - 23.2 s
     - 23.3 s
   * - Flop window
     - 1
     - 12.2 s
     - 13.2 s
     - 12.7 s
   * - Whole bench, with the logic's wakes
     -
     - 154.5 s
     - 152.9 s
     - 150.5 s

The bench is over its 120 s aim by 31 to 35 s. The comparator runs take about 40 % of it and the
pulse, ripple, timing and flop runs most of the rest. A later tt run on its own, with the machine's
load average near 6, cost 182.9 s for the same figures, so the totals move by about a fifth with
the load. Open.

6.30 Hold-off tap slip on the rebuilt comparator
------------------------------------------------
The hold-off tap slip (the window latch reset from w instead of the delay cell's output) was run
at tt on the model bench in a scratch copy of the project. The hold-off read 575 and 428 ps after a
rising and a falling lobe in long mode against 573 and 429 ps without it, and the long channel's
voltage margin was 27.1 against 27.2 mV, so the model does not see the slip at tt. Why the window
still closes near its own time with the slip was not looked into. The slip stays a listed miss.

6.31 Codes opened below the comparator's window
-----------------------------------------------
The lane bench at slow with the codes that the logic trained on the model's tables (th_data 8,
th_clock 9, deskew 25 on the long channel, and 14, 16, 25 on the short one) gave 64 and 27 of 127
bits wrong, while the window bench's data codes on the long channel at slow are 11 to 16. The model
had opened codes 0 to 17 there.

The thresholds themselves were not the cause. The model's threshold is the peak of the test lobe
as the detectors see it through the fitted front end, which passes this lobe at 0.795 of its peak
at slow. Referred to the input, code 16 lay at 104.7 mV (model bench, slow, run model_slow_before),
inside the window bench's step of 104.6 to 115.3 mV, and code 11 at 81.3 mV against its 72.4 to
83.1 mV. Two smaller departures were found and fixed. The threshold run judged a detector node,
which can pass half the supply on a narrow lobe for too short a time to move the latch, so it now
judges the latch state q. This raised code 16 from 83.2 to 88.2 mV as seen (run model_slow_latch).
The reset case now starts from a set latch, with a rising lobe at twice its set threshold 1.5 ns
ahead. The codes below 16 were extrapolated from codes 16 and 48, and code 8 read 46.1 mV against
the 56.3 mV of that line (run model_slow_fix), so codes 8 and 12 are now measured as well.

The cause was found by running the pulse run's deck again with its data comparator at code 8
(scratch run, schematic, slow, long channel, from run model_slow_before). The transistors gave 9
output edges against the model's 8. The latch was set 577 ps after the isolated rise's launch and
fell back 715 ps later, at the end of the 753 ps hold-off, and every later level was inverted. The
rise's undershoot (42 mV as seen, 130 ps after its peak and about 300 ps wide) drives the reset
detector past its trip during the hold-off, and the detector is still firing when the blanking
ends. The model judged only the tail after the hold-off (6.8 mV) and missed it.

A rebound run now bisects the scale of the rising lobe, with the latch free, on whether the latch
falls back within 2.2 ns, at codes 8, 12 and 16. The lane table closes every data code at which the
largest lobe with crosstalk reaches the rebound level, and the clock mode table marks such a code
as crossing (mode 2). The following table gives the results at the three corners (model bench,
schematic, runs model_C_before before the change and model_C_final after it).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Set threshold at codes 8, 12, 16, 20 as seen, before
     - 48.4, 64.3, 80.2, 96.0 mV
     - 53.4, 68.3, 83.2, 98.1 mV
     - 54.3, 74.9, 95.4, 116.0 mV
   * - Set threshold at codes 8, 12, 16, 20 as seen, after
     - 44.5, 63.9, 82.6, 99.2 mV
     - 46.1, 68.2, 88.2, 104.1 mV
     - 51.3, 75.7, 97.9, 119.1 mV
   * - Rebound level at codes 8, 12, 16 as seen
     - 120.0, 183.9, 243.0 mV
     - 88.2, 156.0, 317.4 mV
     - 202.2, 299.3, 382.9 mV
   * - Open data codes, long channel, before / after
     - 0 to 24 / 9 to 23
     - 0 to 17 / 9 to 16
     - 1 to 21 / 6 to 20
   * - Window bench's data codes, long channel
     - 11 to 23
     - 11 to 16
     - 8 to 23
   * - Trained th_data, th_clock, deskew, long, after
     - 16, 12, 27
     - not trained
     - 13, 11, 31
   * - Trained th_data, th_clock, deskew, short, after
     - 24, 19, 28
     - 20, 15, 25
     - 19, 17, 31
   * - Long-channel margin, lobe / tail side, after
     - 10.3 / 49.9 mV
     - not trained
     - 23.7 / 47.2 mV
   * - Long-channel margin, setup / hold side, after
     - 285 / 250 ps (0.300 UI)
     - not trained
     - 325 / 238 ps (0.285 UI)
   * - Model bench CPU time, before / after
     - 184.6 / 231.3 s
     - 166.9 / 233.0 s
     - 190.4 / 222.1 s

The thresholds above are the peaks as the detectors see them. At the input they are larger by the
fit's 0.79 to 0.80. The open data codes of the long channel now lie inside the window bench's
except codes 9 and 10 at tt and slow and codes 6 and 7 at fast. The rebound level between the
measured codes is interpolated, and those codes were not run on transistors.
The trained data codes lie inside the window bench's at tt and fast. At slow the logic trained no
codes on the long table (status 080b). The model puts the middle of its open codes (th_data 13,
deskew 28, clock code 8) at -5.2 mV on the lobe side, so the slow long channel has no voltage
margin on the model, as the window bench's 32 mV span at slow already showed. The logic's clock
rule still takes half of the edge-loss code (8 at slow, 12 at tt, 11 at fast), and at slow that
code is marked as crossing because its lobes rebound. The bench's CPU time rose by about 45 s with
the two extra threshold decks and the three rebound decks. The lane bench was not run on these
codes. Open.

6.32 Model bench time: operating points and the timing run
----------------------------------------------------------
The model bench cost 218 to 257 CPU s a corner against its 120 s aim. Each deck of a tt run was run
again on its own with ngspice's ``rusage all`` appended, which splits a run into reading the netlist
and the kit's models, operating points and transient steps. The following table gives the sums for
each group of runs (bench as committed before this note, tt, one deck at a time on the shared
machine).

.. list-table::
   :header-rows: 1

   * - Runs
     - Decks
     - Netlist and models
     - Operating-point iterations
     - Transient iterations
     - CPU
   * - Pulse runs
     - 2
     - 0.70 s
     - 1,151
     - 6,351
     - 35.7 s
   * - Rest point and front end
     - 2
     - 0.70 s
     - 945
     - AC only
     - 4.1 s
   * - Thresholds
     - 5
     - 1.67 s
     - 12,270
     - 14,827
     - 65.3 s
   * - Rebound
     - 3
     - 1.04 s
     - 8,953
     - 11,827
     - 48.9 s
   * - Hold-off
     - 4
     - 1.38 s
     - 1,084
     - 2,111
     - 12.0 s
   * - Cal mode
     - 2
     - 0.74 s
     - 667
     - 4,218
     - 13.9 s
   * - Settling
     - 1
     - 0.43 s
     - 208
     - 232
     - 3.6 s
   * - Supply ripple
     - 1
     - 0.30 s
     - 577
     - 6,639
     - 26.2 s
   * - Launch and deskew timing
     - 1
     - 0.21 s
     - 653
     - 3,838
     - 23.9 s
   * - Flop window
     - 1
     - 0.30 s
     - 23
     - 1,027
     - 16.6 s

Reading the netlist and the models takes 0.2 to 0.4 s a deck, 7.5 s over the 22 decks, so fewer
processes would save little. In the threshold run at code 16, device evaluation took 10.8 s of the
12.2 s of analysis and the matrix factor and solve 0.8 s, and KLU, tried on that run, saved 0.2 s of
the latter. The threshold and rebound runs spend 43 to 45 % of their iterations on operating points.
Each bisection step is a transient of its own, and every transient solves its operating point
afresh, which these decks reach only by dynamic gmin stepping after a direct Newton solve that never
converges.

One operating point could not be shared among the steps. ngspice clears every node not named in .ic
before a uic run, and the devices' internal nodes (such as the PSP gate node gp) are refused there
as non-existent, as note 6.14 found. A .nodeset of the deck's own operating point made gmin and
source stepping both fail, and a .nodeset of the latch or front-end nodes alone raised the operating
point of the code-16 deck from 364 to 549 iterations. The decks now skip the direct solve (noopiter)
and step gmin by 100 a time instead of 10 (gminfactor). Counted with ``op`` alone, deck by deck and
weighted by the bisection steps, this cut the operating points of a bench run from 26,539 to 19,014
iterations at tt and from 32,085 to 19,451 at slow. A factor of 200 or 300 raised the code-16 deck
to 501 and 423 iterations, and spice3 gmin stepping failed and fell back to source stepping, so 100
is kept. The flop deck's operating point converges directly in 23 iterations and is left without the
options. No tolerance, final gmin or step limit is changed.

The launch stages and the deskew line share only the supply, and the launch stages were kept
switching through the three 4 ns deskew slots. They now run as a deck of their own that stops at 8
UI, and the deskew deck holds the line, the clock split and the flops' clock pins. In a scratch pair
at tt the deskew line alone cost 12.9 s against 27.5 s for the whole timing deck.

A test lobe given as a behavioural source, which sets no breakpoints, halved the threshold run at
code 8 (10.8 to 6.0 s), but it moved the detector's edges by 21 to 24 ps and the bisected scale from
0.0564 to 0.0597, most likely because 50 ps steps then stride over the 100 ps lobe. The lobe keeps
its breakpoints.

The following table gives the CPU time of each group before and after the change, from the bench's
own counts. At each corner the old and the new bench ran side by side (runs base_tt2 and after_tt,
base_slow2 and after_slow, base_fast2 and after_fast). Earlier runs of the old bench at the same
corners cost 217.7, 235.8 and 238.3 s, so the machine's load moves a total by up to a sixth.

.. list-table::
   :header-rows: 1

   * - Runs
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - Pulse runs
     - 33.2 s
     - 33.3 s
     - 30.8 s
     - 33.2 s
     - 36.0 s
     - 36.1 s
   * - Rest point and front end
     - 4.1 s
     - 3.8 s
     - 4.7 s
     - 2.7 s
     - 4.0 s
     - 3.4 s
   * - Thresholds
     - 63.2 s
     - 55.7 s
     - 66.3 s
     - 49.3 s
     - 60.2 s
     - 54.3 s
   * - Rebound
     - 51.1 s
     - 41.7 s
     - 49.9 s
     - 38.6 s
     - 42.0 s
     - 42.0 s
   * - Hold-off
     - 11.8 s
     - 13.4 s
     - 13.2 s
     - 13.4 s
     - 11.1 s
     - 12.0 s
   * - Cal mode
     - 13.4 s
     - 11.6 s
     - 12.8 s
     - 13.1 s
     - 12.7 s
     - 13.4 s
   * - Settling
     - 2.8 s
     - 3.3 s
     - 3.3 s
     - 3.7 s
     - 3.8 s
     - 4.6 s
   * - Supply ripple
     - 24.9 s
     - 24.2 s
     - 23.6 s
     - 20.0 s
     - 28.3 s
     - 28.5 s
   * - Launch and deskew timing
     - 29.6 s
     - 16.4 s
     - 29.7 s
     - 14.7 s
     - 27.2 s
     - 15.3 s
   * - Flop window
     - 16.8 s
     - 16.7 s
     - 19.3 s
     - 17.7 s
     - 15.0 s
     - 15.8 s
   * - Whole bench, with the logic's wakes
     - 255.1 s
     - 224.1 s
     - 256.7 s
     - 209.1 s
     - 244.9 s
     - 229.7 s

The operating-point options left every block figure of the tt run the same to 1e-11 V and 1e-19 s,
and the split timing run moved the launch, deskew and split delays by 0.04 to 0.86 ps. At fast both
lane tables are the same byte for byte. At tt and slow a few entries at the edge of the open region
moved, each of them with a timing side within 1.2 ps of zero before and after, as the following
table gives.

.. list-table::
   :header-rows: 1

   * - Table
     - Entries that moved
     - Side before / after
   * - tt, long
     - deskew 59 at th 9 to 12, open to closed
     - hold 0.48 to 0.69 / -0.21 to -0.00 ps
   * - tt, short
     - deskew 58 at th 24 to 34, open to closed
     - hold 0.01 to 0.68 / -0.69 to -0.02 ps
   * - slow, long
     - deskew 48 at th 14, open to closed; deskew 3 at th 15, closed to open
     - hold 0.91 / -0.30 ps; setup -1.20 / 1.21 ps
   * - slow, short
     - deskew 47 at th 18 to 25, open to closed
     - hold 0.07 to 1.09 / -1.14 to -0.12 ps

Every printed threshold, rebound level, hold-off, wake and trained code is the same, except the
short channel's trained deskew at tt, 28 against 29, because its open region lost its top code. The
margins of the rows moved by less than the 0.2 mV and 0.005 UI allowed, as the following table gives
(long channel; at slow the logic trains no codes on the long table, and the figure is the middle of
the open codes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 10.348 mV, 0.3243 UI
     - 10.348 mV, 0.3234 UI
   * - slow, not trained
     - -5.177 mV, 0.2769 UI
     - -5.177 mV, 0.2754 UI
   * - fast
     - 23.680 mV, 0.3341 UI
     - 23.680 mV, 0.3367 UI

The short channel's voltage margins are unchanged (30.09, 13.39 and 42.49 mV) and its timing margins
moved from 0.3095, 0.3072 and 0.3236 UI to 0.3208, 0.3078 and 0.3262 UI, the tt one by the trained
deskew code. The bench now costs 224, 209 and 230 CPU s at tt, slow and fast, still over its 120 s
aim. What remains is device evaluation in transient steps whose step limit is judged, and about a
third of the threshold and rebound runs' iterations in operating points that ngspice cannot share.

The lane bench's model stage runs the same code, for its own channel. It reads the trained codes and
the predicted eye and no margin, and only the margins read the supply ripple, so that stage now
leaves the ripple run out. Called directly and side by side at tt on the long
channel (scratch runs lane_stage_base_tt and lane_stage_tt2, schematic), the old stage cost 226.4
CPU s and the new one 162.1 s. Both trained th_data 16, th_clock 12, trims 0 and deskew 29, with a
cold wake of 886 and a wake from idle of 38 word clocks, and the predicted eye moved from 0.8934 UI
and 123.22 mV to 0.8927 UI and 123.43 mV with the timing run's delays. The lane bench itself was not
run. Open.

6.33 Deskew input PMOS slip
---------------------------
The hold-off tap slip of note 6.30 stays a listed miss, because the row it is aimed at,
model_margin_mv, fails on the clean design at tt and slow. A second circuit fault was made for a
model row that the clean design meets, in a block other than the comparator: the PMOS of the deskew
stages' input buffer is left at the kit's minimum width, 0.15 um, instead of 1 um (fault
deskew_input_pmos). The buffer's output then rises slowly, so an edge that falls at the line's
output comes late at every code while a rising one keeps its delay. The clock deskew line and the
data replica are built from the same stages, so both the data and the clock paths of the model
carry the skew, and no deskew code takes it out. The logic trains again on the table and the
sampling window stays narrow.

The following table gives the figures with and without the slip (model bench, schematic, runs
after_tt and after_fast of the clean project, fault_tt and fault_fast on a scratch copy with the
patch applied).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, clean
     - tt, slip
     - fast, clean
     - fast, slip
   * - Deskew delay, rising edge, codes 0, 32, 63
     - 729, 1054, 1401 ps
     - 726, 1047, 1395 ps
     - 529, 749, 984 ps
     - 526, 746, 979 ps
   * - Deskew delay, falling edge, codes 0, 32, 63
     - 728, 1053, 1398 ps
     - 900, 1232, 1584 ps
     - 527, 748, 983 ps
     - 657, 884, 1122 ps
   * - Trained deskew, long / short
     - 29 / 28
     - 24 / 24
     - 31 / 31
     - 30 / 30
   * - Long-channel timing margin, setup / hold side
     - 346.7 / 269.5 ps
     - 149.4 / 175.6 ps
     - 367.9 / 280.6 ps
     - 239.1 / 168.2 ps
   * - model_margin_ui (at least 0.2 UI)
     - 0.323 UI
     - 0.179 UI
     - 0.337 UI
     - 0.202 UI
   * - model_margin_mv
     - 10.35 mV
     - 10.35 mV
     - 23.68 mV
     - 23.68 mV
   * - Cold wake, long / short
     - 886 / 917
     - 918 / 949
     - 776 / 817
     - 872 / 913
   * - Wake from idle, long / short
     - 38 / 39
     - 38 / 39
     - 40 / 38
     - 40 / 38

The slip turns model_margin_ui at tt from met to missed. At fast the skew is 130 ps against 172 ps
at tt, and the row stays met by 0.002 UI. At slow the long channel trains no codes with or without
the slip, so the row has no figure there, and the short channel's timing margin falls from 0.308 to
0.034 UI (run fault_slow). The voltage margin stays as it was, and every wake row that the clean
design meets stays met.

6.34 Hold-off limited by the step's own decision
------------------------------------------------
The hold-off run took the hold-off as the time from the test lobe's decision to the latch's turn
on the step that follows it, plus the time at which the seen lobe passes the threshold. At slow the
step's own decision comes about 500 ps after the step crosses the threshold, so the latch turned
long after the blanking had ended and the run gave 650 and 698 ps from launch (lane run
lane_slow_floor, model stage). The lane bench read blanking windows of 331 to 382 ps on the release
node in the same run, and the model then judged no tail between 380 and 650 ps after a lobe. Its
predicted eye height at slow on the long channel was 84.7 mV against 63.6 mV on transistors, and
33 % apart even after the residual window of 8.8 (109.8 mV against 92.3 mV).

The run now reads the blanking window on the other detector's release node (go_reset after a rising
lobe, go_set after a falling one), from its fall to its next rise, and the model lays it from
launch as the lane bench does. The step stays in the deck, and a run in which it never turns the
latch still fails. The following table gives the figures before (the model stages of lane runs
lane_ttfast and lane_slow_floor, margins from runs after_tt and after_slow) and after (run
model_hold) on the long channel, with the trained codes unchanged (16, 16, 29 at tt and 12, 12, 25
at slow). The lane figures are those of lane_ttfast and lane_slow_floor with the window of 8.8.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - slow, before
     - slow, after
   * - Hold-off after a rising / falling lobe
     - 510 / 528 ps
     - 245 / 235 ps
     - 650 / 698 ps
     - 274 / 285 ps
   * - Voltage margin, lobe / tail side
     - 10.35 / 54.09 mV
     - 10.35 / 38.72 mV
     - -0.18 / 47.47 mV
     - -0.18 / 21.71 mV
   * - Predicted eye height against the lane run
     - 134.6 against 118.6 mV
     - 118.5 against 118.6 mV
     - 109.8 against 92.3 mV
     - 82.4 against 92.3 mV

The tail side now carries the blanking that the comparator has. The model's windows are 10 to 25 %
shorter than the medians of the lane bench's (283 ps at tt and 365 ps at slow), so the model errs
toward the tail. The cause was not analysed; the test lobe sits at code 10 (tt) or 8 (slow) and the
step of the other sign follows it, where the lane's lobes meet codes 16 and 12. The lobe side, which
binds the voltage margin, is unchanged.

7. Logic
========

7.1 Checker memory of the old code
----------------------------------
About 10 words pass from a code change to the checker, and the checker holds 7 bits of the old
stream, so the first word after a change could fail. Each code change is followed by a flush of 12
words.

7.2 FIFO released too late
--------------------------
Released at 4 words seen through the synchroniser, which is 6 to 7 words held, the FIFO let the
writer overwrite an unread word after a 0.7-word phase slip (user byte 740 of the phase sweep). It
is released at 2 seen and restarted at 5 seen, and the case sweeps the phase both ways.

7.3 Run-length fault not caught
-------------------------------
A coil open from power-up trips the no-transition watch before the checker, so a checker without
its run-length rule still passed. A case opens the coil once the searches have begun.

7.4 Reset never applied
-----------------------
The testbench held reset low from time zero, so the asynchronous reset never fired on the clk_half
flops and the edge counter stayed unknown. The testbenches raise and then lower reset.

7.5 Data search started below the window
----------------------------------------
The data search starts at the clock threshold, and when the first check at deskew 32 failed the
logic scanned deskew codes alone at that threshold. On the model's fast table the clock threshold
is 30 and the lowest open data code 31, so no deskew code passed and the wake ended with no eye.
The scan now tries thresholds 4, 8, 12 and 16 codes above and below the clock's at deskew 32 before
it scans deskew codes. On the fast table the logic then trains th_data 37, th_clock 30 and deskew
31 in 771 word clocks (800 at tt, unchanged). Two development cases hold a data window above and
below the clock threshold, and both fail on the old scan.

7.6 No clean clock code in the short-channel table
--------------------------------------------------
On the 240 kohm comparator of 3.19 the logic did not train on the fast short-channel table (status
0x080b, no eye), although the table's data rows are open from threshold 19 to 42 at every deskew
code. The search did not miss that eye. The clock search found edges lost from code 52 and trained
th_clock 26, and the table gave every clock code from 0 to 51 as a late tail crossing, which the
lane model turns into bit errors at any data code. Every check therefore failed (testbench trace),
at th_data 26 and deskew 32, then at thresholds 30, 22, 34, 18, 38, 14, 42 and 10, then at deskew
codes 24, 40, 16, 48, 8, 56, 0 and 63. The table writer took the highest code whose clock run added
an edge as the top of the tail crossings. In the clock pattern run at fast (run model_U) code 51
added and lost no edge and code 52 added one and lost six, so the added edge came with the lost ones
at the first failing code. Such an edge is not a tail crossing, because a tail that crosses a
threshold also crosses every lower one. The writer now counts added edges only below the code that
loses edges. Rewritten from the same block figures, the table holds a clean clock from code 7 to 51,
and the logic trains th_data 30, th_clock 26 and deskew 31 with a cold wake of 755 and an idle wake
of 42 word clocks. The long-channel table is unchanged (th_data 25, th_clock 23, deskew 31). The
logic is unchanged, and the logic bench still passes its 27 cases.

7.7 Offset search on one detector
---------------------------------
The offset search read one level of each comparator, which a comparator with two detectors of
independent offsets does not centre. On the tt_long development table, whose data detectors sit
at +10 and -2 mV and clock detectors at -7 and -1 mV, the earlier logic trained trims 3 and 18
from the set detectors alone, against the centred 1 and 17 (logic bench's cold wake case run on
the earlier sources). The search now runs one pass on the set detectors and one on the reset
detectors, with the logic driving the short pin, and takes the mean of the two results truncated
toward zero. The second pass adds 80 word clocks, so the silent part of the transmit preamble grew
from 96 to 176 words beyond the settle count, and each cold wake on the development tables grew by
80 word clocks (tt_long 902 to 982).

7.8 Marker found inside user data
---------------------------------
After training, the logic took the first 0xFF 0x00 pattern at any bit offset as the end marker.
With six bits of the marker inverted (case marker_burst), it aligned on a pattern inside the user
bytes and raised no flag. Training cannot find the word boundary, because any shift of PRBS7 is
valid PRBS7, but the checker sees the bit at which the PRBS ends. The transmitter now ends the PRBS
only where its next bit would be 0, so the marker's first 1 is the first checker error, and the
marker is accepted only at that bit. A miss raises the marker flag (STATUS bit 14) and stops the
lane for a retrain.

7.9 No watch on user data
-------------------------
Once aligned, the logic watched neither the data nor the words, so a data coil held at 0 or at 1
during user data raised no flag in 2,048 word clocks, and user words of all zeros left the data
coil with 8,304 equal bits in a row. User words are now scrambled by x^15 + x^14 + 1 from the end
marker, and 16 words without a transition in lock, marker wait or run raise the no-signal flag.
The cases open_run_0 and open_run_1 are flagged 25 and 26 word clocks after the coil opens, and
all-zero user words leave runs of at most 15 bits (logic bench, development tables).

7.10 Old history at a wake from idle
------------------------------------
A wake from idle counted 5 errors with no wrong bit (case idle_errors). Over idle the checker is
cleared to zeros, the first training bits after the silent preamble were judged against them, and
a wake from idle locks without the flush of a cold wake. The checker now restarts at the first data
transition of a wake, and the next word only refills its history and run length. The count is 0,
and each wake from idle on the development tables changed by at most one word clock (tt_long 43 to
42).

7.11 Run-length fault met by the lock watch
-------------------------------------------
With the data watch armed in lock, a checker without its run-length rule no longer lets the lane
train on a coil stuck at 0. The searches pass on the stuck data, run to their range ends, and the
lock watch then stops the lane with the no-signal flag. The case open_data_late expects the no-eye
flag of the searches, so it still fails under the fault (status 0x004b, logic bench on a patched
copy), and the patch's context was moved to the checker as it now stands.

7.12 Latch released during the idle settle count
-------------------------------------------------
The comparator no longer times its own start-up hold, and the earlier logic raised cal only in
the settle count of a cold wake, so after idle the latch was free while the front end settled.
cal is now registered and held high through every settle count, and the testbench checks it in
each trained wake. The earlier logic fails that check on the wake from idle (cal fell during the
settle count, deskew_wide development table, which has equal detector offsets).

7.13 Clock threshold where the latch falls back
-----------------------------------------------
The logic trained no codes on the model's slow long-channel table (status 0x080b, no eye, logic
bench, run logic_before). The clock search found edges lost from code 17 and took half of it,
code 8. The table marks codes 0 to 8 as crossing (clock mode 2), because a lobe that reaches the
rebound level of 6.31 sets the latch and lets it fall back at the end of the hold-off. The lane model turns
such a clock code into bit errors at every data code, so every check of the data search and of the
scan failed, although data codes 9 to 16 are open. The rule of half the loss code assumed that a
tail crossing moves a clock edge and never adds one, which the rebuilt comparator breaks at low
codes.

The clock search now keeps its top, the highest code with edges, and the data searches run with
the clock at three quarters of the top, above the low codes where the latch can fall back. The data
threshold still starts at half the loss code. Once the data threshold is centred, a floor search
checks that clock code again and then halves the gap toward code 0. Each step is judged by the
checker (12 words of flush, 4 checked) and by the edge count of the last window, because a latch
that falls back adds edges on a chip, while the lane model gives a late edge and bit errors. The
lowest passing code is the floor, the clock threshold is set to the middle of floor and top, and
the deskew edges are searched once more at that code. A floor search whose first check fails
raises STATUS bit 15 (no clean clock code) and stops the lane. The floor search has the 512 word
clock time-out of the other searches.

The middle of floor and top leaves the same number of codes against added and lost edges. The
larger of half the loss code and the floor plus a guard would keep the clock a few codes above the
floor at tt and fast and needs a guard taken from the tables. On the slow long channel the middle
is code 12, the clock code of the scratch lane run at slow in the pending list, which carried 127
PRBS7 bits with no error at th_data 12 and deskew 32 (not run again here). The clock codes of the
model's tables are given in the following table (crossing codes and loss code read from the
tables, trained code from run logic_floor).

.. list-table::
   :header-rows: 1

   * - Model table
     - Crossing codes
     - Edges lost from
     - Half the loss code
     - Trained clock code
   * - tt, long
     - 0 to 8
     - 25
     - 12
     - 16
   * - tt, short
     - 0 to 12
     - 39
     - 19
     - 25
   * - slow, long
     - 0 to 8
     - 17
     - 8
     - 12
   * - slow, short
     - 0 to 11
     - 31
     - 15
     - 21
   * - fast, long
     - 0 to 5
     - 23
     - 11
     - 14
   * - fast, short
     - 0 to 7
     - 34
     - 17
     - 20

The trained codes and wake counts before and after the change are given in the following table
(logic bench, model's tables, runs logic_before and logic_floor).

.. list-table::
   :header-rows: 1

   * - Model table
     - th_data, th_clock, deskew, before
     - Cold / idle wake, before
     - th_data, th_clock, deskew, after
     - Cold / idle wake, after
   * - tt, long
     - 16, 12, 29
     - 886 / 38
     - 16, 16, 29
     - 982 / 38
   * - tt, short
     - 24, 19, 29
     - 917 / 39
     - 24, 25, 29
     - 1013 / 39
   * - slow, long
     - not trained
     - not trained
     - 12, 12, 25
     - 986 / 38
   * - slow, short
     - 19, 15, 25
     - 920 / 38
     - 19, 21, 25
     - 1000 / 38
   * - fast, long
     - 13, 11, 31
     - 776 / 40
     - 13, 14, 31
     - 856 / 40
   * - fast, short
     - 19, 17, 31
     - 817 / 38
     - 19, 20, 31
     - 913 / 38

The floor search adds five to seven checks, so each cold wake grew by 80 to 112 word clocks, on the
development tables as well (tt_long 982 to 1078), and wakes from idle are unchanged. The bench
passes 45 cases with no failure, no listed miss and no unknown bit after reset, against 44 cases
and two listed misses (the slow long-channel wakes) before. The added case floor_error injects
eight bit errors into the floor search's first check and expects STATUS bit 15. The short_top case
now expects clock code 38, the middle of floor 14 and top 63. The model's table writer still sets
the clock levels of its timing window by the old rule, so the data rows of the tables were timed
with the clock at half the loss code.

8. Lane bench
=============

8.1 Labels slipped by a bit
---------------------------
The first-edge latency rule assumed that the clock comparator starts at rest, and 64 of 127 bits
were labelled one bit off when it started set. Each clock edge is now tied to the latest launch of
its own sign.

8.2 Stray pulses at power-up
----------------------------
On the latched serialiser a pulse pair at power-up came ahead of the data, and the transmit
latency search matched 23 of 74 transitions. The search takes negative offsets too, so the stray
pair is outvoted.

8.3 Relaxed solver tolerances
-----------------------------
A reltol of 2e-3, trtol of 14 and a 20 ps step limit gave 4.44 CPU s a bit, but moved the clock
comparator's delay by about 37 ps and the eye height by -8.6 %. The lane keeps the default
tolerances and the 10 ps step limit, and only KLU stays (8.26 CPU s a bit with the merged replica,
every figure within 0.25 %).

8.4 Short-mode launches missed
------------------------------
The bench found each transmit pulse where the coil drive crossed half the supply. The short-mode
falling drive peaks at 0.36 to 0.40 V (0.65 V rising, tt), so no negative clock launch was found
and the labelling stopped with an index error. In short mode each sign is now timed at half of its
own peak, and the pulses of each coil must alternate in sign, so a launch that is still missed
stops the bench with a message. The long-mode level is unchanged. The short-channel lane run at tt
(schematic) now reaches its figures: 20 of 127 bits wrong, a setup slack of -36.8 ps and so no eye
width, and an eye height of 78.9 mV (19.3 % from the model). At fast it gives 16 of 127 bits
wrong, an eye width of 0.511 UI and an eye height of 102.8 mV. At 1.6 Gb/s on the short channel the
launches are found, but the clock comparator answers only 114 of 145 launches, with delays from 609
to 985 ps, and the bench stops because they spread by 0.60 UI (open, with the comparator rework).

8.5 Lane simulation time
------------------------
A lane run at tt on the long channel (schematic, 152 bits) took 795 CPU s, or 5.22 s a bit, on the
shared 8-core machine. Its deck holds 1,399 MOS and 27 kit resistors, all evaluated through OSDI,
and 5,161 equations. Device evaluation took 708 s (90 %) and the KLU factor and solve 38 s, over
18,774 time points and 67,071 Newton iterations. The devices are shared out as follows: the two
comparators 368 (26 %), the clock deskew line 240 (17 %), the replica 132 (9 %), the flops,
splitter, divider and deserialisers 260 (19 %), and the three transmitters 396 (28 %).

Twelve percent of the time points were shorter than 0.1 ps. The falling edge of ph0 and the rising
edge of ph180 (and those of ph90 and ph270) coincide to within the rounding of their times. ngspice
keeps breakpoints of two sources apart however close they are and cuts the step to a tenth of their
spacing, so each pair set off about 17 doubling steps from 1e-16 s. A minbreak of 0.1 ps joins
them. Writing the times to 12 digits instead made it worse, because the breakpoints then lay
1e-21 s apart. The deck now saves only the 22 vectors that the bench reads, and the tail is 13 bits
(the last compared bit is read 8.6 ns before the stop of the old 17-bit tail at tt). The two
settings were run at tt on the long channel with the same codes and bits, as the following table
shows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Old deck
     - New deck
   * - Bits simulated
     - 152
     - 148
   * - Time points
     - 18,774
     - 15,680
   * - Newton iterations
     - 67,071
     - 59,225
   * - Lane simulation CPU
     - 795 s
     - 651 s
   * - cpu_s_per_bit
     - 5.22
     - 4.37
   * - Memory at the end of the run
     - 838 MB
     - 125 MB
   * - Bit errors
     - 27 of 127
     - 27 of 127
   * - Eye width
     - 0.4320 UI
     - 0.4318 UI
   * - Eye height
     - 118.82 mV
     - 118.85 mV
   * - Energy
     - 10.774 pJ/b
     - 10.775 pJ/b

With the new deck a lane run at tt takes about 14.5 CPU minutes in all: 2.6 for the model run
(with the logic's wakes), 1.0 for the flop window and 10.9 for the lane simulation, on either
channel. At fast a run takes about 18.3 CPU minutes (65,269 iterations, 14.3 minutes of
simulation), and at tt and 1.6 Gb/s about 13.2 (9.8 of simulation).

Two other levers were tried on a 25 ns piece of the deck and left out. A 20 ps step limit saved
5 % of the iterations but moved the receive clock edges by up to 6 ps. The clock deskew line built
at the trained code with its load units merged by state, as in the replica, had 108 fewer MOS, but
the operating point then needed true gmin and source stepping (48 s instead of 11 s) and left the
transmitter in another power-up state.

Open: 4.37 CPU s a bit at tt (5.75 at fast) against the 3 s aim. What remains is device evaluation, about 106 time
points a bit at 3.8 iterations each over 1,426 OSDI devices, and most steps already sit at the
10 ps limit. The CPU time of one iteration varied by 20 % with the machine's load (9.5 to 12.5 ms
on the same piece), so changes are judged by their iteration and device counts. The static
threshold and trim switches in the comparators are the largest device count left to merge.

8.6 Eye height read into the next lobe
--------------------------------------
The residual window after each lobe ends at the start of the next lobe, which is taken where the
transmit drive crosses half the supply, but the receive lobe has begun to rise before that point.
At tt on the long channel the largest residual (24.0 mV) is the next lobe's own leading edge at the
end of the window. Taking every lobe start 2.4 ps earlier (at half the drive's own peak) raised the
eye height from 118.8 to 123.5 mV, so the figure moves by about 2 mV per ps of lobe start. Open: the
window should end where the next lobe starts at the receive coil.

8.7 Cost of a sign-off run
--------------------------
The last clean CI run took 13,415 CPU s, which is at least 112 minutes on a 2-core machine against a
limit of 120. Each bench was run alone at tt with ``signoff sim -j 1`` under ``/usr/bin/time`` on the
shared 8-core machine, where the load stood near 7, so CPU figures of runs made at different times
can differ by 20 % for the same work. The table gives the CPU time of each bench at tt, with the
number of its runs in a whole sign-off run (corners, gaps and fault reruns), before and after the
changes of this note and of 6.12. The lane and model rows come from runs of the old and new code
made side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a sign-off run
     - tt, before
     - tt, after
   * - Lane, long channel
     - 3
     - 1,227 s
     - 1,145 s
   * - Lane, short channel
     - 4 (one at 1.6 Gb/s)
     - 1,407 s
     - 1,322 s
   * - Model
     - 6 (3 for the hold-off fault)
     - 470 s
     - 401 s
   * - Deskew
     - 6 (3 for the deskew fault)
     - 318 s
     - 203 s
   * - Comparator mismatch, 20 samples
     - 3
     - 708 s
     - 708 s (unchanged)
   * - Logic
     - 2 (1 for the run-length fault)
     - 19 s
     - 19 s

The lane run at tt on the long channel spent about 400 s in its model run and the flop window and
800 to 840 s in the lane simulation (15,676 time points and 59,202 Newton iterations over 1,381 MOS
and 31 kit resistors), or 5.3 to 5.6 CPU s a bit at that load against 4.37 in 8.5. Its codes and
figures (no error in 127 bits, eye 0.822 UI and 118.9 mV) were the same to the last digit in every
run, and so were the short channel's (no error, eye 0.830 UI and 177.5 mV). The changes of 6.12 cut
the model run by about 40 s of wall time on the long channel and 76 s on the short one, side by
side, and the lane simulation is unchanged. The deck saves only the 22 vectors that the bench reads,
and the 2 ns start and eight preamble bits hold 7 % of the simulated time. The aggressor's predriver
and bridge are 94 MOS (6.8 %), and its coil couples to the data receive coil by -0.0023 against the
own pair's 0.148. A source that replays its recorded drive would remove them, but it needs many PWL
corners a pulse, and each corner cuts the step (6.11), so it was not made. The devices that set the
cost are the blocks' own (two comparators, the clock deskew line and the replica), so the 3 s a bit
aim stays open.

The deskew bench spent 6.3 s a code at tt. Of that, 1.6 s went to an operating point found by 440
iterations of gmin stepping and 3.4 s to the transient (233 time points), and most of the rest to
reading the circuit again after the reset that alterparam needs. The code sources are now altered in
place, and the stage nodes carry their rest levels as .nodeset, so each operating point takes about
13 iterations. The bench then took 203 s against 318 s, and every printed figure is the same to the
last digit (worst step 12.171 ps, smallest step 8.953 ps, span 677.1 ps, duty cycle at code 63
49.756 %, replica errors 0.147 and -0.566 ps). With the deskew fault's patch applied to a copy of
the tt netlist, the new deck gives a worst step of 33.5 ps, a fall of the delay between adjacent
codes, so the fault is still caught (scratch run). At slow and fast the old and new decks also print
the same figures to the last digit (worst step 18.612 and 8.169 ps, span 1019.3 and 461.2 ps).

A mismatch sample costs about 35 CPU s at tt, 44 % of it in the eight cal-mode reads (173 ns) and
the rest in about 17 trip slots, and nearly every time point is set by the 50 ps largest step. A
200 ps step halved the bench at tt (354 s against 708 s), with every trim code the same, trip points
within 0.33 % and the worst offset at 5.09 mV against 5.11 mV, but one sample's preset reflip count
rose from 2 to 3. At slow it moved a trip point of three of four samples by about one 1 mV bisection
step. On slow sample 2 the set trip point was 71.9 mV with a 20 ps step, 72.3 mV with 50 ps and
73.3 mV with 100 or 200 ps, which moved that sample's offset from 5.2 to 5.7 mV, and a 100 ps step
at tt moved a reset trip point of sample 17 by 1 mV. The decisions of the trip searches lie within a
fraction of a millivolt of the trip points, so any change of the time points moves some of them by
one step. The step was kept, and shorter slots were not tried for the same reason (3.16 set their
length at slow).

The whole run is estimated from the last CI run's split with the savings measured at tt (36 % on
each deskew run, 6 to 15 % on each model run, and about 40 s on a long-channel lane run and 80 s on
a short-channel one, where the model searches both channels). That gives about 12,000 CPU s, or
about 100 minutes on two cores, against the aim of 7,000 CPU s. The seven lane runs hold about
5,500 s (about 3,500 s of lane simulation and most of the rest in their own model runs), the model
bench and its fault reruns about 2,500 s, the deskew bench and its fault reruns about 1,400 s and
the mismatch bench about 1,800 s. A lane run at tt took 1,145 CPU s on the long channel and 1,322 s
on the short one at this load, so the 20-minute aim for a single run is not met on the short
channel. One at fast took about as long in 8.5, and the two slow lane runs, which stop after the
model run today, will become full runs of at least that length once the slow corner trains. Open.

8.8 Residual window ended at the next lobe's onset
--------------------------------------------------
The lane bench ended each residual window at the next lobe's launch time, where the transmit drive
crosses half the supply, and at slow the received lobe is well on its way by then (the open item
of 8.6). In the lane run at slow on the long channel (run lane_slow_floor, th_data 12, th_clock 12,
deskew 25, schematic) the largest residual, 45.6 mV, lay 3 ps before the next launch on the next
lobe's own leading edge. The eye height was 63.6 mV against 84.7 mV from the model, 33 % apart,
because the model's superposed lobes rise later against their launch.

The window now ends at the next lobe's onset at the receiver, the last low point before that
lobe's peak, found by walking back from the peak while the voltage keeps falling in the next lobe's
polarity. The same measurement serves the lane bench and the model's predicted eye. With the
records of the same runs, the largest residual at slow became 16.9 mV at the end of the hold-off
(height 92.3 mV), and at tt (run lane_ttfast) 23.3 mV instead of 26.0 mV (height 118.6 mV instead of
115.9 mV). The residual window now ends 22 to 117 ps ahead of the next launch at slow. A pytest case
with lobes that start 30 ps before their launch times gives the tail's residual, where the old
window gave 130 mV of the next lobe.

8.9 Operating point of the lane deck
------------------------------------
With the comparator of 3.22 the lane run at fast on the short channel (run lane_final) stopped
before its first time point. The direct operating-point solve, dynamic gmin stepping, true gmin
stepping and source stepping all failed, with singular-matrix warnings at txc_b and clk600 on the
way. Stepping gmin by 100 from the start (noopiter, gminfactor 100), as the model decks do (6.32),
reached it there, but in the runs made again with that setting (run lane_op) the operating point
failed at tt on the long channel and at slow on the short one, which had passed by default. The
operating point alone of those three decks was then run with five settings (scratch runs), as the
following table shows.

.. list-table::
   :header-rows: 1

   * - Setting
     - fast, 15 um
     - tt, 40 um
     - slow, 15 um
   * - Default
     - failed
     - reached
     - reached
   * - gminfactor 100
     - reached
     - failed
     - reached
   * - gminsteps and srcsteps 100
     - failed
     - failed
     - failed
   * - rshunt 1e12
     - reached
     - reached
     - reached
   * - noopiter, gminfactor 100, rshunt 1e12
     - reached
     - reached
     - reached

The lane deck now carries rshunt 1e12, a 1 Tohm resistor from every node to ground. It draws 1 pA a
volt, about a millionth of the threshold DAC's 1.5 uA unit, moves the comparator's coupling nodes
(300 kohm to their bias) by about 0.3 uV, and leaves every tolerance and the final gmin at their
defaults. Every
lane run was made again with it (run lane_rs).

9. Crossed corners
==================

9.1 Block benches at the crossed corners
----------------------------------------
The locked corners tie the hot end to slow transistors and the passives to the transistors of the
same corner. Each block bench was run once, outside sign-off, at the four crossings that the supply
and temperature ranges allow, as the following table gives. The passives are the kit's res, cap
and hbt corners together with the top-metal sheet resistances rs_tm1 and rs_tm2. ``make crossed``
writes a configuration into build/crossed that includes signoff/lane.toml and adds these corners,
and runs each bench there (``BENCHES`` narrows the set). The first two crossings give the same decks
as ``--corner slow --at temp=-40`` and ``--corner fast --at temp=125 --at vdd=1.14`` on the lane's
own configuration.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - vdd (V)
     - Temperature (C)
     - Passives
   * - slow_cold
     - ss
     - 1.14
     - -40
     - wcs, 0.021 / 0.0145 ohm/sq
   * - fast_hot
     - ff
     - 1.14
     - 125
     - bcs, 0.015 / 0.0075 ohm/sq
   * - ss_bcs
     - ss
     - 1.14
     - 125
     - bcs, 0.015 / 0.0075 ohm/sq
   * - ff_wcs
     - ff
     - 1.26
     - -40
     - wcs, 0.021 / 0.0145 ohm/sq

The following table gives the key figures of each bench at the locked slow and fast corners and at
the crossings (block benches on the schematic, the crossings run by make crossed). The slow and fast
figures come from runs of the same benches, except the mux_match and deskew figures, which are those
of the datasheet. The lane, model, window and mismatch benches were not run at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 16 20 14 10 10 10 10 10

   * - Bench
     - Figure
     - slow / fast
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
     - Works
   * - serialiser
     - wrong bits at 100, 250 and 400 ps; DCD (ps)
     - 0; 2.0 / 0; 5.7
     - 0; 10.9
     - 0; 14.7
     - 0; 2.0
     - 0; 5.7
     - yes
   * - mux_match
     - mismatch rise / fall (ps); errors and runts
     - 3.1 or less; 0
     - -5.8 / -2.5; 0
     - 4.1 / -1.4; 0
     - -2.8 / -2.2; 0
     - 2.3 / 0.5; 0
     - yes
   * - predriver
     - latency (ps); dead time at half supply, leg B fall (ps)
     - 496; -1.2 / 268; 9.2
     - 477; -5.4
     - 336; 13.3
     - 492; -1.5
     - 270; 9.5
     - yes
   * - hbridge
     - 40 um long-mode lobe (mV); t_pulse (ps); tail decay (ps)
     - 124; 108; 107 / 164; 74; 387
     - 141; 102; 172
     - 136; 84; 255
     - 125; 105; 141
     - 171; 75; 314
     - yes
   * - coil_bias
     - vmid error (mV); settling (ns)
     - 0.4; 18.5 / -0.7; 13.1
     - -0.7; 18.0
     - 1.1; 13.5
     - 1.5; 13.5
     - -1.5; 18.0
     - yes
   * - comparator_tran
     - wrong bits of 30 at code 22
     - 14 / 12
     - no operating point (14 with KLU)
     - 0
     - 14
     - 7
     - fast_hot only
   * - comparator_startup
     - release (ns); bits differing from the reference; wrong bits of 16
     - 14.5; 0; 9 / 9.5; 0; 11
     - 14.6; 0; 8
     - 10.1; 0; 0
     - 10.4; 2; 9
     - 13.5; 0; 11
     - wake: all but ss_bcs; decisions: fast_hot only
   * - deskew
     - step; span (ps)
     - 18.6; 1019 / 8.2; 461
     - 12.3; 960
     - 8.0; 595
     - 12.2; 922
     - 6.6; 509
     - yes
   * - retime
     - wrong bits of 64; flop setup + hold (ps)
     - 0; 78.0 / 0; 37.6
     - 0; 85.8
     - 0; 49.0
     - 0; 77.1
     - 0; 38.5
     - yes

Every block other than the comparator works at every crossing. The serialiser's duty-cycle
distortion grows at the two supply and temperature crossings (10.9 and 14.7 ps against 2.0 and
5.7 ps), with the rising output slower at slow_cold and the falling output slower at fast_hot, and
its data-dependent jitter reaches 16.2 ps against the 40 ps line of the timing budget. The clock
launch stage follows it within 5.8 ps. At slow_cold the predriver's leg B turns its N gate on
5.4 ps before its P segment 2 is off at half supply, against 1.2 ps at slow, while the overlap at
the devices' thresholds (-49.6 ps) stays inside that of slow (-55.3 ps). The retime flop's setup
plus hold is 85.8 ps at slow_cold, above the 80 ps line of the timing budget and the 78.0 ps of the
slow corner, and the eye width takes it from the run of its own corner. The deskew span stays above
400 ps at both fast crossings (595 and 509 ps).

Each run used one thread, with two runs at once on a shared machine. The following table gives the
wall time of one run of each bench at the crossings.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time a run
   * - serialiser
     - 482 to 589 s
   * - mux_match
     - 373 to 386 s
   * - predriver
     - 70 to 87 s
   * - hbridge
     - 153 to 169 s
   * - coil_bias
     - 1 to 2 s
   * - comparator_tran
     - 25 to 31 s (7 s where the operating point failed)
   * - comparator_startup
     - 46 to 56 s
   * - deskew
     - 310 to 401 s
   * - retime
     - 414 to 573 s

9.2 Retime operating point at ss and -40 C
------------------------------------------
At slow_cold the retime bench found no operating point. Gmin and source stepping failed with NaN at
every node, the transients stopped at their first point, and the bench counted 46 of 64 bits wrong
from an empty record. Each block of the bench converges alone, the whole deck converges at -39 C,
and it converges at -40 C under KLU or with 1 Tohm from every node to ground. The divider's stack
nodes between two off devices (mp at 0.21 V and sn at 0.06 V in the KLU solution) are held only by
leakage, which is least at ss and -40 C, and the likely cause is that the default sparse solver
fails on the nearly singular matrix that such nodes make. It is not proven, because 1 Tohm on the
four stack nodes of the two dividers alone did not make the deck converge. The bench now uses KLU,
as the lane deck does. With KLU it decides every bit at slow_cold with a setup plus hold of 85.8 ps,
and at tt, slow and fast it gives 51.6, 78.0 and 37.6 ps with no wrong bit, the figures of the
datasheet. The comparator_tran bench stops in the same way at slow_cold (trouble at xcmp.calout),
and a scratch copy of its deck with KLU runs through.

9.3 Repeat pulse read on the flyback
------------------------------------
The hbridge bench gave a long-mode t_pulse among alternating bits of 12.6 ps at slow_cold and
16.3 ps at ss_bcs, against 110 ps at slow. The bench took the first crossings of half the peak after
the start of its window, and at ss with a cold coil or bcs passives the flyback of the previous
falling pulse (0.51 V at slow_cold) rises above half the peak of the next pulse (0.97 V) inside that
window (0.45 V against 0.94 V at slow, scratch runs of the bench deck). Both crossings are now
taken about the peak. The bench then gives a repeat pulse of 105.1 ps at slow_cold and 107.9 ps at
ss_bcs, and every other figure of the bench at tt, slow, fast and the four crossings is unchanged
(at tt, t_pulse is 85.6 and 100.9 ps and the bridge energy 2.205 pJ an edge, as in note 1.13).

9.4 Comparator at the crossed corners
-------------------------------------
The comparator fails at three of the crossings and works at fast_hot. The comparator_tran bench
(code 22, read at the tt latency) decides every bit at fast_hot, with a delay of 643 ps, a hold-off
of 610 ps and 0.94 mA, and gets 7 bits of 30 wrong at ff_wcs, where code 22 lies below the working
codes as at fast (12 wrong there). At ss_bcs no detector fires on the 125 mV lobes (14 wrong, as at
slow on 131 mV). At slow_cold the bench stops at its operating point (note 9.2), and the scratch
copy with KLU gets 14 wrong, with no firing on 139 mV lobes and 0.32 mA. The cause is the front end
of note 3.14, and it stays open with the rework.

In the comparator_startup bench (code 16) the woken comparator rests low and is released 10.1 to
14.6 ns after en rises at every crossing. At ss_bcs its decisions differ from the reference's at
bits 0 and 1, because the reference, enabled from the operating point, is already high before the
first lobe (as at fast_hot), while the woken comparator misses that lobe. Both miss 9 of 16 bits
there. The reference's latch rests set at both 125 C crossings with bcs passives in spite of its
nodeset, and this is open with the comparator's rework. Both benches are to be run again at the
crossings with ``make crossed BENCHES="comparator_tran comparator_startup"``.

9.5 Sixth front end at the crossed corners
------------------------------------------
``make crossed BENCHES="comparator_tran comparator_startup"`` was run with the comparator of note
3.20 (runs in build/crossed, schematic, code 12 in both benches). The following table gives the
results.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - comparator_tran wrong bits of 30
     - 18
     - 0
     - 0
     - 0
   * - comparator_tran delay, lobe peak to out
     - no output edge
     - 451 ps
     - 616 ps
     - 356 ps
   * - comparator_tran supply current
     - 1.12 mA
     - 1.71 mA
     - 1.45 mA
     - 1.43 mA
   * - comparator_startup wrong bits of 16, woken / reference
     - 6 / 6
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - comparator_startup release after cal falls
     - 129 ps
     - 99 ps
     - 141 ps
     - 80 ps
   * - comparator_startup front end settled after en rises
     - 15.7 ns
     - 11.2 ns
     - 12.2 ns
     - 11.6 ns

The comparator now works at three crossings, where the previous one worked at fast_hot only, and
fails at slow_cold (ss, 1.14 V, -40 C). There comparator_tran found no output edge in its windows
after the isolated rise and fall, and the start-up bench's woken and reference comparators got the
same 6 bits wrong. The cause was not analysed. At every crossing the woken comparator was held
within 5 mV of ground through cal, no detector fired between the release and the first lobe, and
its decisions matched the reference's.

9.6 Repaired transmitter at the crossed corners
-----------------------------------------------
The predriver and H-bridge benches were run again at the four crossings after the transmitter's
repairs of 1.14 to 1.17 (``python -m kilt.crossed --bench predriver --bench hbridge``, run
crossed_tx, schematic). Both benches passed at every crossing. The following table gives the
H-bridge bench's figures on the long channel (40 um) in long and short mode.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - Rising against falling lobe, long / short mode
     - 1.4 / -8.4 ps
     - 10.8 / 1.3 ps
     - 10.9 / -2.4 ps
     - 3.8 / -3.8 ps
   * - Mode net swing, long / short mode
     - 12.0 / 25.8 mV
     - 22.3 / 38.7 mV
     - 14.0 / 29.6 mV
     - 24.0 / 36.5 mV
   * - Coil node, highest / lowest
     - 1.300 / -0.202 V
     - 1.233 / -0.113 V
     - 1.333 / -0.213 V
     - 1.348 / -0.135 V

Every crossing keeps the lobes within 20 ps of each other, the mode net within 50 mV and the coil
node within 0.22 V of the rails.

9.7 Comparator of 3.22 at the crossed corners
---------------------------------------------
``make crossed BENCHES="comparator_tran comparator_startup"`` was run with the comparator of 3.22
(runs crossed_cmp, schematic, code 12 in both benches, read latency 0.85 ns). The following table
gives the results.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - comparator_tran wrong bits of 30
     - 18
     - 7
     - 0
     - 0
   * - comparator_tran delay, lobe peak to out
     - no output edge
     - 335 ps rising, 415 ps falling
     - 433 ps
     - 263 ps
   * - comparator_tran supply current
     - 1.17 mA
     - 1.78 mA
     - 1.54 mA
     - 1.47 mA
   * - comparator_startup wrong bits of 16, woken / reference
     - 6 / 6
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - comparator_startup release after cal falls
     - 149 ps
     - 120 ps
     - 173 ps
     - 97 ps

slow_cold fails as it did on 3.20. fast_hot now fails where the comparator of 3.21 got every bit
right (run crossed_ref, comparator_tran at fast_hot, the bench's earlier read latency of 1.05 ns).
The read latency is not the cause, because the comparator of 3.22 read at 1.05 ns gave the same 7
wrong bits (scratch run cr). In a scratch run with the latch nodes recorded, the reset detector
fired for only 100 ps on the falling lobe at 32.67 ns, where the set detector fires for 250 ps on
the rising lobes. The hold-off node w rose after the firing had ended and fell 64 ps later, so the
delay cell never held it, q turned half way and out fell at 32.88 ns and rose again at 32.97 ns. A
short detector pulse thus leaves a runt in the state latch, as the two runts of the mismatch runs
at slow in 3.22. The fix belongs in the latch: a firing must either set the hold-off and the state
together or not at all. Open.

10. Layout
==========

The comparator and its coil bias are drawn by layout/comparator.py and extracted with capacitance
only. The figures below come from ``signoff run signoff/comparator.toml`` (comparator_delay bench,
fixed lobes of 129 and -121 mV at threshold code 12, extracted layout unless stated) and from
scratch runs of the same bench in build/tol and build/code.

10.1 Spacing and area rules of the first drawings
-------------------------------------------------
The first coil bias failed the kit's deck on the Metal4 and Metal2 area of plate contacts and tie
pads, on the TopMetal1 enclosure of a TopVia1 on the capacitor's tab, and on implant and salicide
block spacing between the divider legs (0.5 um apart) and between the folded segments of the rhigh
resistors. The pads were enlarged, the via moved, and resistor legs and segments are 1 um apart.
NWell pieces of different heights left a notch, so each well island is one rectangle. In the
comparator, two same-net stubs landing close together broke via and Metal2 spacing (V2, V3, M2.b),
and a track at a pin's height left a Metal2 piece under the minimum area (M2.d). Such stubs now
share one via through a short bridge on one layer, since a bridge from a Metal4 stub to a Metal2
via once split the m and bn nets in LVS, and every stub is at least 0.72 um long. Ring contacts at
the corners broke Cnt.b and were moved clear of them. The script checks its own wires and stops on
two nets closer than the metal space, and on any part of N+ active more than 20 um from a substrate
tie (LU.b, which the kit's deck applies to whole shapes only).

10.2 Charge injection at a wake
-------------------------------
In the first comparator drawing the wake switches' run and runb stubs ran beside the gp stub
(0.67 fF from gp to run against 0.13 fF from gn), and every wake left a step of about 7 mV between
gp and gn. The input network is now drawn as a mirror image about the axis (0.097 and 0.094 fF).
In a later drawing the controls sat beside the gp wake switch and left gp 5 mV below gn, which gave
wrong decisions at every corner, and beside the bias they pulled nb down by 10 to 20 mV at slow,
which lowered both thresholds. They now sit between the gn side and the bias, 5 um from each, and
nb holds 0.431 V at slow.

10.3 Wiring of the spread-out drawing
-------------------------------------
The first comparator drawing placed the two detectors on either side of the front end and the
gating gates and latch in a row above, 27,060 um2 in all. It passed DRC and LVS (206 devices), but
on its extracted netlist out never moved at tt and set rose to only 0.41 V. The extracted wiring on
the fast nets was 5 to 20 times the schematic's estimates: set 45.5 fF, setb 38.1 fF, resetb 49.2
fF, sb 33.4 fF, qb 39.4 fF, w 33.6 fF, and gp and gn 24 fF against the 2 fF estimated. A sweep on
the schematic with added capacitance (runs tol_5, tol_10 and tol_20) gave 362 / 522 / 265 ps at
tt / slow / fast with 5 fF on each fast net, 425 / 623 / 306 ps with 10 fF, and no decision at
slow with 20 fF. 20 fF on one group at a time at slow (runs tol_A to tol_G, schematic 445 ps)
added 157 ps on the detector outputs (set, setb, reset, resetb), 54 ps on sbi and sbd, 40 ps on q
and qb, 20 ps on sb and rb, and under 10 ps on w, go_set, go_reset, gp and gn. After several
rework passes in the same floorplan the drawing gave 605 ps at tt, 440 ps at fast and no decision
at slow (run shift_lay), where only code 8 of codes 4 to 16 decided (876 ps, runs r10 to r16 and
rs4 to rs10).
This is the first recorded attempt on the comparator's decision-delay row.

10.4 Wake settling in the decision-delay bench
----------------------------------------------
The comparator_delay bench first sent its rising lobe 0.5 ns after cal fell. On the first drawing
run, with 60 fF of wiring, had reached only 0.73 V at slow when the lobe came, so the wake switches
were still partly on and the bench judged the wake instead of the decision. The lane waits
thousands of word clocks after cal falls, so the lobes now come 2.5 ns after it. On the schematic
the change moved no figure by more than 0.1 ps (run shift_sch).

10.5 Stacked drawing
--------------------
The second drawing stacks the two detectors, the reset detector turned over above the set
detector, with the gating gates, latch, hold-off and output stage in one row between their output
ends, and the front end, its input network, the controls and the bias in one row beside their input
ends (15,627 um2). The detector outputs fell to 7.6 to 10.7 fF, sbi, sbd, q and qb to 3.4 to 8.6
fF, but sb, rb and w kept 15.5 to 17.7 fF, and fep and fen grew to 14.6 and 15.6 fF, since they
now cross the whole stack to both detectors (about 90 um each); gp and gn kept 17.7 and 19.1 fF.
The decision delay is 446 ps at tt and 335 ps at fast, against 315 and 240 ps on the schematic.
At slow out rises 712 ps after the rising lobe and never falls on the falling one: the reset
detector's z reaches 0.71 V against 0.98 V on the schematic, so resetb falls only to 0.61 V and
reset never rises. This is the second recorded attempt.

10.6 Detector output inverters doubled
--------------------------------------
On the extraction of an earlier stacked drawing (decision delay 471 ps at tt, 352 ps at fast and no
falling decision at slow), the detectors' output inverters were doubled in a scratch netlist and
schematic (XI1 2u / 4u, XI2 4u / 1u; run mod). The comparator then decided at every corner with no
wrong decision: 445 ps at tt, 335 ps at fast and 696 ps at slow, still over 600 ps. At slow the
detectors took 290 ps from the lobe peak to set and 384 ps to reset, against 174 and 189 ps on the
schematic, and the latch and output stage 297 and 312 ps, against 240 and 229 ps. The change was
not taken into the block. This is the third recorded attempt; the row stays pending with the
figures of 10.5, the best drawing.

10.7 Thresholds of the drawn detectors
--------------------------------------
On the stacked drawing the model bench stops at every corner (run model_ext): at threshold code 48
the set detector does not fire on a test lobe scaled to 400 mV, where the front end's output peaks
at 0.36 to 0.42 V. At the lower codes the detectors need 25 to 30 % more front-end output than on
the schematic (at tt 94.5, 139.0 and 181.4 mV at codes 8, 12 and 16, against 77.7, 112.6 and 142.7
mV), because each stage of the detector chain is slower and a 100 ps lobe must stand above the
threshold for longer, and the front end itself gives less for the same input. So the lane, whose
codes come from the model, has no trained codes and runs no bits on the drawn comparator (run
lane_ext). Both drawings show that the comparator needs about 5 fF or less on its fast nets, which
a block of this size cannot give with fep and fen reaching two detectors. The detectors and front
end must be sized for 10 to 20 fF of wiring (lower load resistance at more current, and stronger
output stages), and then drawn again. Open.

10.8 Schematic without its wire loads
-------------------------------------
With the estimated wire loads taken out of the schematic, since the drawn block supplies its own,
the schematic's decision at tt and code 12 falls back before the second lobe (run shift_sch: out
rises 293 ps after the lobe peak and is low again 1.2 ns after it), while slow and fast decide. Code 12
is near the low end of the tt window, where the lobe's early tail outlasts the hold-off, as in 6.31.
This was not analysed further.

10.9 Wrong decisions that passed the delay row
----------------------------------------------
The comparator_delay bench printed its delay whenever its measures found a crossing, and flagged a
decision before the lobe or a wrong level only in figures that no row reads. A sizing trial whose
out fell 108 ps before the falling lobe's peak was so reported as met at 488 ps, and on the
schematic without wire loads the fall-back of 10.8 gave 293 ps with one wrong decision. The delay
is now printed only where every measure lies in its window and all three decisions are right
(runs fix_ext and fix_sch): the drawn comparator still gives 446 and 335 ps at tt and fast and no
value at slow, and the schematic of 10.8 no value at tt.

10.10 Lane on the drawn comparator at slow
------------------------------------------
Since the model bench stops at code 48 on the drawn comparator (10.7), the lane bench ran no bits
on it, and the pending list, datasheet section 8.3 and the README gave the long-channel PRBS row
as not measured at every corner. At slow that hid a known failure. The comparator takes no falling
decision there (10.5, the decision-delay row), so no threshold code rebuilds the long channel's
data and the lane fails. Those documents now give the failure at slow and keep not measured for tt
and fast, where the logic has no trained codes. The design fix is the resizing of 10.7. Open.
