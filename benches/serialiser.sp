* ==============================================================================
* serialiser.sp          Serialiser timing, jitter and energy into the predriver
* ==============================================================================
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

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The serialiser has its own supply so its energy is read alone.

Vser  vdd_ser 0 {vdd}
Vdrv  vdd_drv 0 {vdd}
Vbrg  vdd_brg 0 {vdd}
Vshrt mode    0 0
Rmode mode    short 1k                      ; mode pin driver, as in the lane

* ------------------------------------------------------------------------------
* Phases, 300 MHz, ph0 first rises at tstart
* ------------------------------------------------------------------------------

VP0   sp0 0 PULSE(0 {vdd} {tstart+0*ui} {tedge} {tedge} {2*ui-tedge} {4*ui})
VP1   sp1 0 PULSE(0 {vdd} {tstart+1*ui} {tedge} {tedge} {2*ui-tedge} {4*ui})
VP2   sp2 0 PULSE(0 {vdd} {tstart+2*ui} {tedge} {tedge} {2*ui-tedge} {4*ui})
VP3   sp3 0 PULSE(0 {vdd} {tstart+3*ui} {tedge} {tedge} {2*ui-tedge} {4*ui})
RP0   sp0 ph0   {rsrc}
RP1   sp1 ph90  {rsrc}
RP2   sp2 ph180 {rsrc}
RP3   sp3 ph270 {rsrc}

* ------------------------------------------------------------------------------
* Data, 33 words
* ------------------------------------------------------------------------------
* Word 0 is 1010 for settling, words 1 to 32 carry 128 bits of PRBS7
* (x^7 + x^6 + 1, seed all ones) with bit 4w+k on d_k. All four bits change
* together tword after ph0 rises, as the logic's word stage drives them, and
* every d_k changes at least 12 times.

.param tword = 250p

