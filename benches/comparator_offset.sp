* comparator_offset: trip-point centre of the receive comparator after its trim
* ==============================================================================
* comparator_offset.sp   Comparator offset after the cal-mode trim
* ==============================================================================

.include ../blocks/rx/coil_bias.sp
.include ../blocks/rx/comparator.sp

.csparam vdd = {vdd}
.save v(out) v(rx_a) v(rx_b)

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vcmp  vcmp  0  {vdd}
Vrx   vrx   0  {vdd}
Vhigh high  0  {vdd}

* ------------------------------------------------------------------------------
* Control pins
* ------------------------------------------------------------------------------
* The control section rewrites these sources while the run is paused, each
* change a 100 ps ramp. Threshold code 20 (010100), the middle of the working
* codes, is tied.

Vcal  cal_drive  0  pwl(0 {vdd})
Vos4  os4_drive  0  pwl(0 0)
Vos3  os3_drive  0  pwl(0 0)
Vos2  os2_drive  0  pwl(0 0)
Vos1  os1_drive  0  pwl(0 0)
Vos0  os0_drive  0  pwl(0 0)
Rcal  cal_drive  cal  100
Ros4  os4_drive  os4  100
Ros3  os3_drive  os3  100
Ros2  os2_drive  os2  100
Ros1  os1_drive  os1  100
Ros0  os0_drive  os0  100

* ------------------------------------------------------------------------------
* Induced voltage
* ------------------------------------------------------------------------------
* One pulse every 10.8 ns slot: a raised-cosine lobe of 300 ps (150 ps at
* half height), then a raised-cosine tail of -6.25 % over 4.8 ns that returns
* the lobe's area, as M di/dt does. Both are drawn in 50 ps and 400 ps steps,
* which keep the area and the half-height width and cut the time points. A
* lobe left with net area drives the AC-coupled front end into a slow
* recovery.
*
* The tail is long and shallow because the front end passes a short tail to
* the detectors after the hold-off has ended. A 100 mV lobe with this tail
* leaves at most -62 mV at the detectors at slow against a peak of 172 mV
* (-30 against 119 for 40 mV at fast). A tail of -25 % over 1.2 ns left
* -94 mV at slow and -72 at fast, and one of -50 % over 600 ps -90 and -81,
* and then a lobe of 1.25 times the trip point was reset by its own tail. The
* front end still carries 22 mV of this tail 6 ns after the lobe at slow and
* under 1 mV at the end of the slot. In shorter slots a test that followed a
* lobe of the other sign (a preset) tripped up to 30 mV later than one that
* followed lobes of its own sign, which moved the centre. The gain of Eemf
* sets the slot's lobe in volts.

Vshape shape 0 pwl(
+  0      0        100p   0        150p   0.2500   200p   0.7500   250p   1
+  300p   0.7500   350p   0.2500   400p   0        800p  -0.0042   1200p -0.0156
+  1600p -0.0312   2000p -0.0469   2400p -0.0583   2800p -0.0625   3200p -0.0583
+  3600p -0.0469   4000p -0.0313   4400p -0.0156   4800p -0.0042   5200p  0
+  10800p 0
+ ) r=0
Rshape shape  0     1k
Eemf   emf    rx_b  shape 0  0

* ------------------------------------------------------------------------------
* Receive coil
* ------------------------------------------------------------------------------
* The 40 um pair's receive coil at tt: 6.12 ohm, 0.582 ohm parallel 13.3 pH,
* 3.402 nH, 134 fF a terminal.

Lcoil  emf    c2    3.402n
Rskin  c2     c1    0.582
Lskin  c2     c1    13.3p
Rcoil  c1     rx_a  6.12
Cta    rx_a   0     134f
Ctb    rx_b   0     134f

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------

XBIAS high rx_a rx_b vmid vrx 0 coil_bias
XCMP  rx_a rx_b high cal 0  os4 os3 os2 os1 os0  0 high 0 high 0 0  out vcmp 0 comparator
XCWA  rx_a 0 cparasitic c=3f                                ; 30 um coil to input
XCWB  rx_b 0 cparasitic c=3f
XCL   out  0 cparasitic c=10f                               ; deskew input and wire

