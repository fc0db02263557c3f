* comparator_tran: receive comparator on a 1.2 Gb/s pattern through the coil pair
* ==============================================================================
* comparator_tran.sp     Comparator decisions, delay and hold-off
* ==============================================================================

.include ../blocks/tx/predriver.sp
.include ../blocks/tx/hbridge.sp
.include ../blocks/rx/coil_bias.sp
.include ../blocks/rx/comparator.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* Bit k of the pattern starts at t0 + k * ui, and out is read at
* t0 + k * ui + latency + ui/2 at every corner. The data edge to out delay is
* 0.63, 0.82 and 1.12 ns at fast, tt and slow, so a latency of 0.85 ns puts
* the read at least 0.15 ns inside every corner's bit. With 1.05 ns the read
* at fast met the next bit's edge.
* cal stays high for 18 ns after the supplies start, as the logic holds it
* through its settle count, and the latch leaves its rest level when it falls.

.param ui      = 833.333p
.param t0      = 22n
.param latency = 0.85n
.csparam vdd     = {vdd}
.csparam ui      = {ui}
.csparam t0      = {t0}
.csparam latency = {latency}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The comparator has its own source, so its current is read alone.

Vtx   vtx   0  {vdd}
Vrx   vrx   0  {vdd}
Vcmp  vcmp  0  {vdd}
Vhigh high  0  {vdd}
Vcal  cal_src 0 pwl(0 {vdd} 17.975n {vdd} 18.025n 0)
Rcal  cal_src cal 100

* ------------------------------------------------------------------------------
* Transmit data
* ------------------------------------------------------------------------------
* 30 bits: 100001111111000000010101100110, an isolated one, an isolated rise
* (26.17 ns) and fall (32.0 ns) around runs of seven, then alternating bits and
* pairs. The mode pin is driven through 1 kohm, as in the lane.

Vdata dsource 0 pwl(
+  0.0000n 0 21.9750n 0 22.0250n {vdd} 22.8083n {vdd} 22.8583n 0 26.1417n 0
+  26.1917n {vdd} 31.9750n {vdd} 32.0250n 0 37.8083n 0 37.8583n {vdd} 38.6417n {vdd}
+  38.6917n 0 39.4750n 0 39.5250n {vdd} 40.3083n {vdd} 40.3583n 0 41.1417n 0
+  41.1917n {vdd} 42.8083n {vdd} 42.8583n 0 44.4750n 0 44.5250n {vdd} 46.1417n {vdd}
+  46.1917n 0
+ )
Rdata dsource data 100
Rshort short_tx 0 1k

XPRE  data short_tx pa na pb nb vtx 0 predriver
XHB   pa na pb nb short_tx tx_a tx_b vtx 0 hbridge
XCW1  pa 0 cparasitic c=5f                                  ; 50 um straps
XCW2  na 0 cparasitic c=5f
XCW3  pb 0 cparasitic c=5f
XCW4  nb 0 cparasitic c=5f

* ------------------------------------------------------------------------------
* Lumped coil pair
* ------------------------------------------------------------------------------
* Stands in for the channel model's 40 um pair at tt: each coil is 6.12 ohm in
* series with 0.582 ohm parallel 13.3 pH (skin effect) and 3.402 nH, 134 fF from
* each terminal to ground, k = 0.1481. The same values are kept at every
* corner, so the corners move the circuits only.

R1    tx_a  t1    6.12
R1s   t1    t2    0.582
L1s   t1    t2    13.3p
L1    t2    tx_b  3.402n
C1    tx_a  0     134f
C2    tx_b  0     134f
R2    rx_a  r1    6.12
R2s   r1    r2    0.582
L2s   r1    r2    13.3p
L2    r2    rx_b  3.402n
C3    rx_a  0     134f
C4    rx_b  0     134f
K1    L1    L2    0.1481

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
* en high, short low, os code 0, th code 12 (001100), inside the working codes of every corner

XBIAS high rx_a rx_b vmid vrx 0 coil_bias
XCMP  rx_a rx_b high cal 0  0 0 0 0 0  0 0 high high 0 0  out vcmp 0 comparator
XCWA  rx_a 0 cparasitic c=3f                                ; 30 um coil to input
XCWB  rx_b 0 cparasitic c=3f
XCL   out  0 cparasitic c=10f                               ; deskew input and wire

