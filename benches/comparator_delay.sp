* comparator_delay: receive comparator alone on a recorded lobe pair
* ==============================================================================
* comparator_delay.sp    Comparator decision delay on fixed lobes
* ==============================================================================

.include ../blocks/rx/coil_bias.sp
.include ../blocks/rx/comparator.sp
.include ../blocks/clock/deskew.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The same lobes at every corner, so the corners move the comparator only.
* They are the isolated rise and fall at the coil terminals of the
* comparator_tran bench at slow (schematic), sampled every 20 ps, which has
* the smallest lobe and the largest early tail of the three corners. Through
* the coil bias they reach the inputs as 129 mV and -121 mV.

.csparam vdd = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vrx   vrx   0  {vdd}
Vcmp  vcmp  0  {vdd}
Vhigh high  0  {vdd}
Vcal  cal_src 0 pwl(0 {vdd} 0.475n {vdd} 0.525n 0)
Rcal  cal_src cal 100

* ------------------------------------------------------------------------------
* Lobes
* ------------------------------------------------------------------------------
* A floating source with 3 ohm in each leg stands in for the coil, about its
* own series resistance, and the coil bias sets the common mode. The rising
* lobe starts at 1 ns and the falling one at 2.6 ns, after the hold-off of the
* first has ended at every corner.

Vlobe lobe_p lobe_n pwl(
+  0.00n 0.0m 1.00n 0.0m 1.02n 0.0m 1.04n -0.2m 1.06n -0.9m 1.08n -1.9m 1.10n -3.2m
+  1.12n -4.8m 1.14n -4.9m 1.16n -3.5m 1.18n -3.4m 1.20n -4.4m 1.22n 7.5m 1.24n 47.2m
+  1.26n 99.7m 1.28n 132.0m 1.30n 133.8m 1.32n 118.0m 1.34n 89.9m 1.36n 40.9m 1.38n -28.2m
+  1.40n -70.1m 1.42n -68.5m 1.44n -51.3m 1.46n -38.9m 1.48n -33.6m 1.50n -31.5m 1.52n -29.4m
+  1.54n -26.9m 1.56n -24.3m 1.58n -22.0m 1.60n -19.9m 1.62n -18.1m 1.70n -12.3m 1.80n -7.6m
+  1.90n -4.7m 2.00n -2.9m 2.20n -1.1m 2.40n -0.4m 2.60n -0.1m 2.62n 0.6m 2.64n 1.8m
+  2.66n 3.0m 2.68n 3.9m 2.70n 4.6m 2.72n 5.7m 2.74n 6.5m 2.76n -0.8m 2.78n -26.2m
+  2.80n -65.8m 2.82n -104.1m 2.84n -125.4m 2.86n -122.0m 2.88n -95.7m 2.90n -46.9m 2.92n 20.7m
+  2.94n 67.5m 2.96n 69.4m 2.98n 50.9m 3.00n 35.7m 3.02n 28.7m 3.04n 26.1m 3.06n 24.2m
+  3.08n 22.1m 3.10n 20.0m 3.12n 18.0m 3.14n 16.2m 3.16n 14.7m 3.18n 13.4m 3.20n 12.1m
+  3.22n 11.0m 3.30n 7.5m 3.40n 4.7m 3.50n 2.9m 3.60n 1.8m 3.80n 0.7m 4.00n 0.3m
+  4.20n 0.0m
+ )
Rlp   lobe_p rx_a 3
Rln   lobe_n rx_b 3
C1    rx_a  0     134f                                      ; coil terminals
C2    rx_b  0     134f

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
* en high, short low, os code 0, th code 12 (001100), as in comparator_tran.
* out drives the deskew line's input inverter and its first stage.

XBIAS high rx_a rx_b vmid vrx 0 coil_bias
XCMP  rx_a rx_b high cal 0  0 0 0 0 0  0 0 high high 0 0  out vcmp 0 comparator
XCWA  rx_a 0 cparasitic c=3f                                ; 30 um coil to input
XCWB  rx_b 0 cparasitic c=3f
XCWO  out  0 cparasitic c=3f
XLD1  out  load1 vrx 0 deskew_inverter wn=0.5u wp=1u
XLD2  load1 load2 vrx 0 deskew_inverter wn=1.7u wp=3.4u

.control
* A 10 ps step limit against 5 ps moved every delay by less than 1 ps and
* cut the run by a third. The lobes' 20 ps points set the steps over them.
tran 1p 4n 0 10p

let half = vdd/2
let vin  = v(rx_a) - v(rx_b)

* sentinels, so a measure that finds nothing is caught below
let lobe_rise_at = 0
let lobe_fall_at = 0
let out_rise     = 0
let out_fall     = 0
let set_on       = 0
let set_off      = 0
let reset_on     = 0
let reset_off    = 0

* lobe peaks
meas tran lobe_rise    max    vin from=1.1n to=1.5n
meas tran lobe_rise_at max_at vin from=1.1n to=1.5n
meas tran lobe_fall    min    vin from=2.7n to=3.1n
meas tran lobe_fall_at min_at vin from=2.7n to=3.1n

* decisions and the firing detectors
meas tran out_rise  when v(out)=half rise=1 from=1.1n to=2.5n
meas tran out_fall  when v(out)=half fall=1 from=2.7n to=3.9n
meas tran set_on    when v(xcmp.set)=half rise=1 from=1.1n to=2.5n
meas tran set_off   when v(xcmp.set)=half fall=1 from=1.1n to=2.5n
meas tran reset_on  when v(xcmp.reset)=half rise=1 from=2.7n to=3.9n
meas tran reset_off when v(xcmp.reset)=half fall=1 from=2.7n to=3.9n

* out at rest, after the set and after the reset
meas tran rest   find v(out) at=1.0n
meas tran after1 find v(out) at=2.5n
meas tran after0 find v(out) at=3.9n
let decision_errors = (rest gt half) + (after1 lt half) + (after0 gt half)

* each measure must land in its window
let ok = 1
if out_rise lt lobe_rise_at
  let ok = 0
end
if out_fall lt lobe_fall_at
  let ok = 0
end
if set_off lt set_on
  let ok = 0
end
if reset_off lt reset_on
  let ok = 0
end
if set_on lt 1.1n
  let ok = 0
end
if reset_on lt 2.7n
  let ok = 0
end
if ok eq 0
  echo measure_failed = 1
end

let comparator_delay_rise_ps = (out_rise - lobe_rise_at)*1e12
let comparator_delay_fall_ps = (out_fall - lobe_fall_at)*1e12
let set_end_ps               = (set_off - lobe_rise_at)*1e12
let reset_end_ps             = (reset_off - lobe_fall_at)*1e12
let lobe_rise_mv             = lobe_rise*1e3
let lobe_fall_mv             = lobe_fall*1e3
let comparator_delay_ps      = comparator_delay_rise_ps
if comparator_delay_fall_ps gt comparator_delay_rise_ps
  let comparator_delay_ps    = comparator_delay_fall_ps
end
echo comparator_delay_ps = $&comparator_delay_ps
echo comparator_delay_rise_ps = $&comparator_delay_rise_ps
echo comparator_delay_fall_ps = $&comparator_delay_fall_ps
echo set_end_ps = $&set_end_ps
echo reset_end_ps = $&reset_end_ps
echo decision_errors = $&decision_errors
echo lobe_rise_mv = $&lobe_rise_mv
echo lobe_fall_mv = $&lobe_fall_mv
.endc

.end
