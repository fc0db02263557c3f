* comparator_offset: trip-point centre of the receive comparator after its trim
* ==============================================================================
* comparator_offset.sp   Comparator offset after the cal-mode trim
* ==============================================================================

.include ../blocks/rx/coil_bias.sp
.include ../blocks/rx/comparator.sp

.csparam vdd = {vdd}
.save v(out) v(rx_a) v(rx_b) v(xcmp.fep) v(xcmp.fen)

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
* change a 100 ps ramp. The run starts in cal mode at threshold code 0.

Vcal   cal_drive    0  pwl(0 {vdd})
Vshort short_drive  0  pwl(0 0)
Vos4   os4_drive    0  pwl(0 0)
Vos3   os3_drive    0  pwl(0 0)
Vos2   os2_drive    0  pwl(0 0)
Vos1   os1_drive    0  pwl(0 0)
Vos0   os0_drive    0  pwl(0 0)
Vth5   th5_drive    0  pwl(0 0)
Vth4   th4_drive    0  pwl(0 0)
Vth3   th3_drive    0  pwl(0 0)
Vth2   th2_drive    0  pwl(0 0)
Vth1   th1_drive    0  pwl(0 0)
Vth0   th0_drive    0  pwl(0 0)
Rcal   cal_drive    cal    100
Rshort short_drive  short  100
Ros4   os4_drive    os4    100
Ros3   os3_drive    os3    100
Ros2   os2_drive    os2    100
Ros1   os1_drive    os1    100
Ros0   os0_drive    os0    100
Rth5   th5_drive    th5    100
Rth4   th4_drive    th4    100
Rth3   th3_drive    th3    100
Rth2   th2_drive    th2    100
Rth1   th1_drive    th1    100
Rth0   th0_drive    th0    100

* ------------------------------------------------------------------------------
* Induced voltage
* ------------------------------------------------------------------------------
* The control section writes each trip slot's pulse into Vemf: a raised-cosine
* lobe of 300 ps (150 ps at half height), then a raised-cosine tail of -25 %
* over 1.2 ns that returns the lobe's area, as M di/dt does. A lobe left with
* net area would shift the AC-coupled front end by about 0.3 % of its height
* for tens of ns, one way in the set search and the other way in the reset
* search, which moves the centre.

Vemf   emf    rx_b  pwl(0 0)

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
XCMP  rx_a rx_b high cal short  os4 os3 os2 os1 os0  th5 th4 th3 th2 th1 th0  out vcmp 0 comparator
XCWA  rx_a 0 cparasitic c=3f                                ; 30 um coil to input
XCWB  rx_b 0 cparasitic c=3f
XCL   out  0 cparasitic c=10f                               ; deskew input and wire

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* One transient carries the whole sample, paused at the end of every slot.
* The trip points are halved 7 times from 0 to 128 mV of induced voltage
* (1 mV).
*
* The working threshold code is 12 (001100), the code that the comparator's
* transient and start-up benches use as inside the working codes of every
* corner. The centre is judged there because the two detectors' threshold
* DACs add their own mismatch at the working code, which the cal-mode reads
* at code 0 cannot see.
*
* A cal-mode read lasts 4.8 ns. A detector turns about 0.9 ns after a 38 mV
* step at the front end's outputs, so reads of 1.2 ns took wrong flip codes,
* while reads of 19.2 ns found the same codes as reads of 4.8 ns.

let slot        = 2.4n
let read_length = 4.8n
let lead        = 100p
let ramp        = 100p
let read_window = 0.3n
let low_level   = 0.2*vdd
let high_level  = 0.8*vdd
let half_level  = 0.5*vdd
let work_code   = 12
let span        = 0.128
let halvings    = 7
let cal_reads   = 12
let max_slots   = 30
let run_end     = cal_reads*read_length + (max_slots + 1)*slot
let slot_index  = 0
let slot_end    = 0
let faults      = 0
let pin_volts   = vector(13)*0
let pin_volts[0] = vdd

compose pulse_times  values 100p 150p 200p 250p 300p 350p 400p 600p 800p 1000p 1200p 1400p 1600p
compose pulse_sizes  values 0 0.25 0.75 1 0.75 0.25 0 0.0625 0.1875 0.25 0.1875 0.0625 0
let pulse_levels = pulse_sizes*(1 - 2*(pulse_times gt 400p))
let pulse_pairs = vector(28)*0

* ------------------------------------------------------------------------------
* Search state
* ------------------------------------------------------------------------------
* Phase 0 is the cal-mode search, read by read. Reads 0 to 4 search the set
* detector and 5 to 9 the reset detector, and reads 10 and 11 hold the trim
* at +15 and -15 steps to measure its range at the front end's outputs.
* Phase 1 is a quiet slot in normal mode at the trim found, and phase 2 the
* trip searches.