VD0  src_d0 0 PWL(0 {vdd} {3.5583n+tword-25p} {vdd} {3.5583n+tword+25p} 0
+ {13.5583n+tword-25p} 0 {13.5583n+tword+25p} {vdd}
+ {16.8917n+tword-25p} {vdd} {16.8917n+tword+25p} 0
+ {20.2250n+tword-25p} 0 {20.2250n+tword+25p} {vdd}
+ {26.8917n+tword-25p} {vdd} {26.8917n+tword+25p} 0
+ {33.5583n+tword-25p} 0 {33.5583n+tword+25p} {vdd}
+ {43.5583n+tword-25p} {vdd} {43.5583n+tword+25p} 0
+ {46.8916n+tword-25p} 0 {46.8916n+tword+25p} {vdd}
+ {50.2250n+tword-25p} {vdd} {50.2250n+tword+25p} 0
+ {53.5583n+tword-25p} 0 {53.5583n+tword+25p} {vdd}
+ {56.8916n+tword-25p} {vdd} {56.8916n+tword+25p} 0
+ {63.5583n+tword-25p} 0 {63.5583n+tword+25p} {vdd}
+ {80.2250n+tword-25p} {vdd} {80.2250n+tword+25p} 0
+ {83.5583n+tword-25p} 0 {83.5583n+tword+25p} {vdd}
+ {86.8916n+tword-25p} {vdd} {86.8916n+tword+25p} 0
+ {100.2250n+tword-25p} 0 {100.2250n+tword+25p} {vdd}
+ )
VD1  src_d1 0 PWL(0 0 {13.5583n+tword-25p} 0 {13.5583n+tword+25p} {vdd}
+ {16.8917n+tword-25p} {vdd} {16.8917n+tword+25p} 0
+ {23.5583n+tword-25p} 0 {23.5583n+tword+25p} {vdd}
+ {26.8917n+tword-25p} {vdd} {26.8917n+tword+25p} 0
+ {33.5583n+tword-25p} 0 {33.5583n+tword+25p} {vdd}
+ {40.2250n+tword-25p} {vdd} {40.2250n+tword+25p} 0
+ {43.5583n+tword-25p} 0 {43.5583n+tword+25p} {vdd}
+ {50.2250n+tword-25p} {vdd} {50.2250n+tword+25p} 0
+ {53.5583n+tword-25p} 0 {53.5583n+tword+25p} {vdd}
+ {56.8916n+tword-25p} {vdd} {56.8916n+tword+25p} 0
+ {60.2250n+tword-25p} 0 {60.2250n+tword+25p} {vdd}
+ {66.8916n+tword-25p} {vdd} {66.8916n+tword+25p} 0
+ {70.2250n+tword-25p} 0 {70.2250n+tword+25p} {vdd}
+ {83.5583n+tword-25p} {vdd} {83.5583n+tword+25p} 0
+ {86.8916n+tword-25p} 0 {86.8916n+tword+25p} {vdd}
+ {93.5583n+tword-25p} {vdd} {93.5583n+tword+25p} 0
+ {103.5583n+tword-25p} 0 {103.5583n+tword+25p} {vdd}
+ )
VD2  src_d2 0 PWL(0 {vdd} {3.5583n+tword-25p} {vdd} {3.5583n+tword+25p} 0
+ {6.8917n+tword-25p} 0 {6.8917n+tword+25p} {vdd}
+ {10.2250n+tword-25p} {vdd} {10.2250n+tword+25p} 0
+ {16.8917n+tword-25p} 0 {16.8917n+tword+25p} {vdd}
+ {20.2250n+tword-25p} {vdd} {20.2250n+tword+25p} 0
+ {23.5583n+tword-25p} 0 {23.5583n+tword+25p} {vdd}
+ {33.5583n+tword-25p} {vdd} {33.5583n+tword+25p} 0
+ {36.8917n+tword-25p} 0 {36.8917n+tword+25p} {vdd}
+ {46.8916n+tword-25p} {vdd} {46.8916n+tword+25p} 0
+ {53.5583n+tword-25p} 0 {53.5583n+tword+25p} {vdd}
+ {60.2250n+tword-25p} {vdd} {60.2250n+tword+25p} 0
+ {66.8916n+tword-25p} 0 {66.8916n+tword+25p} {vdd}
+ {70.2250n+tword-25p} {vdd} {70.2250n+tword+25p} 0
+ {73.5583n+tword-25p} 0 {73.5583n+tword+25p} {vdd}
+ {76.8916n+tword-25p} {vdd} {76.8916n+tword+25p} 0
+ {80.2250n+tword-25p} 0 {80.2250n+tword+25p} {vdd}
+ {83.5583n+tword-25p} {vdd} {83.5583n+tword+25p} 0
+ {86.8916n+tword-25p} 0 {86.8916n+tword+25p} {vdd}
+ )
VD3  src_d3 0 PWL(0 0 {23.5583n+tword-25p} 0 {23.5583n+tword+25p} {vdd}
+ {26.8917n+tword-25p} {vdd} {26.8917n+tword+25p} 0
+ {43.5583n+tword-25p} 0 {43.5583n+tword+25p} {vdd}
+ {50.2250n+tword-25p} {vdd} {50.2250n+tword+25p} 0
+ {63.5583n+tword-25p} 0 {63.5583n+tword+25p} {vdd}
+ {66.8916n+tword-25p} {vdd} {66.8916n+tword+25p} 0
+ {70.2250n+tword-25p} 0 {70.2250n+tword+25p} {vdd}
+ {73.5583n+tword-25p} {vdd} {73.5583n+tword+25p} 0
+ {83.5583n+tword-25p} 0 {83.5583n+tword+25p} {vdd}
+ {96.8916n+tword-25p} {vdd} {96.8916n+tword+25p} 0
+ {103.5583n+tword-25p} 0 {103.5583n+tword+25p} {vdd}
+ {106.8916n+tword-25p} {vdd} {106.8916n+tword+25p} 0
+ )
RD0   src_d0 d0 {rsrc}
RD1   src_d1 d1 {rsrc}
RD2   src_d2 d2 {rsrc}
RD3   src_d3 d3 {rsrc}

* ------------------------------------------------------------------------------
* Serialiser into the transmit chain
* ------------------------------------------------------------------------------
* A lumped transmit coil (series R and L, 100 fF to substrate per terminal)
* stands in for the channel model.

XDUT  d0 d1 d2 d3 ph0 ph90 ph180 ph270 out vdd_ser 0 serialiser
XCW1  out 0 cparasitic c=3f                  ; 30 um to the predriver
XPRE  out short pa na pb nb vdd_drv 0 predriver
XHB   pa na pb nb short coil_a coil_b vdd_brg 0 hbridge
RCL   coil_a cl1 6
LCL   cl1 coil_b 3.4n
CCA   coil_a 0 100f
CCB   coil_b 0 100f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Window k opens at tstart + tedge/2 + k*ui, when phase k mod 4 crosses half
* supply at its source, and bit 4w+k leaves in window 4w+k+1. Crossing offsets
* against that grid give the delay, the jitter and the duty-cycle distortion;
* bits are sampled at mid-UI plus the mean delay. The word then changes at
* 100 and 400 ps after ph0, and the bits are counted again at that delay.

.control
set noaskquit
compose bits values 1 0 1 0 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
compose instants values 250p 100p 400p
let ui     = 833.333p
let t0     = 0.2n + 25p
let first  = 4
let nbits  = length(bits)

