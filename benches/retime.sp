* retime: retime flops, divider and deserialisers on a PRBS7 stream
* ==============================================================================
* retime.sp              Retime flops, divider and deserialisers
* ==============================================================================

.include ../blocks/clock/clock_split.sp
.include ../blocks/rx/retime_flop.sp
.include ../blocks/rx/divider.sp
.include ../blocks/rx/deserialiser.sp

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
* The 600 MHz clock crosses mid-rail at 1.02 ns + k * 1.6667 ns. Data bit n is
* centred on clock edge n (rising for even n, falling for odd n) plus about
* 50 ps of splitter delay, so its boundaries sit at 0.653 ns + n * UI. The
* divider's reset is released at 0.5 ns, while the clock is still stopped low,
* as the training logic releases it before the clock lane starts.

.param ui = 833.33p
.param period = {2*ui}
.param tsu = 400p
.param thold = 400p
.param rising = 1
.param mode = 0

Vdd     vdd     0  {vdd}
Vclock  csource 0  pulse(0 {vdd} 1n 40p 40p {ui-40p} {period})
Rclock  csource cin 200
Vreset  rst     0  pwl(0 {vdd} 0.48n {vdd} 0.52n 0)

* ------------------------------------------------------------------------------
* Data, PRBS7 seeded with ones, first 64 bits
* ------------------------------------------------------------------------------

Vdata  dsource 0 pwl(
+ 0.0000n {vdd}  6.4663n {vdd}  6.5063n 0  11.4663n 0  11.5063n {vdd}  12.2997n {vdd}
+ 12.3397n 0  16.4663n 0  16.5063n {vdd}  18.1330n {vdd}  18.1730n 0  21.4663n 0
+ 21.5063n {vdd}  22.2997n {vdd}  22.3397n 0  23.1330n 0  23.1730n {vdd}  23.9663n {vdd}
+ 24.0063n 0  26.4663n 0  26.5063n {vdd}  29.7997n {vdd}  29.8397n 0  31.4663n 0
+ 31.5063n {vdd}  32.2997n {vdd}  32.3397n 0  34.7997n 0  34.8397n {vdd}  35.6330n {vdd}
+ 35.6730n 0  36.4663n 0  36.5063n {vdd}  38.1330n {vdd}  38.1730n 0  39.7997n 0
+ 39.8397n {vdd}  42.2996n {vdd}  42.3396n 0  43.1330n 0  43.1730n {vdd}  43.9663n {vdd}
+ 44.0063n 0  44.7996n 0  44.8396n {vdd}  45.6330n {vdd}  45.6730n 0  47.2996n 0
+ 47.3396n {vdd}  51.4663n {vdd}  51.5063n 0  52.2996n 0  52.3396n {vdd}  53.1330n {vdd}
+ 53.1730n 0
+ )
Rdata   dsource d 200

* ------------------------------------------------------------------------------
* Receive path
* ------------------------------------------------------------------------------

Xsplit    cin  clk clkb vdd 0 clock_split
Xrise     d    clk  risen vdd 0 retime_flop
Xfall     d    clkb odd   vdd 0 retime_flop
Xretime   risen clkb even vdd 0 retime_flop
Xdivider  clk  rst clk_half vdd 0 divider
Xdeseven  even clk_half e0 e1 vdd 0 deserialiser
Xdesodd   odd  clk_half o0 o1 vdd 0 deserialiser

* wire, 20 um a clock or data net
XCW1  clk      0 cparasitic c=3f
XCW2  clkb     0 cparasitic c=3f
XCW3  d        0 cparasitic c=3f
XCW4  risen    0 cparasitic c=3f
XCW5  even     0 cparasitic c=3f
XCW6  odd      0 cparasitic c=3f
XCW7  clk_half 0 cparasitic c=6f

* logic inputs
XCL1  e0 0 cparasitic c=5f
XCL2  e1 0 cparasitic c=5f
XCL3  o0 0 cparasitic c=5f
XCL4  o1 0 cparasitic c=5f

