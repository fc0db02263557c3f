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
change it, and the cause is not confirmed. The item is open.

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
