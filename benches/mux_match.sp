* ==============================================================================
* mux_match.sp           Clock launch delay against the serialiser, enable and runts
* ==============================================================================
.include ../blocks/tx/mux_match.sp
.include ../blocks/tx/serialiser.sp
.include ../blocks/tx/predriver.sp
.include ../blocks/tx/hbridge.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param ui     = 833.333p
.param tstart = 0.2n
.param tedge  = 50p
.param rsrc   = 200
.param t0     = {tstart + tedge/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vmm   vdd_mm  0 {vdd}
Vdrv  vdd_drv 0 {vdd}
Vbrg  vdd_brg 0 {vdd}
Vser  vdd_ser 0 {vdd}
Vshrt mode    0 0
Rmode mode    short 1k                      ; mode pin driver, as in the lane

* ------------------------------------------------------------------------------
* Clock and enable
* ------------------------------------------------------------------------------
* Cycle n of in is high from t0 + 2n ui to t0 + (2n+1) ui. en moves on a
* falling edge of in (cycles 4 and 56), mid-high (12), on a rising edge (16),
* 10 ps before (24), 5 ps after (28) and 3 ps after (36) a falling edge, and
* mid-low (40).

VIN   src_in 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {ui-tedge} {2*ui})
RIN   src_in in {rsrc}
VEN   src_en 0 PWL(0 0
+ {t0+9*ui-tedge/2}        0      {t0+9*ui+tedge/2}        {vdd}
+ {t0+24.5*ui-tedge/2}     {vdd}  {t0+24.5*ui+tedge/2}     0
+ {t0+32*ui-tedge/2}       0      {t0+32*ui+tedge/2}       {vdd}
+ {t0+49*ui-10p-tedge/2}   {vdd}  {t0+49*ui-10p+tedge/2}   0
+ {t0+57*ui+5p-tedge/2}    0      {t0+57*ui+5p+tedge/2}    {vdd}
+ {t0+73*ui+3p-tedge/2}    {vdd}  {t0+73*ui+3p+tedge/2}    0
+ {t0+81.5*ui-tedge/2}     0      {t0+81.5*ui+tedge/2}     {vdd}
+ {t0+113*ui-1p-tedge/2}   {vdd}  {t0+113*ui-1p+tedge/2}   0)
REN   src_en en {rsrc}

* ------------------------------------------------------------------------------
* Launch stage into the transmit chain
* ------------------------------------------------------------------------------
* Same load as the serialiser bench, with a lumped transmit coil standing in
* for the channel model.

XDUT  in en out vdd_mm 0 mux_match
XCW1  out 0 cparasitic c=3f                  ; 30 um to the predriver
XPRE  out short pa na pb nb vdd_drv 0 predriver
XHB   pa na pb nb short coil_a coil_b vdd_brg 0 hbridge
RCL   coil_a cl1 6
LCL   cl1 coil_b 3.4n
CCA   coil_a 0 100f
CCB   coil_b 0 100f

* ------------------------------------------------------------------------------
* Serialiser reference
* ------------------------------------------------------------------------------
* The serialiser sends the fixed word 1010 on its own phases and its own
* transmit chain, so its output toggles every UI and gives its phase-to-output
* delay at this corner, read the same way as that of the launch stage.

VP0   sp0 0 PULSE(0 {vdd} {tstart+0*ui} {tedge} {tedge} {2*ui-tedge} {4*ui})
VP1   sp1 0 PULSE(0 {vdd} {tstart+1*ui} {tedge} {tedge} {2*ui-tedge} {4*ui})
VP2   sp2 0 PULSE(0 {vdd} {tstart+2*ui} {tedge} {tedge} {2*ui-tedge} {4*ui})
VP3   sp3 0 PULSE(0 {vdd} {tstart+3*ui} {tedge} {tedge} {2*ui-tedge} {4*ui})
RP0   sp0 ph0   {rsrc}
RP1   sp1 ph90  {rsrc}
RP2   sp2 ph180 {rsrc}
RP3   sp3 ph270 {rsrc}
RD0   vdd_ser d0 {rsrc}
RD1   0       d1 {rsrc}
RD2   vdd_ser d2 {rsrc}
RD3   0       d3 {rsrc}

XSER  d0 d1 d2 d3 ph0 ph90 ph180 ph270 sout vdd_ser 0 serialiser
XCW2  sout 0 cparasitic c=3f
XPRS  sout short spa sna spb snb vdd_drv 0 predriver
XHBS  spa sna spb snb short scoil_a scoil_b vdd_brg 0 hbridge
RCLS  scoil_a scl1 6
LCLS  scl1 scoil_b 3.4n
CCAS  scoil_a 0 100f
CCBS  scoil_b 0 100f

.tran 2p 102.5n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Cycles 42 to 55 are steadily enabled and give delay, duty cycle and energy,
* and the serialiser's delay over the same time. In cycle c the serialiser
* rises in window 2c+1 and falls in window 2c+2.
* Cycles far from an en change must pass (on) or stay at 0 (off); the others
* may go either way but must never make a runt. Cycle 0 is not judged,
* because the flop holds its power-up state until the first falling edge.

