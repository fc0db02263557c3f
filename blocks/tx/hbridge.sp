* ==============================================================================
* hbridge.sp             H-bridge coil driver with a short-mode shunt
* ==============================================================================

* ------------------------------------------------------------------------------
* Leg: two equal segments per switch, segment 2 gated by short
* ------------------------------------------------------------------------------
* Segment 2 takes its gates from the leg's own gate nets through transmission
* gates, so the predriver sees one load per gate net. With short=1 the clamps
* hold segment 2 off (P gate at vdd, N gate at vss). The pass gates delay
* segment 2 by about 30 ps, which the predriver's dead time covers.

.subckt hbridge_leg pg ng short shortb out vdd vss

* switches, 3.9 ohm each at tt with both segments on (hbridge bench)
XP1  out pg   vdd vdd sg13_lv_pmos w=270u l=0.13u ng=60 ; 2060 ohm um at |vgs| 1.2 V, vds 0.1 V
XP2  out pg2  vdd vdd sg13_lv_pmos w=270u l=0.13u ng=60 ; segment 2
XN1  out ng   vss vss sg13_lv_nmos w=86u  l=0.13u ng=20  ; 780 ohm um at vgs 1.2 V, vds 0.1 V
XN2  out ng2  vss vss sg13_lv_nmos w=86u  l=0.13u ng=20  ; segment 2

* segment 2 gate gating
XTPN pg   shortb pg2 vss sg13_lv_nmos w=16u l=0.13u ng=4   ; pass, segment 2 lags about 30 ps
XTPP pg   short  pg2 vdd sg13_lv_pmos w=48u l=0.13u ng=12
XCPP pg2  shortb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2   ; clamp off, holds segment 2 against its drain swing
XTNN ng   shortb ng2 vss sg13_lv_nmos w=12u l=0.13u ng=3
XTNP ng   short  ng2 vdd sg13_lv_pmos w=12u l=0.13u ng=3
XCNN ng2  short  vss vss sg13_lv_nmos w=10u l=0.13u ng=2   ; clamp off, holds segment 2 against its drain swing

* wire loads, 150 um gate straps
XCW1 pg2 vss cparasitic c=15f
XCW2 ng2 vss cparasitic c=8f
.ends hbridge_leg

* ------------------------------------------------------------------------------
* H-bridge
* ------------------------------------------------------------------------------
* The received lobe is M Vdd / L at the start of the pulse whatever the switch
* resistance, so short mode must lower the voltage across the coil itself. A
* transmission gate across the coil, on in short mode, forms a divider with
* the half-width switches, so the coil sees about 0.5 Vdd at the peak of each
* pulse (hbridge bench, tt). The gate draws 20 to 27 mA for the length of each
* short-mode pulse. A lower rail for the legs was tried first: with the P
* source near 0.6 V the P switches had too little drive, and their gate swing
* pulled the leg below ground before they conducted.
*
* The coil's common mode moves by half the supply at every edge, and the
* shunt's channel drags its gates along. A gate that follows makes the shunt
* weak on rising pulses and strong on falling ones, so XSN holds the P gate
* and XCS the N gate in short mode. Long mode keeps the weak pull-up on
* shortb, because the segment-2 pass gates were timed with that node moving.

.subckt hbridge pa na pb nb short coil_a coil_b vdd vss

* mode inverter
XSP  shortb short vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1  ; mode is static
XSN  shortb short vss vss sg13_lv_nmos w=40u l=0.13u ng=8  ; shunt P gate moves 0.1 V in a pulse at tt, 0.3 V at 1 um
XCW1 shortb vss cparasitic c=5f                            ; 60 um to both legs
XCS  short  vss cap_cmim w=25u l=25u m=4                   ; 3.7 pF, holds the shunt N gate behind a 1 kohm mode driver

* legs
XLA  pa na short shortb coil_a vdd vss hbridge_leg
XLB  pb nb short shortb coil_b vdd vss hbridge_leg

* short-mode shunt
* The P half at minimum length was stronger at the high common mode of a
* falling pulse than the N half at the low one of a rising pulse. Its longer
* channel weakens it in short mode alone, while its width, which sets the
* drag on shortb and the junction load on the coil in long mode, stays near
* the old 200 um.
XHN  coil_a short  coil_b vss sg13_lv_nmos w=100u l=0.13u ng=25 ; with XHP about 0.5 Vdd on the coil at the pulse peak
XHP  coil_a shortb coil_b vdd sg13_lv_pmos w=195u l=0.26u ng=49 ; l sets the falling/rising lobe ratio, 1.01 at tt
XCW2 short vss cparasitic c=5f                                  ; 60 um to the shunt
.ends hbridge
