* deskew_codes: deskew delay over the 64 codes
* ==============================================================================
* deskew_codes.sp        Deskew delay, step and span over the codes
* ==============================================================================

.include ../blocks/clock/deskew.sp
.include ../blocks/clock/clock_split.sp
.include ../blocks/lane.sp

.csparam vdd = {vdd}

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

Vdd     vdd    0  {vdd}
Vclock  source 0  pulse(0 {vdd} 0.2n 40p 40p 793.3p 1.6667n)
Rclock  source in 200

* code pins, set for each code by the sweep
Vc5  c5 0 0
Vc4  c4 0 0
Vc3  c3 0 0
Vc2  c2 0 0
Vc1  c1 0 0
Vc0  c0 0 0

* ------------------------------------------------------------------------------
* Line and its load
* ------------------------------------------------------------------------------

Xline   in c5 c4 c3 c2 c1 c0 out vdd 0 deskew
Xsplit  out clk clkb vdd 0 clock_split
XCW1    out 0 cparasitic c=5f
XCW2    clk 0 cparasitic c=15f
XCW3    clkb 0 cparasitic c=15f

* the data path's replica, loaded as the line, against code 32
Xcopy   in copy vdd 0 deskew_replica
Xsplit2 copy cclk cclkb vdd 0 clock_split
XCW4    copy 0 cparasitic c=5f
XCW5    cclk 0 cparasitic c=15f
XCW6    cclkb 0 cparasitic c=15f

* ------------------------------------------------------------------------------
* Rest levels
* ------------------------------------------------------------------------------
* With the input low the stage nodes alternate from vdd at the input buffer.
* These only seed each code's operating point, which Newton then solves in
* about ten steps. Without them every code took 440 iterations of gmin
* stepping, about a fifth of the bench's time.

.nodeset v(xline.xstages.n0)={vdd} v(xcopy.xstages.n0)={vdd}
.nodeset v(xline.n1)=0  v(xline.n2)={vdd}  v(xline.n3)=0  v(xline.n4)={vdd}
.nodeset v(xline.n5)=0  v(xline.n6)={vdd}  v(xline.n7)=0  v(xline.n8)={vdd}
.nodeset v(xline.n9)=0  v(xline.n10)={vdd} v(xline.n11)=0 v(xline.n12)={vdd}
.nodeset v(xline.n13)=0 v(xline.n14)={vdd} v(xline.n15)=0 v(xline.n16)={vdd}
.nodeset v(xcopy.n1)=0  v(xcopy.n2)={vdd}  v(xcopy.n3)=0  v(xcopy.n4)={vdd}
.nodeset v(xcopy.n5)=0  v(xcopy.n6)={vdd}  v(xcopy.n7)=0  v(xcopy.n8)={vdd}
.nodeset v(xcopy.n9)=0  v(xcopy.n10)={vdd} v(xcopy.n11)=0 v(xcopy.n12)={vdd}
.nodeset v(xcopy.n13)=0 v(xcopy.n14)={vdd} v(xcopy.n15)=0 v(xcopy.n16)={vdd}
.nodeset v(out)=0 v(copy)=0

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* The first edge is timed from each code's own operating point. The code
* sources are altered in place, because alterparam needs a reset, which
* re-reads the whole circuit for every code. The fall delay is kept too, so
* the duty cycle reads at the top code. A code's run stops 300 ps after the
* fall that the previous code's delay predicts (a step is a few ps), and only
* the first and top codes run into the second period. A measure that fails
* withholds the figures, because ngspice keeps the old value of a failed
* measure.

.control
let rise = vector(64)
let fall = vector(64)
let high = 0
let copy_rise = 0
let copy_fall = 0
let failed = 0
let stop = 4.6e-9
let index = 0
while index < 64
  let bit = 0
  while bit < 6
    let level = vdd*(floor(index/2^bit) - 2*floor(index/2^(bit + 1)))
    alter @vc{$&bit}[dc] = $&level
    let bit = bit + 1
  end
  if index = 63
    let stop = 4.6e-9
  end
  tran 10p $&stop
  let half = v(vdd)[0]/2
  let in_rise = -1
  let out_rise = -1
  let in_fall = -1
  let out_fall = -1
  meas tran in_rise  when v(in)=half rise=1
  meas tran out_rise when v(out)=half rise=1
  meas tran in_fall  when v(in)=half fall=1
  meas tran out_fall when v(out)=half fall=1
  if in_rise < 0 | out_rise < 0 | in_fall < 0 | out_fall < 0
    echo deskew measure failed at code $&index
    let failed = 1
  end
  let rise[index] = (out_rise - in_rise)*1e12
  let fall[index] = (out_fall - in_fall)*1e12
  let stop = out_fall + 300e-12
  if index = 63
    let out_rise2 = -1
    meas tran out_rise2 when v(out)=half rise=2
    if out_rise2 < 0
      echo deskew measure failed at code 63, second rise
      let failed = 1
    end
    let high = (out_fall - out_rise)/(out_rise2 - out_rise)*100
  end
  if index = 32
    let copy_out_rise = -1
    let copy_out_fall = -1
    meas tran copy_out_rise when v(copy)=half rise=1
    meas tran copy_out_fall when v(copy)=half fall=1
    if copy_out_rise < 0 | copy_out_fall < 0
      echo deskew measure failed on the replica
      let failed = 1
    end
    let copy_rise = (copy_out_rise - in_rise)*1e12
    let copy_fall = (copy_out_fall - in_fall)*1e12
  end
  let index = index + 1
end

let step_rise = rise[1,63] - rise[0,62]
let step_fall = fall[1,63] - fall[0,62]
let steps = vector(126)
let index = 0
while index < 63
  let steps[index] = step_rise[index]
  let steps[index+63] = step_fall[index]
  let index = index + 1
end
let step_ps = vecmax(abs(steps))
let min_step_ps = vecmin(steps)
let span_ps = abs(rise[63] - rise[0])
let span_fall_ps = abs(fall[63] - fall[0])
let delay_code0_ps = rise[0]
let delay_code32_ps = rise[32]
let delay_code63_ps = rise[63]
let duty_code63_pct = high
let replica_error_rise_ps = copy_rise - rise[32]
let replica_error_fall_ps = copy_fall - fall[32]
if failed = 0
  echo step_ps = $&step_ps
  echo min_step_ps = $&min_step_ps
  echo span_ps = $&span_ps
  echo span_fall_ps = $&span_fall_ps
  echo delay_code0_ps = $&delay_code0_ps
  echo delay_code32_ps = $&delay_code32_ps
  echo delay_code63_ps = $&delay_code63_ps
  echo duty_code63_pct = $&duty_code63_pct
  echo replica_error_rise_ps = $&replica_error_rise_ps
  echo replica_error_fall_ps = $&replica_error_fall_ps
end
.endc

.end