* ------------------------------------------------------------------------------
* Setup and hold fixture
* ------------------------------------------------------------------------------
* A copy of the splitter and flop with their real loads, on its own supply so
* that the energy figure counts the receive path alone. The flop captures the
* initial data value at the first clock edge (1.02 ns) and is tested at the
* second (2.687 ns). mode 0 moves the data edge before the clock (setup), mode 1
* returns the data after the clock (hold).

.param tedge = {1.02n + period + 50p}
.param dstart = {vdd*(1 - rising)}
.param dfinal = {vdd*rising}
.param tarrive = {mode == 0 ? tedge - tsu : tedge - 600p}
.param tleave = {mode == 0 ? tedge + 1n : tedge + thold}

Vdd2    vdd2    0  {vdd}
Vclock2 csource2 0 pulse(0 {vdd} 1n 40p 40p {ui-40p} {period})
Rclock2 csource2 cin2 200
Vdata2  dsource2 0 pwl(0 {dstart} {tarrive-20p} {dstart} {tarrive+20p} {dfinal}
+                      {tleave-20p} {dfinal} {tleave+20p} {dstart})
Rdata2  dsource2 dtest 200

Xsplit2  cin2  clk2 clkb2 vdd2 0 clock_split
Xtest    dtest clk2 qtest vdd2 0 retime_flop
Xnext    qtest clk2 qnext vdd2 0 retime_flop
Xloadb1  dtest clkb2 qb1  vdd2 0 retime_flop
Xloadb2  dtest clkb2 qb2  vdd2 0 retime_flop
Xloadd   clk2  0 clkd vdd2 0 divider
XCW8     clk2  0 cparasitic c=3f
XCW9     clkb2 0 cparasitic c=3f
XCW10    qtest 0 cparasitic c=3f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* KLU, as in the lane deck. At ss, 1.14 V and -40 C the operating point failed
* under the default solver (NaN at every node), most likely because the
* divider's stack nodes between two off devices are held only by leakage there.

.options klu

.control
let half = 0
let ui_s = 833.33e-12
let period_s = 2*ui_s
let tstart = 0
let tstop = 0
let tref = 0
let tk = 0
let tlook = 0
let tsample = 0
let tbefore = 0
let n = 0
let j = 0
let k = 0
let got = vector(4)
let errors = 0
let compared = 0
let setup_slack = 1
let hold_slack = 1
let trial = 0
let direction = 0
let testmode = 0
let nominal = 0
let low = 0
let high = 0
let middle = 0
let iteration = 0
let pass = 0
let retime_energy_pj_bit = 0
let split_delay_ps = 0
let split_skew_rise_ps = 0
let split_skew_fall_ps = 0
let divider_delay_ps = 0
let retime_errors = 0
let bits_compared = 0
compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0

* PRBS run
tran 5p 56n
let half = v(vdd)[0]/2

* energy over 56 bits from clock edge 3
let tstart = 1.02e-9 + 3*period_s
let tstop = tstart + 28*period_s
meas tran charge integ i(vdd) from=$&tstart to=$&tstop
let retime_energy_pj_bit = -charge*v(vdd)[0]/56*1e12

* splitter and divider delays at clock edge 10
let tref = 1.02e-9 + 10*period_s - 0.2e-9
meas tran tin   when v(cin)=half rise=1 td=$&tref
meas tran tclk  when v(clk)=half rise=1 td=$&tref
meas tran tclkb when v(clkb)=half fall=1 td=$&tref
meas tran tinf   when v(cin)=half fall=1 td=$&tref
meas tran tclkf  when v(clk)=half fall=1 td=$&tref
meas tran tclkbr when v(clkb)=half rise=1 td=$&tref
let split_delay_ps = (tclk - tin)*1e12
let split_skew_rise_ps = (tclkb - tclk)*1e12
let split_skew_fall_ps = (tclkbr - tclkf)*1e12
let tref = 1.02e-9 + 11*period_s - 0.2e-9
meas tran tclk11 when v(clk)=half rise=1 td=$&tref
meas tran thalf  when v(clk_half)=half cross=1 td=$&tref
let divider_delay_ps = (thalf - tclk11)*1e12