.control
set noaskquit
run

let vsup  = v(vdd_mm)[0]
let vh    = 0.5*vsup
let ui    = 833.333p
let t0    = 0.2n + 25p

* delay, width and energy over the steady cycles
let nc    = 0
let sumr  = 0
let sumf  = 0
let sumw  = 0
let sumsr = 0
let sumsf = 0
let c = 42
while c < 56
  let tw = t0 + (2*c - 0.3)*ui
  meas tran tir when v(in)=$&vh  rise=1 td=$&tw > /dev/null
  meas tran tor when v(out)=$&vh rise=1 td=$&tw > /dev/null
  let tw = t0 + (2*c + 0.7)*ui
  meas tran tif when v(in)=$&vh  fall=1 td=$&tw > /dev/null
  meas tran tof when v(out)=$&vh fall=1 td=$&tw > /dev/null
  if c eq 2*floor(c/2)
    set rphase = ph90
    set fphase = ph180
  else
    set rphase = ph270
    set fphase = ph0
  end
  meas tran tpr when v($rphase)=$&vh rise=1 td=$&tw > /dev/null
  meas tran tsr when v(sout)=$&vh    rise=1 td=$&tw > /dev/null
  let tw = t0 + (2*c + 1.7)*ui
  meas tran tpf when v($fphase)=$&vh rise=1 td=$&tw > /dev/null
  meas tran tsf when v(sout)=$&vh    fall=1 td=$&tw > /dev/null
  let sumr  = sumr + tor - tir
  let sumf  = sumf + tof - tif
  let sumw  = sumw + tof - tor
  let sumsr = sumsr + tsr - tpr
  let sumsf = sumsf + tsf - tpf
  let nc    = nc + 1
  let c     = c + 1
end
let ta   = t0 + (2*42 - 0.5)*ui
let tz   = t0 + (2*56 - 0.5)*ui
let psup = -v(vdd_mm)*i(vmm)
meas tran esup integ psup from=$&ta to=$&tz > /dev/null

* every pulse at out
let s50  = v(out) gt vh
let s20  = v(out) gt 0.2*vsup
let s80  = v(out) gt 0.8*vsup
let npt  = length(s50)
let d50  = s50[1,npt-1] - s50[0,npt-2]
let d20  = s20[1,npt-1] - s20[0,npt-2]
let d80  = s80[1,npt-1] - s80[0,npt-2]
let n50  = length(d50)*mean(d50 gt 0)
let n20  = length(d20)*mean(d20 gt 0)
let n80  = length(d80)*mean(d80 gt 0)
let runts = n20 - n80
let wmin = 10*ui
let j = 1
while j <= n50
  meas tran tpr when v(out)=$&vh rise=$&j > /dev/null
  meas tran tpf when v(out)=$&vh fall=$&j > /dev/null
  let w = tpf - tpr
  if w < wmin
    let wmin = w
  end
  if w < 0.8*ui
    let runts = runts + 1
  end
  let j = j + 1
end

* cycles that must pass and cycles that must stay off
compose oncyc  values 7 8 9 10 11 12 17 18 19 20 21 22 23 24 31 32 33 34 35 36 42 43 44 50 55 56
compose offcyc values 1 2 3 4 13 14 15 16 26 27 28 39 40 41 58 59 60
let errors = 0
let shift  = 0.5*(sumr + sumf)/nc
let j = 0
while j < length(oncyc)
  let ts = t0 + (2*oncyc[j] + 0.5)*ui + shift
  meas tran vs find v(out) at=$&ts > /dev/null
  if vs lt vh
    let errors = errors + 1
  end
  let j = j + 1
end
let j = 0
while j < length(offcyc)
  let ts = t0 + (2*offcyc[j] + 0.5)*ui + shift
  meas tran vs find v(out) at=$&ts > /dev/null
  if vs gt vh
    let errors = errors + 1
  end
  let j = j + 1
end

let mux_match_delay_rise_ps   = 1e12*sumr/nc
let mux_match_delay_fall_ps   = 1e12*sumf/nc
let serialiser_delay_rise_ps  = 1e12*sumsr/nc
let serialiser_delay_fall_ps  = 1e12*sumsf/nc
let mux_match_mismatch_rise_ps = mux_match_delay_rise_ps - serialiser_delay_rise_ps
let mux_match_mismatch_fall_ps = mux_match_delay_fall_ps - serialiser_delay_fall_ps
let mux_match_min_pulse_ui    = wmin/ui
let mux_match_duty_pct        = 100*sumw/nc/(2*ui)
let mux_match_energy_pj_cycle = 1e12*esup/nc
let mux_match_pulses          = n50
let mux_match_errors          = errors
let mux_match_runts           = runts
print mux_match_delay_rise_ps
print mux_match_delay_fall_ps
print serialiser_delay_rise_ps
print serialiser_delay_fall_ps
print mux_match_mismatch_rise_ps
print mux_match_mismatch_fall_ps
print mux_match_min_pulse_ui
print mux_match_duty_pct
print mux_match_energy_pj_cycle
print mux_match_pulses
print mux_match_errors
print mux_match_runts
.endc

.end