let phase        = 0
let read_index   = 0
let first        = 0
let code_sign    = 0
let code_size    = 0
let set_sign     = 0
let set_size     = 0
let reset_sign   = 0
let reset_size   = 0
let trim_sign    = 0
let trim_size    = 0
let cal_failed   = 0
let front_zero   = 0
let front_plus   = 0
let front_minus  = 0
let front_trim   = 0
let latch        = 0
let set_lower    = 0
let set_upper    = span
let set_halved   = 0
let set_ratio    = 0
let reset_lower  = 0
let reset_upper  = span
let reset_halved = 0
let reset_ratio  = 0
let gain_total   = 0
let gain_count   = 0
let finished     = 0
let missed       = 0
let reflips      = 0
let latest_move  = 0

while slot_index lt cal_reads + max_slots
  let slot_start = slot_end
  let slot_end   = slot_start + slot
  if phase eq 0
    let slot_end = slot_start + read_length
  end
  let ramp_start = slot_start + lead
  let ramp_end   = ramp_start + ramp

  * ----------------------------------------------------------------------------
  * Pin levels for this slot
  * ----------------------------------------------------------------------------

  let pin_target = vector(13)*0
  if phase eq 0
    let pin_target[0] = vdd
    let pin_target[1] = vdd*(read_index gt 4)
    let sign      = code_sign
    let size      = code_size
    let threshold = 0
  else
    let sign      = trim_sign
    let size      = trim_size
    let threshold = work_code
  end
  let pin_target[2] = vdd*sign
  let k = 0
  while k lt 4
    let pin_target[6 - k] = vdd*(floor(size/2^k) - 2*floor(size/2^(k + 1)))
    let k = k + 1
  end
  let k = 0
  while k lt 6
    let pin_target[12 - k] = vdd*(floor(threshold/2^k) - 2*floor(threshold/2^(k + 1)))
    let k = k + 1
  end

  let k = 0
  foreach pin cal short os4 os3 os2 os1 os0 th5 th4 th3 th2 th1 th0
    let from   = pin_volts[k]
    let target = pin_target[k]
    if target ne from
      alter @v{$pin}[pwl] = [ 0 $&from $&ramp_start $&from $&ramp_end $&target ]
      let pin_volts[k] = target
    end
    let k = k + 1
  end

  * ----------------------------------------------------------------------------
  * Lobe for this slot
  * ----------------------------------------------------------------------------
  * The set search needs the latch low and tries positive lobes, the reset
  * search needs it high and tries negative ones. Each slot tests whichever
  * search the latch allows, so a lobe that flips the latch presets the
  * other search. Once one search is done, a preset of 1.125 times its
  * flipping amplitude turns the latch for the other.

  let testing   = 0
  let amplitude = 0
  let direction = 1 - 2*latch
  if phase eq 2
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
  end
  if phase eq 2
    let k = 0
    while k lt 13
      let pulse_pairs[2*k + 2] = slot_start + pulse_times[k]
      let pulse_pairs[2*k + 3] = direction*amplitude*pulse_levels[k]
      let k = k + 1
    end
    alter @vemf[pwl] = [ $&pulse_pairs ]
  end

  delete all
  stop when time > $&slot_end
  if slot_index eq 0
    tran 50p $&run_end 0 200p
  else
    resume
  end
  let slot_index = slot_index + 1
  let settled    = time gt (slot_end - read_window)
  let front      = v(xcmp.fep) - v(xcmp.fen)
  let front_now  = mean(front*settled)/mean(settled)

  * ----------------------------------------------------------------------------
  * Cal-mode read
  * ----------------------------------------------------------------------------
  * The steps copy the logic's offset search: read at trim zero, take the
  * sign that turns the level, then approximate the magnitude from 8 down,
  * clearing a bit whose read has flipped. The result is the last magnitude
  * at which the level had not yet flipped, and the trim is the mean of the
  * set and reset detectors' results truncated toward zero, as in the
  * receive logic's centred function.

  if phase eq 0
    let top    = vecmax(v(out)*settled)
    let bottom = vecmin(v(out) + 2*vdd*(1 - settled))
    let level  = bottom gt high_level
    let step   = read_index - 5*(read_index gt 4)
    if read_index lt 10 & top gt low_level & bottom lt high_level
      let faults = faults + 1
      echo cal read not steady in read $&read_index
    end

    if read_index eq 0
      let front_zero = front_now
    end
    if step eq 0
      let first     = level
      let code_sign = 1 - level
      let code_size = 8
    end
    if step gt 0 & step lt 4
      let bit = 2^(4 - step)
      if level ne first
        let code_size = code_size - bit
      end
      let code_size = code_size + bit/2
    end
    if step eq 4
      let kept = level eq first
      if code_size eq 15 & kept
        let cal_failed = 1
        echo detector out of trim range at read $&read_index
      end
      let code_size = code_size - 1 + kept
      if read_index eq 4
        let set_sign   = code_sign
        let set_size   = code_size
        let code_sign  = 0
        let code_size  = 0
      else
        let reset_sign = code_sign
        let reset_size = code_size
        let code_sign  = 1
        let code_size  = 15
      end
    end

    * range reads
    if read_index eq 10
      let front_plus = front_now
      let code_sign  = 0
    end
    if read_index eq 11
      let front_minus = front_now
      let total       = (2*set_sign - 1)*set_size + (2*reset_sign - 1)*reset_size
      let centred     = floor(abs(total)/2)*(1 - 2*(total lt 0))
      let trim_sign   = centred gt 0
      let trim_size   = abs(centred)
      let phase       = 1
    end
    let read_index = read_index + 1
    continue
  end

  * ----------------------------------------------------------------------------
  * Quiet slot
  * ----------------------------------------------------------------------------
  * cal falls and the trim found is applied with no lobe, and the front end's
  * output at its end is the trimmed level.

  if phase eq 1
    let last       = length(time) - 1
    let latch      = v(out)[last] gt high_level
    let front_trim = front_now
    let phase      = 2
    continue
  end

  * ----------------------------------------------------------------------------
  * Trip test
  * ----------------------------------------------------------------------------
  * Every crossing of half supply in the slot is counted. One is a flip,
  * more than one is a re-flip of the latch and a sample fault, and so is
  * any crossing before the lobe starts, which can only be a late move left
  * over from the slot before. latest_move_ns keeps the last crossing's time
  * in its slot, which shows how much of the slot the comparator needs.

  let above   = v(out) gt half_level
  let last    = length(above) - 1
  let ahead   = last - 1
  let later   = time[1,last]
  let moves   = abs(above[1,last] - above[0,ahead])
  let inside  = later gt slot_start
  let changes = mean(moves*inside)*last
  let early   = mean(moves*inside*(later lt slot_start + lead))*last
  let moved   = vecmax(moves*inside*(later - slot_start))
  if moved gt latest_move
    let latest_move = moved
  end
  let now     = v(out)[last]
  let before  = latch
  let latch   = now gt high_level
  let flipped = changes gt 0.5
  if now gt low_level & now lt high_level
    let faults = faults + 1
    echo trip read undecided in slot $&slot_index
  end
  if changes gt 1.5
    let faults  = faults + 1
    let reflips = reflips + 1
    echo latch re-flipped in slot $&slot_index
  end
  if early gt 0.5
    let faults = faults + 1
    echo latch moved before the lobe in slot $&slot_index
  end

  if testing
    let window     = time gt (slot_start + lead)
    let vin        = v(rx_a) - v(rx_b)
    let peak       = vecmax(direction*vin*window)
    let front_peak = vecmax(direction*(front - front_trim)*window)
    let gain_total = gain_total + front_peak/peak
    let gain_count = gain_count + 1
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
  echo trip searches unfinished after $&slot_index slots