* bits and deserialiser slack, at each rising edge k of clk_half
* Edge k shows bits 2k-4 (e1), 2k-3 (o1), 2k-2 (e0) and 2k-1 (o0). clk_half
* first rises at clock edge 0, when the flops of the falling edge have not
* yet been clocked, so the first word compared is the one at edge 2.
let k = 2
while k <= 32
  let tk = 1.02e-9 + k*period_s
  let tlook = tk - 0.2e-9
  meas tran th when v(clk_half)=half rise=1 td=$&tlook
  let tsample = tk + 0.9*period_s
  meas tran ve1 find v(e1) at=$&tsample
  meas tran vo1 find v(o1) at=$&tsample
  meas tran ve0 find v(e0) at=$&tsample
  meas tran vo0 find v(o0) at=$&tsample
  let got[0] = ve1 > half
  let got[1] = vo1 > half
  let got[2] = ve0 > half
  let got[3] = vo0 > half
  let j = 0
  while j < 4
    let n = 2*k - 4 + j
    if abs(got[j] - pattern[n]) > 0.5
      let errors = errors + 1
    end
    let compared = compared + 1
    let j = j + 1
  end
  let tbefore = th - 0.9*period_s
  if abs(pattern[2*k-2] - pattern[2*k-4]) > 0.5
    meas tran tchange when v(even)=half cross=1 td=$&tbefore
    if th - tchange < setup_slack
      let setup_slack = th - tchange
    end
  end
  if abs(pattern[2*k-1] - pattern[2*k-3]) > 0.5
    meas tran tchange when v(odd)=half cross=1 td=$&tbefore
    if th - tchange < setup_slack
      let setup_slack = th - tchange
    end
  end
  if k < 32
    if abs(pattern[2*k] - pattern[2*k-2]) > 0.5
      meas tran tchange when v(even)=half cross=1 td=$&th
      if tchange - th < hold_slack
        let hold_slack = tchange - th
      end
    end
    if abs(pattern[2*k+1] - pattern[2*k-1]) > 0.5
      meas tran tchange when v(odd)=half cross=1 td=$&th
      if tchange - th < hold_slack
        let hold_slack = tchange - th
      end
    end
  end
  let k = k + 2
end
set errors_value = "$&errors"
set compared_value = "$&compared"
set setup_slack_value = "$&setup_slack"
set hold_slack_value = "$&hold_slack"
set split_delay_value = "$&split_delay_ps"
set split_skew_rise_value = "$&split_skew_rise_ps"
set split_skew_fall_value = "$&split_skew_fall_ps"
set divider_delay_value = "$&divider_delay_ps"
set energy_value = "$&retime_energy_pj_bit"

