* ==============================================================================
* predriver.sp           Pulse-width delay and non-overlap gate drive
* ==============================================================================

* ------------------------------------------------------------------------------
* Delay cell
* ------------------------------------------------------------------------------
* Inverter pair, shared with the comparator hold-off.

.subckt predriver_delay in out vdd vss
XP1  mid in  vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1   ; FO 1.4, FO2 33 ps at Wn 1 um (inverter_delay)
XN1  mid in  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XP2  out mid vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1   ; FO 1.7, FO2 29 ps at Wn 2 um (inverter_delay)
XN2  out mid vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
XCW1 mid vss cparasitic c=1f                            ; 10 um local
.ends predriver_delay

* ------------------------------------------------------------------------------
* Leg gate drivers
* ------------------------------------------------------------------------------
* Input u is the complement of the leg's data. x follows it through a fast
* inverter and xd through a slower one. The P gate falls only when both are
* high (NAND) and the N gate rises only when both are low (NOR), so both
* turn-on paths start from xd and both turn-off paths from x. The segment-2
* pass gates in the bridge hold each segment-2 gate 20 to 40 ps behind pg
* and ng, so every turn-off must lead the opposite turn-on by more than that.
*
* The two legs do different work and are sized apart. Leg A starts each
* pulse with no current in the coil, so its P turn-on (rising lobe) and N
* turn-on (falling lobe) are matched and its gaps may be long. Leg B ends the
* pulse while the coil carries its full current, which slews the coil node to
* the far rail by itself, so leg B turns on quickly and its coil node stays
* within about 0.2 V of the rails.

.subckt predriver_leg_start u pg ng vdd vss

* fast and slow copies
XXP  x   u   vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=2   ; FO 4.1, FO4 39 ps at Wn 4 um (inverter_delay)
XXN  x   u   vss vss sg13_lv_nmos w=3u   l=0.13u ng=1
XDP  xd  u   vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2   ; slow rise, sets the P turn-on
XDN  xd  u   vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2   ; slow fall, sets the N turn-on

* P gate path
XAP1 p1  x   vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=2   ; NAND2
XAP2 p1  xd  vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=2
XAN1 p1  x   pn  vss sg13_lv_nmos w=16u  l=0.13u ng=4
XAN2 pn  xd  vss vss sg13_lv_nmos w=16u  l=0.13u ng=4
XBP1 p2  p1  vdd vdd sg13_lv_pmos w=24u  l=0.13u ng=6
XBN1 p2  p1  vss vss sg13_lv_nmos w=20u  l=0.13u ng=4   ; strong fall, P turn-off, FO 3 (inverter_delay)
XFP1 pg  p2  vdd vdd sg13_lv_pmos w=80u  l=0.13u ng=16  ; 0.87 pF of P gate, FO 4.6, FO4 36 ps at Wn 32 um (inverter_delay)
XFN1 pg  p2  vss vss sg13_lv_nmos w=52u  l=0.13u ng=13  ; P turn-on edge, a weaker pull-down shrinks the short-mode lobe

* N gate path
XOP1 n1  x   nq  vdd sg13_lv_pmos w=10u  l=0.13u ng=2   ; NOR2
XOP2 nq  xd  vdd vdd sg13_lv_pmos w=10u  l=0.13u ng=2
XON1 n1  x   vss vss sg13_lv_nmos w=4u   l=0.13u ng=1
XON2 n1  xd  vss vss sg13_lv_nmos w=4u   l=0.13u ng=1
XBP2 n2  n1  vdd vdd sg13_lv_pmos w=16u  l=0.13u ng=4   ; strong rise, N turn-off, FO 2.8 (inverter_delay)
XBN2 n2  n1  vss vss sg13_lv_nmos w=8u   l=0.13u ng=2   ; N turn-on, matched to the P turn-on
XFP2 ng  n2  vdd vdd sg13_lv_pmos w=30u  l=0.13u ng=6
XFN2 ng  n2  vss vss sg13_lv_nmos w=32u  l=0.13u ng=8   ; 0.28 pF of N gate, FO 2.9 (inverter_delay)

* wire loads, 20 um each
XCW1 x  vss cparasitic c=2f
XCW2 xd vss cparasitic c=2f
XCW3 p1 vss cparasitic c=2f
XCW4 p2 vss cparasitic c=2f
XCW5 n1 vss cparasitic c=2f
XCW6 n2 vss cparasitic c=2f
.ends predriver_leg_start

.subckt predriver_leg_end u pg ng vdd vss

* fast and slow copies
XXP  x   u   vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2
XXN  x   u   vss vss sg13_lv_nmos w=8u   l=0.13u ng=2   ; fast fall, P turn-off
XDP  xd  u   vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2   ; xd within about 15 ps of x
XDN  xd  u   vss vss sg13_lv_nmos w=6u   l=0.13u ng=2

