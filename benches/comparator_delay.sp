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
* lobe starts at 3 ns and the falling one at 4.6 ns, after the hold-off of the
* first has ended at every corner. The 2.5 ns between cal's fall and the first
* lobe let run and the wake switches settle on the drawn block's wiring, which
* took more than 0.5 ns at slow.

Vlobe lobe_p lobe_n pwl(
+  0.00n 0.0m 3.00n 0.0m 3.02n 0.0m 3.04n -0.2m 3.06n -0.9m 3.08n -1.9m 3.10n -3.2m
+  3.12n -4.8m 3.14n -4.9m 3.16n -3.5m 3.18n -3.4m 3.20n -4.4m 3.22n 7.5m 3.24n 47.2m
+  3.26n 99.7m 3.28n 132.0m 3.30n 133.8m 3.32n 118.0m 3.34n 89.9m 3.36n 40.9m 3.38n -28.2m
+  3.40n -70.1m 3.42n -68.5m 3.44n -51.3m 3.46n -38.9m 3.48n -33.6m 3.50n -31.5m 3.52n -29.4m
+  3.54n -26.9m 3.56n -24.3m 3.58n -22.0m 3.60n -19.9m 3.62n -18.1m 3.70n -12.3m 3.80n -7.6m
+  3.90n -4.7m 4.00n -2.9m 4.20n -1.1m 4.40n -0.4m 4.60n -0.1m 4.62n 0.6m 4.64n 1.8m
+  4.66n 3.0m 4.68n 3.9m 4.70n 4.6m 4.72n 5.7m 4.74n 6.5m 4.76n -0.8m 4.78n -26.2m
+  4.80n -65.8m 4.82n -104.1m 4.84n -125.4m 4.86n -122.0m 4.88n -95.7m 4.90n -46.9m 4.92n 20.7m
+  4.94n 67.5m 4.96n 69.4m 4.98n 50.9m 5.00n 35.7m 5.02n 28.7m 5.04n 26.1m 5.06n 24.2m
+  5.08n 22.1m 5.10n 20.0m 5.12n 18.0m 5.14n 16.2m 5.16n 14.7m 5.18n 13.4m 5.20n 12.1m
+  5.22n 11.0m 5.30n 7.5m 5.40n 4.7m 5.50n 2.9m 5.60n 1.8m 5.80n 0.7m 6.00n 0.3m
+  6.20n 0.0m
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
tran 1p 6n 0 10p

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
meas tran lobe_rise    max    vin from=3.1n to=3.5n
meas tran lobe_rise_at max_at vin from=3.1n to=3.5n
meas tran lobe_fall    min    vin from=4.7n to=5.1n
meas tran lobe_fall_at min_at vin from=4.7n to=5.1n

* decisions and the firing detectors
meas tran out_rise  when v(out)=half rise=1 from=3.1n to=4.5n
meas tran out_fall  when v(out)=half fall=1 from=4.7n to=5.9n
meas tran set_on    when v(xcmp.set)=half rise=1 from=3.1n to=4.5n
meas tran set_off   when v(xcmp.set)=half fall=1 from=3.1n to=4.5n
meas tran reset_on  when v(xcmp.reset)=half rise=1 from=4.7n to=5.9n
meas tran reset_off when v(xcmp.reset)=half fall=1 from=4.7n to=5.9n

* out at rest, after the set and after the reset
meas tran rest   find v(out) at=3.0n
meas tran after1 find v(out) at=4.5n
meas tran after0 find v(out) at=5.9n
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
if set_on lt 3.1n
  let ok = 0
end
if reset_on lt 4.7n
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

* The delay is printed only where every measure landed in its window and all
* three decisions were right, so a run with a decision before its lobe, a
* missed decision or a wrong one leaves the row without a value.
let judged = ok
if decision_errors gt 0
  let judged = 0
end
if judged eq 1
  echo comparator_delay_ps = $&comparator_delay_ps
end
echo comparator_delay_rise_ps = $&comparator_delay_rise_ps
echo comparator_delay_fall_ps = $&comparator_delay_fall_ps
echo set_end_ps = $&set_end_ps
echo reset_end_ps = $&reset_end_ps
echo decision_errors = $&decision_errors
echo lobe_rise_mv = $&lobe_rise_mv
echo lobe_fall_mv = $&lobe_fall_mv
.endc

.end