* setup and hold of the flop by bisection, each data direction
* Pass means q reaches the new value with clock-to-q within 10 % of its value
* for data that arrives 400 ps early. Nine halvings of 450 ps give 0.9 ps. The
* data-to-clock time is read at the flop pins in the last passing run. Results
* are kept in shell variables because each transient starts a new plot.
let trial = 0
while trial < 4
  let direction = 1 - (trial - 2*floor(trial/2))
  let testmode = floor(trial/2)
  alterparam rising = $&direction
  alterparam mode = 0
  alterparam tsu = 400p
  alterparam thold = 400p
  reset
  tran 5p 3.4n
  let half = v(vdd2)[0]/2
  meas tran tc when v(clk2)=half rise=2
  if direction > 0.5
    meas tran tq when v(qtest)=half rise=1 td=$&tc
  else
    meas tran tq when v(qtest)=half fall=1 td=$&tc
  end
  let nominal = tq - tc
  if testmode < 0.5
    if direction > 0.5
      set clock_to_q_rise_value = "$&nominal"
    else
      set clock_to_q_fall_value = "$&nominal"
    end
  end
  let low = -150e-12
  let high = 300e-12
  let iteration = 0
  while iteration < 9
    let middle = (low + high)/2
    if testmode < 0.5
      alterparam tsu = $&middle
    else
      alterparam mode = 1
      alterparam thold = $&middle
    end
    reset
    tran 5p 3.4n
    meas tran tc when v(clk2)=half rise=2
    meas tran vend find v(qtest) at=3.35e-9
    let pass = 0
    if direction > 0.5
      if vend > half
        meas tran tq when v(qtest)=half rise=1 td=$&tc
        let pass = (tq - tc) <= 1.1*nominal
      end
    else
      if vend < half
        meas tran tq when v(qtest)=half fall=1 td=$&tc
        let pass = (tq - tc) <= 1.1*nominal
      end
    end
    if pass > 0.5
      let high = middle
      if testmode < 0.5
        meas tran tdata when v(dtest)=half cross=1 td=1.5e-9
        let point = tc - tdata
        set point_value = "$&point"
      else
        meas tran tdata when v(dtest)=half cross=2 td=1.5e-9
        let point = tdata - tc
        set point_value = "$&point"
      end
    else
      let low = middle
    end
    let iteration = iteration + 1
  end
  if trial < 0.5
    set setup_rise_value = $point_value
  end
  if abs(trial - 1) < 0.5
    set setup_fall_value = $point_value
  end
  if abs(trial - 2) < 0.5
    set hold_rise_value = $point_value
  end
  if trial > 2.5
    set hold_fall_value = $point_value
  end
  let trial = trial + 1
end

let setup_rise_ps = $setup_rise_value*1e12
let setup_fall_ps = $setup_fall_value*1e12
let hold_rise_ps = $hold_rise_value*1e12
let hold_fall_ps = $hold_fall_value*1e12
let setup_ps = setup_rise_ps
if setup_fall_ps > setup_ps
  let setup_ps = setup_fall_ps
end
let hold_ps = hold_rise_ps
if hold_fall_ps > hold_ps
  let hold_ps = hold_fall_ps
end
let aperture_ps = setup_ps + hold_ps
let clock_to_q_rise_ps = $clock_to_q_rise_value*1e12
let clock_to_q_fall_ps = $clock_to_q_fall_value*1e12
let clock_to_q_ps = clock_to_q_rise_ps
if clock_to_q_fall_ps > clock_to_q_ps
  let clock_to_q_ps = clock_to_q_fall_ps
end
let deserialiser_setup_slack_ps = $setup_slack_value*1e12 - setup_ps
let deserialiser_hold_slack_ps = $hold_slack_value*1e12 - hold_ps
let retime_errors = $errors_value
let bits_compared = $compared_value
let split_delay_ps = $split_delay_value
let split_skew_rise_ps = $split_skew_rise_value
let split_skew_fall_ps = $split_skew_fall_value
let divider_delay_ps = $divider_delay_value
let retime_energy_pj_bit = $energy_value

echo retime_errors = $&retime_errors
echo bits_compared = $&bits_compared
echo setup_ps = $&setup_ps
echo hold_ps = $&hold_ps
echo setup_rise_ps = $&setup_rise_ps
echo setup_fall_ps = $&setup_fall_ps
echo hold_rise_ps = $&hold_rise_ps
echo hold_fall_ps = $&hold_fall_ps
echo setup_plus_hold_ps = $&aperture_ps
echo clock_to_q_ps = $&clock_to_q_ps
echo clock_to_q_rise_ps = $&clock_to_q_rise_ps
echo clock_to_q_fall_ps = $&clock_to_q_fall_ps
echo deserialiser_setup_slack_ps = $&deserialiser_setup_slack_ps
echo deserialiser_hold_slack_ps = $&deserialiser_hold_slack_ps
echo split_delay_ps = $&split_delay_ps
echo split_skew_rise_ps = $&split_skew_rise_ps
echo split_skew_fall_ps = $&split_skew_fall_ps
echo divider_delay_ps = $&divider_delay_ps
echo retime_energy_pj_bit = $&retime_energy_pj_bit
.endc

.end