.control
tran 1p 48n 0 5p

let half = vdd/2
let vin  = v(rx_a) - v(rx_b)

* sentinels, so a measure that finds nothing is caught below
let lobe_rise    = 0
let lobe_rise_at = 0
let tail_rise    = 0
let lobe_fall_at = 0
let out_rise     = 0
let out_fall     = 0
let stop_on      = 0
let stop_off     = 0
let hold_on      = 0
let hold_off     = 0
let icmp         = 0

* lobe and tail around the isolated rise, lobe of the isolated fall
meas tran lobe_rise    max    vin from=26.1n to=27.2n
meas tran lobe_rise_at max_at vin from=26.1n to=27.2n
meas tran tail_rise    min    vin from=26.1n to=28.0n
meas tran lobe_fall_at min_at vin from=31.9n to=32.8n

* decision delay from the lobe peak
meas tran out_rise when v(out)=half rise=1 from=26.1n to=28.5n
meas tran out_fall when v(out)=half fall=1 from=31.9n to=34.4n

* hold-off after the set at the isolated rise: go_reset is low while the
* reset detector is blanked
meas tran stop_on   when v(xcmp.go_reset)=half fall=1 from=26.1n to=28n
meas tran stop_off  when v(xcmp.go_reset)=half rise=1 from=26.1n to=29n

* hold-off after the reset at the isolated fall, read on go_set
meas tran hold_on   when v(xcmp.go_set)=half fall=1 from=31.9n to=34n
meas tran hold_off  when v(xcmp.go_set)=half rise=1 from=31.9n to=35n

* comparator supply current over the pattern
meas tran icmp avg i(Vcmp) from=22n to=47n

* decisions against the bits sent
compose bits values 1 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 0 1 0 1 0 1 1 0 0 1 1 0
let errors = 0
let failed = 0
let k = 0
while k lt 30
  let ts = t0 + k*ui + latency + ui/2
  let sample = -1
  meas tran sample find v(out) at=$&ts
  if sample lt -0.5
    let failed = failed + 1
  else
    let got = sample gt half
    if got ne bits[k]
      let errors = errors + 1
      echo mismatch at bit $&k
    end
  end
  let k = k + 1
end

* each measure must land in its window
let ok = 1
if lobe_rise_at lt 26.1n
  let ok = 0
end
if out_rise lt lobe_rise_at
  let ok = 0
end
if lobe_fall_at lt 31.9n
  let ok = 0
end
if out_fall lt lobe_fall_at
  let ok = 0
end
if stop_on lt 26.1n
  let ok = 0
end
if stop_off lt stop_on
  let ok = 0
end
if hold_on lt 31.9n
  let ok = 0
end
if hold_off lt hold_on
  let ok = 0
end
if failed gt 0
  let ok = 0
end

if ok eq 0
  echo measure_failed = 1
end

let comparator_errors        = errors
let comparator_delay_rise_ps = (out_rise - lobe_rise_at)*1e12
let comparator_delay_fall_ps = (out_fall - lobe_fall_at)*1e12
let comparator_current_ma    = -icmp*1e3
let lobe_peak_mv             = lobe_rise*1e3
let tail_peak_mv             = tail_rise*1e3
let holdoff_ps               = (stop_off - stop_on)*1e12
let holdoff_fall_ps          = (hold_off - hold_on)*1e12
let comparator_delay_ps      = comparator_delay_rise_ps
if comparator_delay_fall_ps gt comparator_delay_rise_ps
  let comparator_delay_ps    = comparator_delay_fall_ps
end
echo comparator_errors = $&comparator_errors
echo comparator_delay_ps = $&comparator_delay_ps
echo comparator_delay_rise_ps = $&comparator_delay_rise_ps
echo comparator_delay_fall_ps = $&comparator_delay_fall_ps
echo comparator_current_ma = $&comparator_current_ma
echo lobe_peak_mv = $&lobe_peak_mv
echo tail_peak_mv = $&tail_peak_mv
echo holdoff_ps = $&holdoff_ps
echo holdoff_fall_ps = $&holdoff_fall_ps
.endc

.end
