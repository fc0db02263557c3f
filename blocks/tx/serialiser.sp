* ==============================================================================
* serialiser.sp          4:1 transmission-gate serialiser on four phases
* ==============================================================================

* ------------------------------------------------------------------------------
* Branch: bit latch, data driver and two series transmission gates
* ------------------------------------------------------------------------------
* The latch follows d while ck is high and holds from the window's start, so
* the word may change at one instant for all four branches. The gate next to x
* opens the window (its phase rises) and the gate next to the driver closes it
* one UI later. N and P gates of each transmission gate share the node m, so m
* always swings rail to rail. A split pair of pass devices left m at a
* threshold-limited level that held the bit two UI back and added 8 ps of
* data-dependent jitter.

.subckt serialiser_branch d ck ckb nstart pstart nend pend x vdd vss

* bit latch
XLTN d   ck    l   vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; 200 ohm logic driver, settles in 30 ps
XLTP d   ckb   l   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XLKP lk  da    vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; weak keeper
XLKN lk  da    vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XLFN lk  ckb   l   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XLFP lk  ck    l   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* data driver, settled before its window
XDAP da  l     vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; 3 fF on l, FO 5.5, FO4 48 ps at Wn 0.5 um (inverter_delay)
XDAN da  l     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDBP db  da    vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=2   ; charges x through both gates
XDBN db  da    vss vss sg13_lv_nmos w=3u   l=0.13u ng=2

* window gates
XTEN db  nend   m  vss sg13_lv_nmos w=3u   l=0.13u ng=2
XTEP db  pend   m  vdd sg13_lv_pmos w=6u   l=0.13u ng=2
XTSN x   nstart m  vss sg13_lv_nmos w=3u   l=0.13u ng=2   ; drain shared at x
XTSP x   pstart m  vdd sg13_lv_pmos w=6u   l=0.13u ng=2

* wire loads
XCW1 da  vss cparasitic c=0.3f   ; 3 um
XCW2 db  vss cparasitic c=0.5f   ; 5 um
XCW3 m   vss cparasitic c=0.5f   ; 5 um
XCW4 l   vss cparasitic c=0.3f   ; 3 um
XCW5 lk  vss cparasitic c=0.2f
.ends serialiser_branch

* ------------------------------------------------------------------------------
* Serialiser
* ------------------------------------------------------------------------------
* Window k is ph_k high and ph_(k+1) low, which is ph_k and ph_(k-1) both
* high. The P gates take the complementary phases (ph_(k+2) and ph_(k+1)),
* so no gate signal is made inside and every window edge is a bench phase edge.
*
* The word changes between 100 and 400 ps after ph0 rises, inside window 0, so
* d0 goes out in window 1 and d3 in window 0 of the next cycle. Each latch
* closes when its window opens, except that of d3, which closes a UI early (as
* ph90 falls) because window 0 opens on the word's next change. The first bit
* of a word leaves one UI after the ph0 edge that launched it.

.subckt serialiser d0 d1 d2 d3 ph0 ph90 ph180 ph270 out vdd vss

* branches             d   ck    ckb   nstart pstart nend   pend
XB0  d3 ph90  ph270 ph0   ph180 ph270 ph90  x vdd vss serialiser_branch
XB1  d0 ph270 ph90  ph90  ph270 ph0   ph180 x vdd vss serialiser_branch
XB2  d1 ph0   ph180 ph180 ph0   ph90  ph270 x vdd vss serialiser_branch
XB3  d2 ph90  ph270 ph270 ph90  ph180 ph0   x vdd vss serialiser_branch

* output stage, shared with mux_match
XO1P xo  x   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=2   ; FO 1.7 into XO2, FO2 29 ps at Wn 2 um (inverter_delay)
XO1N xo  x   vss vss sg13_lv_nmos w=2u   l=0.13u ng=2
XO2P out xo  vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=2   ; predriver and 40 um, FO 0.6, FO1 22 ps at Wn 2 um (inverter_delay)
XO2N out xo  vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2

* dummy loads
* Each phase pin drives a copy of the complement inverter of mux_match, so a
* phase pin and the clock pin of mux_match load their sources alike.
XQ0P q0  ph0   vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2   ; 21 fF at Wn 4 um, as mux_match in (inverter_delay)
XQ0N q0  ph0   vss vss sg13_lv_nmos w=4u   l=0.13u ng=2
XQ1P q1  ph90  vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2
XQ1N q1  ph90  vss vss sg13_lv_nmos w=4u   l=0.13u ng=2
XQ2P q2  ph180 vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2
XQ2N q2  ph180 vss vss sg13_lv_nmos w=4u   l=0.13u ng=2
XQ3P q3  ph270 vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2
XQ3N q3  ph270 vss vss sg13_lv_nmos w=4u   l=0.13u ng=2

* wire loads
XCW1 x   vss cparasitic c=3f     ; 30 um, four branches to the output stage
XCW2 xo  vss cparasitic c=1f     ; 10 um
XCW3 out vss cparasitic c=1f     ; 10 um to the cell edge
XCW4 q0  vss cparasitic c=1f
XCW5 q1  vss cparasitic c=1f
XCW6 q2  vss cparasitic c=1f
XCW7 q3  vss cparasitic c=1f
XCW8 ph0   vss cparasitic c=2f    ; 20 um phase strap per branch pair
XCW9 ph90  vss cparasitic c=2f
XCW10 ph180 vss cparasitic c=2f
XCW11 ph270 vss cparasitic c=2f
.ends serialiser
