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
* the coil bias stays on. A reference comparator on a second receive coil of
* the same transmit coil has been enabled throughout. The transmitter is
* silent until t0, 28 ns after en rises, which is after the 4 word clocks
* (26.7 ns) that the logic allows on a wake from idle. Bit k starts at
* t0 + k * ui and both outputs are read at t0 + k * ui + latency + ui/2, as
* in the comparator_tran bench.

.param ui      = 833.333p
.param en_rise = 2n
.param t0      = 30n
.param latency = 1.05n
.csparam vdd     = {vdd}
.csparam ui      = {ui}
.csparam en_rise = {en_rise}
.csparam t0      = {t0}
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

* ------------------------------------------------------------------------------
* Transmit data
* ------------------------------------------------------------------------------
* 16 bits from t0: 1001101000111010, an isolated one and zero, pairs, a run
* of three and alternating bits.

Vdata dsource 0 pwl(
+  0n 0  29.975n 0  30.025n {vdd}  30.808n {vdd}  30.858n 0
+  32.475n 0  32.525n {vdd}  34.142n {vdd}  34.192n 0  34.975n 0  35.025n {vdd}
+  35.808n {vdd}  35.858n 0  38.308n 0  38.358n {vdd}  40.808n {vdd}  40.858n 0
+  41.642n 0  41.692n {vdd}  42.475n {vdd}  42.525n 0
+ )
Rdata dsource data 100

XPRE  data 0 pa na pb nb vtx 0 predriver
XHB   pa na pb nb 0 tx_a tx_b vtx 0 hbridge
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
* cal low, short low, os code 0, th code 16 (010000), the lowest working code
* at tt. The reference's latch is solved from its rest state, as the other
* latch is held there.

XBIAS high rx_a rx_b vmid vrx 0 coil_bias
XCMP  rx_a rx_b en 0 0  0 0 0 0 0  0 high 0 0 0 0  out vcmp 0 comparator
XCWA  rx_a 0 cparasitic c=3f                                ; 30 um coil to input
XCWB  rx_b 0 cparasitic c=3f
XCL   out  0 cparasitic c=10f                               ; deskew input and wire

XRBI  high ref_a ref_b vref vrx 0 coil_bias
XREF  ref_a ref_b high 0 0  0 0 0 0 0  0 high 0 0 0 0  ref vcmp 0 comparator
XCRA  ref_a 0 cparasitic c=3f
XCRB  ref_b 0 cparasitic c=3f
XCRL  ref  0 cparasitic c=10f
.nodeset v(xref.q)=0

.control
tran 2p 45n 0 10p

let half = vdd/2
let low  = 0.2*vdd

* sentinels, so a measure that finds nothing is caught below
let release  = 0
let preamp   = 0
let set_end  = 0
let reset_end = 0
let quiet    = 2*vdd
let held     = 2*vdd
let ref_held = 2*vdd

* rest released after en rises, and out held low until the first lobe
meas tran release  when v(xcmp.rest)=half fall=1 from=$&en_rise to=$&t0
meas tran quiet    max v(out)  from=0 to=$&t0
meas tran held     max v(xcmp.q) from=$&en_rise to=$&t0
meas tran ref_held max v(ref)  from=$&en_rise to=$&t0

* preamplifier within 20 mV of its level at t0; the two detectors see only
* the difference of the preamplifiers, which stays near zero here
let pa_final = 0
meas tran pa_final find v(xcmp.pa) at=$&t0
let pa_away  = abs(v(xcmp.pa) - pa_final)
meas tran preamp when pa_away=0.02 fall=last from=$&en_rise to=$&t0

* last detector firing while the front end settles, none if left at 0
meas tran set_end   when v(xcmp.set)=half fall=last from=$&en_rise to=$&t0
meas tran reset_end when v(xcmp.reset)=half fall=last from=$&en_rise to=$&t0
let settled = set_end
if reset_end gt settled
  let settled = reset_end
end
if settled lt en_rise
  let settled = en_rise
end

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
if release lt en_rise
  let ok = 0
end
if preamp lt en_rise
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

let startup_release_ns = (release - en_rise)*1e9
let startup_settle_ns  = (settled - en_rise)*1e9
let startup_preamp_ns  = (preamp - en_rise)*1e9
let startup_out_max_mv = quiet*1e3
let startup_differ     = differ
let startup_errors     = errors
let reference_errors   = ref_errors
echo startup_release_ns = $&startup_release_ns
echo startup_settle_ns = $&startup_settle_ns
echo startup_preamp_ns = $&startup_preamp_ns
echo startup_out_max_mv = $&startup_out_max_mv
echo startup_differ = $&startup_differ
echo startup_errors = $&startup_errors
echo reference_errors = $&reference_errors
.endc

.end
