* ==============================================================================
* offset_comparator.sp    Behavioural stand-ins for the offset bench tests
* ==============================================================================
* The comparator has a known offset, threshold and trim step, set by the
* top-level parameters known_offset, known_threshold and known_lsb.
* known_trim_sign = -1 turns the trim the wrong way, and known_stuck = 1 holds
* out at half supply. Ideal sources are used because only the bench's search
* and figures are tested.

.subckt comparator inp inn en cal short os4 os3 os2 os1 os0 th5 th4 th3 th2 th1 th0 out vdd vss

* trim from the pins, os4 high adds to inp - inn
Bsign  sign   0  v = tanh((v(os4) - 0.6)*50)
Bsteps steps  0  v = 4*(1 + tanh((v(os3) - 0.6)*50)) + 2*(1 + tanh((v(os2) - 0.6)*50))
+                  + (1 + tanh((v(os1) - 0.6)*50)) + 0.5*(1 + tanh((v(os0) - 0.6)*50))
Beff   eff    0  v = v(inp) - v(inn) + known_offset
+                  + known_trim_sign*v(sign)*v(steps)*known_lsb

* cal mode drops the threshold
Bth    th     0  v = known_threshold*0.5*(1 - tanh((v(cal) - 0.6)*50))
Bset   set    0  v = 0.5*(1 + tanh((v(eff) - v(th))*2000))
Breset reset  0  v = 0.5*(1 + tanh((-v(eff) - v(th))*2000))

* state, regenerative and held while neither side fires; the hold term
* vanishes at both rails, so the state cannot run away between lobes
Bstate 0      state  i = 1m*(v(set)*(v(vdd) - v(state)) - v(reset)*v(state))
+                     + 50u*(tanh((v(state) - 0.6)*20) - 2*v(state)/v(vdd) + 1)
Cstate state  0      10f
Rstate state  0      1G
Bout   out    0  v = known_stuck*0.5*v(vdd)
+                  + (1 - known_stuck)*v(vdd)*0.5*(1 + tanh((v(state) - 0.6)*40))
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
