* ==============================================================================
* hbridge.sp             H-bridge coil driver with a short-mode shunt
* ==============================================================================

* ------------------------------------------------------------------------------
* Leg: two equal segments per switch, segment 2 gated by short
* ------------------------------------------------------------------------------
* Segment 2 takes its gates from the leg's own gate nets through transmission
* gates, so the predriver sees one load per gate net. With short=1 the clamps
* hold segment 2 off (P gate at vdd, N gate at vss). The pass gates delay
* segment 2 by 20 to 40 ps at tt, which the predriver's turn-off lead covers.
* Short and shortb here are the bridge's own buffered copies, never the pin.

.subckt hbridge_leg pg ng short shortb out vdd vss

* switches, 3.9 ohm each at tt with both segments on (hbridge bench)
XP1  out pg   vdd vdd sg13_lv_pmos w=270u l=0.13u ng=60 ; 2060 ohm um at |vgs| 1.2 V, vds 0.1 V
XP2  out pg2  vdd vdd sg13_lv_pmos w=270u l=0.13u ng=60 ; segment 2
XN1  out ng   vss vss sg13_lv_nmos w=86u  l=0.13u ng=20  ; 780 ohm um at vgs 1.2 V, vds 0.1 V
XN2  out ng2  vss vss sg13_lv_nmos w=86u  l=0.13u ng=20  ; segment 2

* segment 2 gate gating
XTPN pg   shortb pg2 vss sg13_lv_nmos w=32u l=0.13u ng=8   ; pass, 10 to 28 ps less lag than 16u/48u
XTPP pg   short  pg2 vdd sg13_lv_pmos w=64u l=0.13u ng=16
XCPP pg2  shortb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2   ; clamp off, holds segment 2 against its drain swing
XTNN ng   shortb ng2 vss sg13_lv_nmos w=24u l=0.13u ng=6
XTNP ng   short  ng2 vdd sg13_lv_pmos w=24u l=0.13u ng=6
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
* The coil's common mode moves from one rail to the other at every edge, and
* the shunt's channel and overlap drag its gates along. A gate that follows
* makes the shunt weak on rising pulses and strong on falling ones, and in
* long mode the same drag reaches the segment-2 pass gates. The pin is driven
* through 1 kohm, so it only feeds the mode inverter, and the bridge makes
* its own shortb and local (a copy of short) with wide devices and cap_cmim
* on each. Both nets then stay within about 40 mV at every corner (hbridge
* bench), in either mode.

.subckt hbridge pa na pb nb short coil_a coil_b vdd vss

* mode buffers
XSP  shortb short  vdd vdd sg13_lv_pmos w=40u  l=0.13u ng=8   ; holds the pass gates and shunt off in long mode
XSN  shortb short  vss vss sg13_lv_nmos w=160u l=0.13u ng=32  ; shunt P gate on, about 0.45 pF of channel drags it
XLP  local  shortb vdd vdd sg13_lv_pmos w=80u  l=0.13u ng=16  ; shunt N gate on in short mode
XLN  local  shortb vss vss sg13_lv_nmos w=80u  l=0.13u ng=16
XCB  shortb vss cap_cmim w=25u l=25u m=8                      ; 7.4 pF, 3.7 pF with an 80 um XSN left 64 mV at fast
XCS  local  vss cap_cmim w=25u l=25u m=4                      ; 3.7 pF
XCW1 shortb vss cparasitic c=5f                               ; 60 um to both legs

* legs
XLA  pa na local shortb coil_a vdd vss hbridge_leg
XLB  pb nb local shortb coil_b vdd vss hbridge_leg

* short-mode shunt
* The P half at minimum length was stronger at the high common mode of a
* falling pulse than the N half at the low one of a rising pulse. Its longer
* channel weakens it in short mode alone, while its width, which sets the
* drag on shortb and the junction load on the coil in long mode, stays near
* the old 200 um.
XHN  coil_a local  coil_b vss sg13_lv_nmos w=100u l=0.13u ng=25 ; with XHP about 0.5 Vdd on the coil at the pulse peak
XHP  coil_a shortb coil_b vdd sg13_lv_pmos w=195u l=0.24u ng=49 ; l sets the falling/rising lobe ratio, 1.04 at tt, 0.95 at slow
XCW2 local vss cparasitic c=5f                                  ; 60 um to the shunt
.ends hbridge