* The run starts in cal mode, where the latch rests with q low. Solving the
* operating point from that state avoids a failed transient operating point
* seen in two fast mismatch samples.
.nodeset v(xcmp.q)=0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* One transient carries the whole sample, paused at the end of every slot.
* A cal-mode read spans two slots, because within an LSB of the balance the
* cal readout takes up to 10 ns at slow to settle (the logic reads after 16
* word clocks). Each trip search halves 0 to 256 mV of induced voltage 8
* times (1 mV).

let slot       = 10.8n
let cal_slot   = 2*slot
let cal_slots  = 8
let lead       = 100p
let ramp       = 100p
let low_level  = 0.2*vdd
let high_level = 0.8*vdd
let span       = 0.256
let halvings   = 8
let max_slots  = 40
let run_end    = cal_slots*cal_slot + (max_slots - cal_slots)*slot
let slot_index = 0
let faults     = 0

* ------------------------------------------------------------------------------
* Offset search in cal mode
* ------------------------------------------------------------------------------
* Slot 0 reads the sign at code 0 and slots 1 to 4 try magnitude bits 3 to 0.
* Slots 5 and 6 then set +15 and -15 steps, which must steer out high and
* low, so a trim turned the wrong way or a cal mode that holds the latch
* fails here. A read is the level over the last 0.6 ns of its slot, which
* must be steady. Slot 7 leaves cal mode with the code found and carries no
* lobe, so the thresholds come up before the first trip test.

let pin_volts = vector(5)*0
let sign_bit  = 0
let magnitude = 0
let s0        = 0
let ends_ok   = 1
while slot_index lt cal_slots
  let slot_start = slot_index*cal_slot
  let slot_end   = slot_start + cal_slot
  let ramp_start = slot_start + lead
  let ramp_end   = ramp_start + ramp
  let b          = 4 - slot_index

  * code for this slot
  let code_sign  = sign_bit
  let code_size  = magnitude
  if slot_index gt 0
    if slot_index lt 5
      let code_size = magnitude + 2^b
    end
  end
  if slot_index eq 5
    let code_sign = 1
    let code_size = 15
  end
  if slot_index eq 6
    let code_sign = 0
    let code_size = 15
  end
  if slot_index eq 7
    alter @vcal[pwl] = [ 0 $&vdd $&ramp_start $&vdd $&ramp_end 0 ]
  end

  * pin ramps
  let k = 0
  while k lt 5
    let target = vdd*(floor(code_size/2^k) - 2*floor(code_size/2^(k + 1)))
    if k eq 4
      let target = vdd*code_sign
    end
    let from = pin_volts[k]
    if target ne from
      alter @vos{$&k}[pwl] = [ 0 $&from $&ramp_start $&from $&ramp_end $&target ]
      let pin_volts[k] = target
    end
    let k = k + 1
  end

  * run to the end of the slot
  delete all
  stop when time > $&slot_end
  if slot_index eq 0
    tran 50p $&run_end
  else
    resume
  end

  * settled level
  let settled = time gt (slot_end - 0.6n)
  let top     = vecmax(v(out)*settled)
  let bottom  = vecmin(v(out) + 2*vdd*(1 - settled))
  let level   = bottom gt high_level
  if top gt low_level
    if bottom lt high_level
      let faults = faults + 1
      echo out not steady in slot $&slot_index
    end
  end

  * search steps
  if slot_index eq 0
    let s0       = level
    let sign_bit = 1 - s0
  end
  if slot_index gt 0
    if slot_index lt 5
      if level eq s0
        let magnitude = magnitude + 2^b
      end
    end
  end
  if slot_index eq 5
    if level ne 1
      let ends_ok = 0
    end
  end
  if slot_index eq 6
    if level ne 0
      let ends_ok = 0
    end
  end
  let latch      = level
  let slot_index = slot_index + 1
end
let cal_failed = magnitude eq 15
if ends_ok eq 0
  let faults = faults + 1
  echo the ends of the trim range do not steer out
end

