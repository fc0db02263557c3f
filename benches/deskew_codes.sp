* deskew_codes: deskew delay over the 64 codes
* ==============================================================================
* deskew_codes.sp        Deskew delay, step and span over the codes
* ==============================================================================

.include ../blocks/clock/deskew.sp
.include ../blocks/clock/clock_split.sp
.include ../blocks/lane.sp

.param code = 0

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

Vdd     vdd    0  {vdd}
Vclock  source 0  pulse(0 {vdd} 0.2n 40p 40p 793.3p 1.6667n)
Rclock  source in 200

* code pins, binary from the code parameter
Vc5  c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vc4  c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vc3  c3 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
Vc2  c2 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
Vc1  c1 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
Vc0  c0 0 {vdd*(code           - 2*floor(code/2))}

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
* Sweep
* ------------------------------------------------------------------------------
* The first edge is timed from each code's own operating point. The fall delay
* is kept too, so the duty cycle reads at the top code. A code's run stops
* 300 ps after the fall that the previous code's delay predicts (a step is a
* few ps), and only the first and top codes run into the second period. A
* measure that fails withholds the figures, because ngspice keeps the old
* value of a failed measure.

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
  alterparam code = $&index
  reset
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