* P gate path
XAP1 p1  x   vdd vdd sg13_lv_pmos w=16u  l=0.13u ng=4   ; NAND2, fast rise for P turn-off
XAP2 p1  xd  vdd vdd sg13_lv_pmos w=16u  l=0.13u ng=4
XAN1 p1  x   pn  vss sg13_lv_nmos w=32u  l=0.13u ng=8
XAN2 pn  xd  vss vss sg13_lv_nmos w=32u  l=0.13u ng=8
XBP1 p2  p1  vdd vdd sg13_lv_pmos w=48u  l=0.13u ng=12
XBN1 p2  p1  vss vss sg13_lv_nmos w=32u  l=0.13u ng=8
XFP1 pg  p2  vdd vdd sg13_lv_pmos w=140u l=0.13u ng=35  ; P turn-off ahead of the coil node's slew
XFN1 pg  p2  vss vss sg13_lv_nmos w=80u  l=0.13u ng=20  ; P turn-on catches the node near the rail

* N gate path
XOP1 n1  x   nq  vdd sg13_lv_pmos w=20u  l=0.13u ng=5   ; NOR2
XOP2 nq  xd  vdd vdd sg13_lv_pmos w=20u  l=0.13u ng=5
XON1 n1  x   vss vss sg13_lv_nmos w=6u   l=0.13u ng=2
XON2 n1  xd  vss vss sg13_lv_nmos w=6u   l=0.13u ng=2
XBP2 n2  n1  vdd vdd sg13_lv_pmos w=16u  l=0.13u ng=4   ; N turn-off
XBN2 n2  n1  vss vss sg13_lv_nmos w=12u  l=0.13u ng=3
XFP2 ng  n2  vdd vdd sg13_lv_pmos w=40u  l=0.13u ng=10  ; N turn-on catches the node near ground
XFN2 ng  n2  vss vss sg13_lv_nmos w=32u  l=0.13u ng=8

* wire loads, 20 um each
XCW1 x  vss cparasitic c=2f
XCW2 xd vss cparasitic c=2f
XCW3 p1 vss cparasitic c=2f
XCW4 p2 vss cparasitic c=2f
XCW5 n1 vss cparasitic c=2f
XCW6 n2 vss cparasitic c=2f
.ends predriver_leg_end

* ------------------------------------------------------------------------------
* Predriver
* ------------------------------------------------------------------------------

* Both modes take the two-cell tap, so short is not used here. In short mode
* the bridge's shunt pulls an undriven leg after its partner, so the coil sees
* the pulse less the dead time, 50 to 67 ps at tt and fast and 86 to 96 ps at
* slow (hbridge bench). A one-cell tap left the falling pulse almost nothing.

.subckt predriver in short pa na pb nb vdd vss

* input
XIP  inb in  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1  ; 6 fF at in, FO 3.1, FO4 47 ps at Wn 1 um (inverter_delay)
XIN  inb in  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

* leg B delay, two cells
* The dummy loads keep each cell at the fan-out that gives t_pulse its 90 ps.
XD1  inb t1 vdd vss predriver_delay
XD2  t1  t2 vdd vss predriver_delay
XT1P d1  t1  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1  ; dummy load on t1
XT1N d1  t1  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
XT2P d2  t2  vdd vdd sg13_lv_pmos w=5u   l=0.13u ng=1  ; dummy load on t2, 6 ps more t_pulse than 3u/1.5u
XT2N d2  t2  vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

* leg buffers
* NAND-NANDs with tied inputs, equal for both legs, so the legs differ only by
* the two cells and their own drivers. The 4 um pull-ups give ua and ub
* rise times close to their fall times.
XM3P m2  t2     vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM4P m2  vdd    vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM3N m2  t2     mq2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XM4N mq2 vdd    vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM5P ub  vdd    vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM6P ub  m2     vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM5N ub  vdd    mq3 vss sg13_lv_nmos w=4u l=0.13u ng=1
XM6N mq3 m2     vss vss sg13_lv_nmos w=4u l=0.13u ng=1

XR1P r1  inb    vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XR2P r1  vdd    vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XR1N r1  inb    rq1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XR2N rq1 vdd    vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XR5P ua  r1     vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XR6P ua  vdd    vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XR5N ua  r1     rq3 vss sg13_lv_nmos w=4u l=0.13u ng=1
XR6N rq3 vdd    vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* leg drivers
XLA  ua pa na vdd vss predriver_leg_start
XLB  ub pb nb vdd vss predriver_leg_end

* wire loads
XCW1 inb vss cparasitic c=2f   ; 20 um
XCW2 t1  vss cparasitic c=2f   ; 20 um
XCW5 t2  vss cparasitic c=1f   ; 10 um
XCW3 ua  vss cparasitic c=3f   ; 30 um
XCW4 ub  vss cparasitic c=3f   ; 30 um
.ends predriver