* ------------------------------------------------------------------------------
* Trip points with hysteresis
* ------------------------------------------------------------------------------
* The set search needs the latch low and tries positive lobes, the reset
* search needs it high and tries negative ones. Each slot tests whichever
* search the latch state allows, so a lobe that flips the latch presets the
* other search. Once one search is done, a preset lobe of 1.125 times its
* flipping amplitude turns the latch for the other, and three presets missed
* in a row end the searches. A flip anywhere in the slot counts, and a flip
* that the tail undoes is counted in reflips. At slow a preset of 1.25 times
* was reset by its own tail in one mismatch sample whose reset trip point lay
* 13 mV below its set trip point.

let set_lower    = 0
let set_upper    = span
let set_halved   = 0
let set_ratio    = 0
let reset_lower  = 0
let reset_upper  = span
let reset_halved = 0
let reset_ratio  = 0
let reflips      = 0
let missed       = 0
let finished     = 0
while slot_index lt max_slots
  let slot_start = cal_slots*cal_slot + (slot_index - cal_slots)*slot
  let slot_end   = slot_start + slot

  * next lobe
  let testing    = 0
  let direction  = 1 - 2*latch
  if latch eq 0
    if set_halved lt halvings
      let testing   = 1
      let amplitude = (set_lower + set_upper)/2
    else
      let amplitude = 1.125*set_upper
    end
  else
    if reset_halved lt halvings
      let testing   = 1
      let amplitude = (reset_lower + reset_upper)/2
    else
      let amplitude = 1.125*reset_upper
    end
  end
  let gain = direction*amplitude
  alter @eemf[gain] = $&gain

  delete all
  stop when time > $&slot_end
  resume

  * state and any flip after the lobe starts
  let window  = time gt (slot_start + lead)
  let last    = length(time) - 1
  let now     = v(out)[last]
  let top     = vecmax(v(out)*window)
  let bottom  = vecmin(v(out) + 2*vdd*(1 - window))
  let before  = latch
  let latch   = now gt high_level
  if now gt low_level
    if now lt high_level
      let faults = faults + 1
      echo trip read undecided in slot $&slot_index
    end
  end
  if before eq 0
    let flipped = top gt high_level
  else
    let flipped = bottom lt low_level
  end
  if flipped
    if latch eq before
      let reflips = reflips + 1
    end
  end

  * search step, or a check of the preset
  if testing
    let vin  = v(rx_a) - v(rx_b)
    let peak = vecmax(direction*vin*window)
    if before eq 0
      let set_ratio  = peak/amplitude
      let set_halved = set_halved + 1
      if flipped
        let set_upper = amplitude
      else
        let set_lower = amplitude
      end
    else
      let reset_ratio  = peak/amplitude
      let reset_halved = reset_halved + 1
      if flipped
        let reset_upper = amplitude
      else
        let reset_lower = amplitude
      end
    end
  else
    if flipped
      let missed = 0
    else
      let missed = missed + 1
      let faults = faults + 1
      echo preset lobe missed in slot $&slot_index
    end
  end

  let slot_index = slot_index + 1
  if set_halved + reset_halved ge 2*halvings
    let finished = 1
    break
  end
  if missed ge 3
    break
  end
end

if finished eq 0
  let faults = faults + 1
  echo trip searches unfinished after $&max_slots slots
end
if set_upper ge span
  let faults = faults + 1
  echo no positive lobe within the span set the latch
end
if reset_upper ge span
  let faults = faults + 1
  echo no negative lobe within the span reset the latch
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Trip points are lobe peaks at the comparator input. A failed calibration
* or any undecided read leaves offset_mv out, so the sample fails.

let trim_code     = 16*sign_bit + magnitude
let trim_steps    = (2*sign_bit - 1)*magnitude
let set_trip_mv   = 1e3*set_ratio*(set_lower + set_upper)/2
let reset_trip_mv = -1e3*reset_ratio*(reset_lower + reset_upper)/2
let centre_mv     = (set_trip_mv + reset_trip_mv)/2
let offset_mv     = abs(centre_mv)
let slots         = slot_index
echo trim_code = $&trim_code
echo trim_steps = $&trim_steps
echo cal_failed = $&cal_failed
echo trim_ends_ok = $&ends_ok
echo set_trip_mv = $&set_trip_mv
echo reset_trip_mv = $&reset_trip_mv
echo centre_mv = $&centre_mv
echo reflips = $&reflips
echo slots = $&slots
echo faults = $&faults
if cal_failed + faults eq 0
  echo offset_mv = $&offset_mv
end
.endc

.end