end
if set_upper ge span | reset_upper ge span
  let faults = faults + 1
  echo no lobe within the span flipped the latch
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Trip points are lobe peaks at the comparator input. The trim is measured
* at the front end's outputs and referred to the input by the front end's
* gain on the test lobes, which is what a trim moves the trip points by.
* Trim steps count positive where os4 adds to inp - inn, which lowers the
* trip points, so the untrimmed centre lies above the trimmed one by the
* trim's shift. A failed calibration or any sample fault leaves offset_mv
* out, so the sample fails.

let lobe_gain     = gain_total/(gain_count + (gain_count eq 0))
let set_steps     = (2*set_sign - 1)*set_size
let reset_steps   = (2*reset_sign - 1)*reset_size
let trim_code     = 16*trim_sign + trim_size
let trim_steps    = (2*trim_sign - 1)*trim_size
let set_trip_mv   = 1e3*set_ratio*(set_lower + set_upper)/2
let reset_trip_mv = -1e3*reset_ratio*(reset_lower + reset_upper)/2
let centre_mv     = (set_trip_mv + reset_trip_mv)/2
let offset_mv     = abs(centre_mv)
let trim_range_mv = 1e3*(front_plus - front_minus)/2/(lobe_gain + (lobe_gain eq 0))
let trim_step_mv  = trim_range_mv/15
let untrimmed_mv  = centre_mv + 1e3*(front_trim - front_zero)/(lobe_gain + (lobe_gain eq 0))
let slots         = slot_index
let latest_move_ns = 1e9*latest_move
if trim_step_mv le 0
  let faults = faults + 1
  echo the trim does not lower the trip points
end

echo set_steps = $&set_steps
echo reset_steps = $&reset_steps
echo trim_code = $&trim_code
echo trim_steps = $&trim_steps
echo cal_failed = $&cal_failed
echo set_trip_mv = $&set_trip_mv
echo reset_trip_mv = $&reset_trip_mv
echo centre_mv = $&centre_mv
echo lobe_gain = $&lobe_gain
echo trim_step_mv = $&trim_step_mv
echo trim_range_mv = $&trim_range_mv
echo untrimmed_mv = $&untrimmed_mv
echo reflips = $&reflips
echo slots = $&slots
echo latest_move_ns = $&latest_move_ns
echo faults = $&faults
if cal_failed + faults eq 0
  echo offset_mv = $&offset_mv
end
.endc

.end