let run = 0
while run < 3
  let tw = instants[run]
  alterparam tword = $&tw
  reset
  tran 2p 112n
  let vsup = v(vdd_ser)[0]
  let vh   = 0.5*vsup

  if run eq 0
    let nrise  = 0
    let nfall  = 0
    let sumr   = 0
    let sumf   = 0
    let sumpr  = 0
    let sumpf  = 0
    let offmax = -1
    let offmin = 1
    let trmax  = 0
    let tfmax  = 0
    let late   = 0
    let glitch = 0

    let i = first
    while i < nbits
      let tb = t0 + (i + 1)*ui
      let tx = tb - 0.3*ui
      let k  = i + 1 - 4*floor((i + 1)/4)
      if k eq 0
        set phase = ph0
      end
      if k eq 1
        set phase = ph90
      end
      if k eq 2
        set phase = ph180
      end
      if k eq 3
        set phase = ph270
      end
      meas tran tph when v($phase)=$&vh rise=1 td=$&tx > /dev/null
      if bits[i] eq bits[i-1]
        let tg0 = tb
        let tg1 = tb + 0.5*ui
        if bits[i] eq 1
          meas tran vx min v(out) from=$&tg0 to=$&tg1 > /dev/null
          let dip = vsup - vx
        else
          meas tran vx max v(out) from=$&tg0 to=$&tg1 > /dev/null
          let dip = vx
        end
        if dip > glitch
          let glitch = dip
        end
      else
        let lo = 0.1*vsup
        let hi = 0.9*vsup
        if bits[i] eq 1
          meas tran tc when v(out)=$&vh rise=1 td=$&tx > /dev/null
          meas tran ta when v(out)=$&lo rise=1 td=$&tx > /dev/null
          meas tran tz when v(out)=$&hi rise=1 td=$&tx > /dev/null
          let nrise = nrise + 1
          let sumr  = sumr + tc - tb
          let sumpr = sumpr + tc - tph
          if tz - ta > trmax
            let trmax = tz - ta
          end
        else
          meas tran tc when v(out)=$&vh fall=1 td=$&tx > /dev/null
          meas tran ta when v(out)=$&hi fall=1 td=$&tx > /dev/null
          meas tran tz when v(out)=$&lo fall=1 td=$&tx > /dev/null
          let nfall = nfall + 1
          let sumf  = sumf + tc - tb
          let sumpf = sumpf + tc - tph
          if tz - ta > tfmax
            let tfmax = tz - ta
          end
        end
        let off = tc - tb
        if off > 0.7*ui
          let late = late + 1
        end
        if off > offmax
          let offmax = off
        end
        if off < offmin
          let offmin = off
        end
      end
      let i = i + 1
    end

    let offr  = sumr/nrise
    let offf  = sumf/nfall
    let shift = 0.5*(offr + offf)
    set shift_value = "$&shift"

    let ta   = t0 + (first + 1)*ui
    let tz   = t0 + (nbits + 1)*ui
    let psup = -v(vdd_ser)*i(vser)
    let pph  = -v(sp0)*i(vp0) - v(sp1)*i(vp1) - v(sp2)*i(vp2) - v(sp3)*i(vp3)
    meas tran esup integ psup from=$&ta to=$&tz > /dev/null
    meas tran eph  integ pph  from=$&ta to=$&tz > /dev/null

    let serialiser_delay_rise_ps       = 1e12*sumpr/nrise
    let serialiser_delay_fall_ps       = 1e12*sumpf/nfall
    let serialiser_rise_time_ps        = 1e12*trmax
    let serialiser_fall_time_ps        = 1e12*tfmax
    let serialiser_ddj_ps              = 1e12*(offmax - offmin)
    let serialiser_dcd_ps              = 1e12*abs(offr - offf)
    let serialiser_glitch_mv           = 1e3*glitch
    let serialiser_energy_pj_bit       = 1e12*esup/(nbits - first)
    let serialiser_phase_energy_pj_bit = 1e12*eph/(nbits - first)
    let serialiser_edges               = nrise + nfall
    let serialiser_late_edges          = late
    let serialiser_word_latency_ui     = 1 + shift/ui
    print serialiser_delay_rise_ps
    print serialiser_delay_fall_ps
    print serialiser_rise_time_ps
    print serialiser_fall_time_ps
    print serialiser_ddj_ps
    print serialiser_dcd_ps
    print serialiser_glitch_mv
    print serialiser_energy_pj_bit
    print serialiser_phase_energy_pj_bit
    print serialiser_edges
    print serialiser_late_edges
    print serialiser_word_latency_ui
  end

  let shift  = $shift_value
  let errors = 0
  let i = first
  while i < nbits
    let ts = t0 + (i + 1.5)*ui + shift
    meas tran vs find v(out) at=$&ts > /dev/null
    if (vs gt vh) ne (bits[i] eq 1)
      let errors = errors + 1
    end
    let i = i + 1
  end
  if run eq 0
    let serialiser_errors = errors
    print serialiser_errors
  end
  if run eq 1
    let serialiser_errors_100ps = errors
    print serialiser_errors_100ps
  end
  if run eq 2
    let serialiser_errors_400ps = errors
    print serialiser_errors_400ps
  end
  let run = run + 1
end
.endc

.end
