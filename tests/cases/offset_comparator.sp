* ==============================================================================
* offset_comparator.sp    Behavioural stand-ins for the offset bench tests
* ==============================================================================
* The two detectors carry their own known offsets (known_offset_set and
* known_offset_reset, referred to the input), the threshold follows the code
* by known_code_step a code and the trim by known_lsb a step.
* known_trim_sign = -1 turns the trim the wrong way, known_reset_scale below 1
* lets a lobe's own tail reset the latch, and known_stuck = 1 holds out at
* half supply. Ideal sources are used because only the bench's searches and
* figures are tested.

.subckt comparator inp inn en cal short os4 os3 os2 os1 os0 th5 th4 th3 th2 th1 th0 out vdd vss

* pins as levels from 0 to 1
Ben    enh    0  v = 0.5*(1 + tanh((v(en) - 0.6)*50))
Bcal   calh   0  v = 0.5*(1 + tanh((v(cal) - 0.6)*50))
Bshort shorth 0  v = 0.5*(1 + tanh((v(short) - 0.6)*50))
Brun   run    0  v = v(enh)*(1 - v(calh))

* threshold code, th5 first
Bth    th     0  v = known_code_step*0.5*(32*(1 + tanh((v(th5) - 0.6)*50))
+                  + 16*(1 + tanh((v(th4) - 0.6)*50)) + 8*(1 + tanh((v(th3) - 0.6)*50))
+                  + 4*(1 + tanh((v(th2) - 0.6)*50)) + 2*(1 + tanh((v(th1) - 0.6)*50))
+                  + (1 + tanh((v(th0) - 0.6)*50)))

* trim, os4 high adds to inp - inn
Bsign  sign   0  v = tanh((v(os4) - 0.6)*50)
Bsteps steps  0  v = 4*(1 + tanh((v(os3) - 0.6)*50)) + 2*(1 + tanh((v(os2) - 0.6)*50))
+                  + (1 + tanh((v(os1) - 0.6)*50)) + 0.5*(1 + tanh((v(os0) - 0.6)*50))

* front end at unit gain
Bfep   fep    0  v = 0.6 + 0.5*(v(inp) - v(inn) + known_trim_sign*v(sign)*v(steps)*known_lsb)
Bfen   fen    0  v = 0.6 - 0.5*(v(inp) - v(inn) + known_trim_sign*v(sign)*v(steps)*known_lsb)

* lobe detectors, each with its own offset
Bset   set    0  v = 0.5*(1 + tanh((v(fep) - v(fen) + known_offset_set - v(th))*2000))
Breset reset  0  v = 0.5*(1 + tanh((v(fen) - v(fep) - known_offset_reset
+                  - known_reset_scale*v(th))*2000))

* State latch, held at rest unless run. Its hold term vanishes at both rails,
* so the state cannot run away between lobes.
Bstate 0      q      i = 1m*(v(run)*v(set)*(v(vdd) - v(q)) - (v(run)*v(reset) + 1 - v(run))*v(q))
+                     + 50u*(tanh((v(q) - 0.6)*20) - 2*v(q)/v(vdd) + 1)
Cstate q      0      10f
Rstate q      0      1G

* cal readout, short picks the reset detector, read as not firing
Bread  read   0  v = (1 - v(shorth))*v(set) + v(shorth)*(1 - v(reset))
Blevel level  0  v = v(run)*v(q)/v(vdd) + v(enh)*v(calh)*v(read)
Bout   out    0  v = known_stuck*0.5*v(vdd)
+                  + (1 - known_stuck)*v(vdd)*0.5*(1 + tanh((v(level) - 0.5)*40))
.ends comparator

.subckt coil_bias en coil_a coil_b vmid vdd vss
Rtop   vdd    vmid   12k
Rbot   vmid   vss    12k
Cmid   vmid   vss    340f
Ra     coil_a vmid   82
Rb     coil_b vmid   82
.ends coil_bias

.subckt cparasitic plus minus c=1f
C1     plus   minus  {c}
.ends cparasitic
