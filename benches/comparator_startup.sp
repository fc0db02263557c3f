* comparator_startup: receive comparator enabled with the coil bias on
* ==============================================================================
* comparator_startup.sp  Comparator rest after en rises, then first lobes
* ==============================================================================

.include ../blocks/tx/predriver.sp
.include ../blocks/tx/hbridge.sp
.include ../blocks/rx/coil_bias.sp
.include ../blocks/rx/comparator.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The comparator under test wakes from idle: its en rises at en_rise while
* the coil bias stays on, and cal stays high until cal_fall, 4 word clocks
* (26.7 ns) later, as the logic's settle count holds it on a wake from idle.
* A reference comparator on a second receive coil of the same transmit coil
* has been enabled throughout with cal low. The transmitter is silent until
* t0. Bit k starts at t0 + k * ui and both outputs are read at
* t0 + k * ui + latency + ui/2, as in the comparator_tran bench.

.param ui      = 833.333p
.param en_rise  = 2n
.param cal_fall = 28.7n
.param t0       = 32n
.param latency = 0.85n
.csparam vdd     = {vdd}
.csparam ui      = {ui}
.csparam en_rise  = {en_rise}
.csparam cal_fall = {cal_fall}
.csparam t0       = {t0}
.csparam latency = {latency}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vtx   vtx   0  {vdd}
Vrx   vrx   0  {vdd}
Vcmp  vcmp  0  {vdd}
Vhigh high  0  {vdd}

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

Ven   en_src 0 pwl(0 0 {en_rise - 25p} 0 {en_rise + 25p} {vdd})
Ren   en_src en 100
Vcal  cal_src 0 pwl(0 {vdd} {cal_fall - 25p} {vdd} {cal_fall + 25p} 0)
Rcal  cal_src cal 100

* ------------------------------------------------------------------------------
* Transmit data
* ------------------------------------------------------------------------------
* 16 bits from t0: 1001101000111010, an isolated one and zero, pairs, a run
* of three and alternating bits.

Vdata dsource 0 pwl(
+  0n 0  31.975n 0  32.025n {vdd}  32.808n {vdd}  32.858n 0
+  34.475n 0  34.525n {vdd}  36.142n {vdd}  36.192n 0  36.975n 0  37.025n {vdd}
+  37.808n {vdd}  37.858n 0  40.308n 0  40.358n {vdd}  42.808n {vdd}  42.858n 0
+  43.642n 0  43.692n {vdd}  44.475n {vdd}  44.525n 0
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
* Lumped coils
* ------------------------------------------------------------------------------
* The 40 um pair of the comparator_tran bench, with a second receive coil of
* the same values and coupling for the reference. Each receive coil reflects
* the same load into the transmit coil, so both see the same lobes.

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
R3    ref_a s1    6.12
R3s   s1    s2    0.582
L3s   s1    s2    13.3p
L3    s2    ref_b 3.402n
C5    ref_a 0     134f
C6    ref_b 0     134f
K1    L1    L2    0.1481
K2    L1    L3    0.1481
K3    L2    L3    0.01

* ------------------------------------------------------------------------------
* Receivers
* ------------------------------------------------------------------------------
* short low, os code 0, th code 12 (001100), inside the working codes of
* every corner. The reference's latch is solved from its rest state, as the
* other latch is held there.

XBIAS high rx_a rx_b vmid vrx 0 coil_bias
XCMP  rx_a rx_b en cal 0  0 0 0 0 0  0 0 high high 0 0  out vcmp 0 comparator
XCWA  rx_a 0 cparasitic c=3f                                ; 30 um coil to input
XCWB  rx_b 0 cparasitic c=3f
XCL   out  0 cparasitic c=10f                               ; deskew input and wire

XRBI  high ref_a ref_b vref vrx 0 coil_bias
XREF  ref_a ref_b high 0 0  0 0 0 0 0  0 0 high high 0 0  ref vcmp 0 comparator
XCRA  ref_a 0 cparasitic c=3f
XCRB  ref_b 0 cparasitic c=3f
XCRL  ref  0 cparasitic c=10f
.nodeset v(xref.q)=0

.control
tran 2p 47n 0 10p

let half = vdd/2
let low  = 0.2*vdd

* sentinels, so a measure that finds nothing is caught below
let release   = 0
let settle    = 0
let set_end   = 0
let reset_end = 0
let quiet     = 2*vdd
let held      = 2*vdd
let ref_held  = 2*vdd

* rest held through cal, released when cal falls, out low until the first lobe
meas tran held     max v(xcmp.q) from=$&en_rise to=$&cal_fall
meas tran release  when v(xcmp.run)=half rise=1 from=$&en_rise to=$&t0
meas tran quiet    max v(out)  from=$&cal_fall to=$&t0
meas tran ref_held max v(ref)  from=$&en_rise to=$&t0

* front end within 20 mV of its level at cal_fall
let fe_final = 0
meas tran fe_final find v(xcmp.fep) at=$&cal_fall
let fe_away  = abs(v(xcmp.fep) - fe_final)
meas tran settle when fe_away=0.02 fall=last from=$&en_rise to=$&cal_fall

* last detector firing between the release and the first lobe, none if left at 0
meas tran set_end   when v(xcmp.set)=half fall=last from=$&cal_fall to=$&t0
meas tran reset_end when v(xcmp.reset)=half fall=last from=$&cal_fall to=$&t0

* decisions of both comparators against the bits sent
compose bits values 1 0 0 1 1 0 1 0 0 0 1 1 1 0 1 0
let errors     = 0
let ref_errors = 0
let differ     = 0
let failed     = 0
let k = 0
while k lt 16
  let ts = t0 + k*ui + latency + ui/2
  let sample = -1
  let ref_sample = -1
  meas tran sample     find v(out) at=$&ts
  meas tran ref_sample find v(ref) at=$&ts
  if sample lt -0.5
    let failed = failed + 1
  else
    if ref_sample lt -0.5
      let failed = failed + 1
    else
      let got     = sample gt half
      let ref_got = ref_sample gt half
      if got ne bits[k]
        let errors = errors + 1
      end
      if ref_got ne bits[k]
        let ref_errors = ref_errors + 1
      end
      if got ne ref_got
        let differ = differ + 1
        echo decision differs at bit $&k
      end
    end
  end
  let k = k + 1
end

* each measure must land in its window
let ok = 1
if release lt cal_fall
  let ok = 0
end
if settle lt en_rise
  let ok = 0
end
if held gt vdd
  let ok = 0
end
if quiet gt vdd
  let ok = 0
end
if ref_held gt vdd
  let ok = 0
end
if failed gt 0
  let ok = 0
end
if ok eq 0
  echo measure_failed = 1
end

let startup_release_ps = (release - cal_fall)*1e12
let startup_settle_ns  = (settle - en_rise)*1e9
let startup_held_mv    = held*1e3
let startup_out_max_mv = quiet*1e3
let startup_fired      = 0
if set_end gt cal_fall
  let startup_fired = 1
end
if reset_end gt cal_fall
  let startup_fired = 1
end
let startup_differ     = differ
let startup_errors     = errors
let reference_errors   = ref_errors
echo startup_release_ps = $&startup_release_ps
echo startup_settle_ns = $&startup_settle_ns
echo startup_held_mv = $&startup_held_mv
echo startup_out_max_mv = $&startup_out_max_mv
echo startup_fired = $&startup_fired
echo startup_differ = $&startup_differ
echo startup_errors = $&startup_errors
echo reference_errors = $&reference_errors
.endc

.end
