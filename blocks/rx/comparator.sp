* ==============================================================================
* comparator.sp           Receive comparator: wideband front end, lobe detectors
* ==============================================================================

* The block is drawn (layout/comparator.py), and sign-off simulates its
* extracted layout with the real wiring, so no estimated wire load is written
* here.

* ------------------------------------------------------------------------------
* Logic cells
* ------------------------------------------------------------------------------

.subckt comparator_inv a y vdd vss
XP   y   a   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XN   y   a   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator_inv

* Buffer for the output NAND's 5 um of gates
.subckt comparator_invx a y vdd vss
XP   y   a   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN   y   a   vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator_invx

.subckt comparator_nand a b y vdd vss
XP1  y   a   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP2  y   b   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN1  y   a   n1  vss sg13_lv_nmos w=1u l=0.13u ng=1
XN2  n1  b   vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator_nand

.subckt comparator_nand3 a b c y vdd vss
XP1  y   a   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XP2  y   b   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XP3  y   c   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XN1  y   a   n1  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XN2  n1  b   n2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XN3  n2  c   vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends comparator_nand3

* Gating NAND4. Its 5 um stack pulls sb low on the short set pulse of a lobe
* near the trip point, which left a 3 um stack's latch half set to fall back.
.subckt comparator_nand4 a b c d y vdd vss
XP1  y   a   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP2  y   b   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP3  y   c   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP4  y   d   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN1  y   a   n1  vss sg13_lv_nmos w=5u l=0.13u ng=1
XN2  n1  b   n2  vss sg13_lv_nmos w=5u l=0.13u ng=1
XN3  n2  c   n3  vss sg13_lv_nmos w=5u l=0.13u ng=1
XN4  n3  d   vss vss sg13_lv_nmos w=5u l=0.13u ng=1
.ends comparator_nand4

* Strong three-input NAND for the nodes that start the hold-off
.subckt comparator_nand3x a b c y vdd vss
XP1  y   a   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XP2  y   b   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XP3  y   c   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN1  y   a   n1  vss sg13_lv_nmos w=3u l=0.13u ng=1
XN2  n1  b   n2  vss sg13_lv_nmos w=3u l=0.13u ng=1
XN3  n2  c   vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends comparator_nand3x

.subckt comparator_nandx a b y vdd vss
XP1  y   a   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XP2  y   b   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN1  y   a   n1  vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2  n1  b   vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends comparator_nandx

.subckt comparator_nor a b y vdd vss
XP1  n1  a   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XP2  y   b   n1  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XN1  y   a   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2  y   b   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator_nor

* Output NAND3, a copy of the latch's q gate that drives out's 10 fF
.subckt comparator_nandout a b c y vdd vss
XP1  y   a   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XP2  y   b   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XP3  y   c   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XN1  y   a   n1  vss sg13_lv_nmos w=3u   l=0.13u ng=1
XN2  n1  b   n2  vss sg13_lv_nmos w=3u   l=0.13u ng=1
XN3  n2  c   vss vss sg13_lv_nmos w=3u   l=0.13u ng=1
.ends comparator_nandout

* The predriver's t_pulse cell, device for device, so the hold-off tracks t_pulse.
.subckt comparator_delay in out vdd vss
XP1  mid in  vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1
XN1  mid in  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XP2  out mid vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1
XN2  out mid vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
.ends comparator_delay

* ------------------------------------------------------------------------------
* Lobe detector
* ------------------------------------------------------------------------------
* fire is high while a - b exceeds the threshold. The DAC's current through
* the series resistor of input a sets the threshold as I x R in front of the
* first pair, so the pairs behind it only need gain near their trip point and
* may saturate on a lobe. Both stages are resistor loaded and recover within
* a few time constants of 30 ps.

.subckt comparator_detector a b fire fireb th5 th4 th3 th2 th1 th0 nb vcas vdd vss

* threshold shift
XRTA a    ga   vss rppd w=0.5u l=4.5u                         ; 2.5 kohm, 4 mV a code
XRTB b    gb   vss rppd w=0.5u l=4.5u
XCAS ga   vcas dsum vss sg13_lv_nmos w=1u l=0.13u ng=1        ; hides the switches from ga
XCAD gb   vss  dsum_dummy vss sg13_lv_nmos w=1u l=0.13u ng=1  ; matches ga's load

* threshold DAC, 1.5 uA a code from units of w=0.2u l=0.5u on nb
* (nb carries 7.75 uA/um)
XS0  dsum th0  d0   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD0  d0   nb   vss  vss sg13_lv_nmos w=0.2u l=0.5u m=1
XS1  dsum th1  d1   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1  d1   nb   vss  vss sg13_lv_nmos w=0.2u l=0.5u m=2
XS2  dsum th2  d2   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2  d2   nb   vss  vss sg13_lv_nmos w=0.2u l=0.5u m=4
XS3  dsum th3  d3   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD3  d3   nb   vss  vss sg13_lv_nmos w=0.2u l=0.5u m=8
XS4  dsum th4  d4   vss sg13_lv_nmos w=1u   l=0.13u ng=1
XD4  d4   nb   vss  vss sg13_lv_nmos w=0.2u l=0.5u m=16
XS5  dsum th5  d5   vss sg13_lv_nmos w=2u   l=0.13u ng=1
XD5  d5   nb   vss  vss sg13_lv_nmos w=0.2u l=0.5u m=32

* first gain stage
XA   xa   ga   s1   vss sg13_lv_nmos w=2u l=0.16u ng=1      ; gm/ID 8 (gmid_nmos), 6.9 mV sigma a device
XB   xb   gb   s1   vss sg13_lv_nmos w=2u l=0.16u ng=1      ; l above minimum for the 2 nm length spread
XT1  s1   nb   vss  vss sg13_lv_nmos w=6u l=0.5u m=3          ; 140 uA
XRA  vdd  xa   vss rppd w=0.5u l=9.5u                         ; 4.9 kohm, gain 2.9, 35 ps with 7 fF
XRB  vdd  xb   vss rppd w=0.5u l=9.5u

* second gain stage
XC   ya   xb   s2   vss sg13_lv_nmos w=2u l=0.16u ng=1      ; as XA, for matching
XD   yb   xa   s2   vss sg13_lv_nmos w=2u l=0.16u ng=1
XT2  s2   nb   vss  vss sg13_lv_nmos w=6u l=0.5u m=3          ; 140 uA
XRC  vdd  ya   vss rppd w=0.5u l=9.5u
XRD  vdd  yb   vss rppd w=0.5u l=9.5u
XXA  ya   yb   s4   vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; gm R 0.5, lifts the gain 2 x
XXB  yb   ya   s4   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT4  s4   nb   vss  vss sg13_lv_nmos w=2.7u l=0.5u            ; 20 uA

* differential to CMOS
XE   m    yb   s3   vss sg13_lv_nmos w=1u l=0.13u ng=1
XF   z    ya   s3   vss sg13_lv_nmos w=1u l=0.13u ng=1
XT3  s3   nb   vss  vss sg13_lv_nmos w=4u l=0.5u m=4          ; 125 uA, slews 6 fF by 0.6 V in 30 ps
XPM  m    m    vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPZ  z    m    vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; 2:1, to pull z up fast
XI1P fireb z   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1      ; trips near 0.5 V, FO 2, 30 ps (inverter_delay)
XI1N fireb z   vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1
XI2P fire fireb vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1      ; 10 fF of gates, FO 2.5
XI2N fire fireb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends comparator_detector

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

.subckt comparator inp inn en cal short os4 os3 os2 os1 os0 th5 th4 th3 th2 th1 th0 out vdd vss

* controls
XIEN en    enb    vdd vss comparator_inv
XISH short shortb vdd vss comparator_inv
XIOS os4   os4b   vdd vss comparator_inv
XRUN enb   cal    run    vdd vss comparator_nor
XRNB run   runb   vdd vss comparator_inv

* constant-gm reference: gm of XBN1 is 1/R of XRBG, the rppd of the loads
XBP1 bn    pb    vdd   vdd sg13_lv_pmos w=4u l=0.5u
XBP2 pb    pb    vdd   vdd sg13_lv_pmos w=4u l=0.5u
XBN1 bn    bn    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
XBN2 pb    bn    sr    vss sg13_lv_nmos w=4u l=0.13u ng=1      ; K = 4
XRBG sr    vss   vss   rppd w=0.5u l=7.5u                      ; 4 kohm
XBP3 nb    pb    vdd   vdd sg13_lv_pmos w=4u l=0.5u m=2        ; 2 x, to charge nb's 0.7 pF of gates
XBN3 nb    nb    vss   vss sg13_lv_nmos w=4u l=0.5u m=2        ; 60 uA
XCNB nb    vss   cap_cmim w=5u l=5u

* reference start-up and power-down
XSU1 st    enb   vdd   vdd sg13_lv_pmos w=0.5u l=0.5u
XSU2 st    bn    vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1
XSU3 st    enb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSU4 pb    st    bn    vss sg13_lv_nmos w=1u   l=0.13u ng=1
XPD1 pb    en    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XPD2 bn    enb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPD3 nb    enb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Input bias at 0.78 vdd. It stays on while en is low, like the coil bias, so
* that the coupling nodes are already settled at a wake.
XVR1 vdd   vbias vss   rhigh w=0.5u l=3.7u                    ; 11 kohm
XVR2 vbias vss   vss   rhigh w=0.5u l=13.2u                   ; 39 kohm

* AC coupling into the front end; 150 fF with 300 kohm is a 45 ns high-pass
XCCP inp   gp    cap_cmim w=10u l=10u
XCCN inn   gn    cap_cmim w=10u l=10u
XRGP gp    vbias vss   rhigh w=0.5u l=100u
XRGN gn    vbias vss   rhigh w=0.5u l=100u

* The wake switches short the coupling nodes to vbias while en is low or cal
* is high. The 45 ns time constant would otherwise hold the front end off
* for about 100 ns after a wake.
XWPP gp    run   vbias vdd sg13_lv_pmos w=1u l=0.13u ng=1
XWPN gp    runb  vbias vss sg13_lv_nmos w=1u l=0.13u ng=1
XWNP gn    run   vbias vdd sg13_lv_pmos w=1u l=0.13u ng=1
XWNN gn    runb  vbias vss sg13_lv_nmos w=1u l=0.13u ng=1

* front end: resistor-loaded pair
XFA  fen   gp    ft    vss sg13_lv_nmos w=8u l=0.2u ng=4       ; 29 uA/um, gm/ID 8.5, 2 mS (gmid_nmos)
XFB  fep   gn    ft    vss sg13_lv_nmos w=8u l=0.2u ng=4       ; 1.6 um2, 4.4 mV sigma for the pair
XFT  ft    nb    vss   vss sg13_lv_nmos w=4u l=0.5u m=15       ; 465 uA
XFRA vdd   fen   vss   rppd w=1u l=5u                          ; 1.45 kohm, gain 1.4 at the lobe
XFRB vdd   fep   vss   rppd w=1u l=5u

* offset trim: os4 = 1 sinks from fen, which adds to inp - inn
XTN  fen   os4   tsum  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTP  fep   os4b  tsum  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XO0  tsum  os0   e0    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XE0  e0    nb    vss   vss sg13_lv_nmos w=0.6u l=0.5u m=1     ; 2.6 to 2.8 mV a step at the input
XO1  tsum  os1   e1    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XE1  e1    nb    vss   vss sg13_lv_nmos w=0.6u l=0.5u m=2
XO2  tsum  os2   e2    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XE2  e2    nb    vss   vss sg13_lv_nmos w=0.6u l=0.5u m=4
XO3  tsum  os3   e3    vss sg13_lv_nmos w=1u   l=0.13u ng=1
XE3  e3    nb    vss   vss sg13_lv_nmos w=0.6u l=0.5u m=8

* lobe detectors
XDS  fep   fen   set   setb   th5 th4 th3 th2 th1 th0 nb vbias vdd vss comparator_detector
XDR  fen   fep   reset resetb th5 th4 th3 th2 th1 th0 nb vbias vdd vss comparator_detector

* Gated detectors and state latch, held at rest (q = 0) while run is low. A
* firing detector blanks the other one at once through its inverted output,
* because the hold-off window opens only after the latch has switched.
XGS  set   go_set   resetb run sb vdd vss comparator_nand4
XGR  reset go_reset setb   run rb vdd vss comparator_nand4
XLQ  sb    qb    q     vdd vss comparator_nandx
XLB  rb    q     run   qb  vdd vss comparator_nand3x

* Hold-off: any firing sets w, and w falls once it has passed the delay
* cell. The cell stays high for one more cell delay after w falls, so a
* firing in that time holds w only while it lasts.
XWA  sb    rb    wl    w   vdd vss comparator_nand3x
XWB  w     db    wl    vdd vss comparator_nand
XH1  w     d     vdd vss comparator_delay
XDI  d     db    vdd vss comparator_inv
XBS  w     qb    go_set   vdd vss comparator_nand
XBR  w     q     go_reset vdd vss comparator_nand

* cal readout: short picks the set detector (0) or the inverted reset detector (1)
XCS1 set    shortb ns   vdd vss comparator_nand
XCS2 resetb short  nr   vdd vss comparator_nand
XCS3 ns     nr     sel  vdd vss comparator_nand

* out is a second copy of the latch's q gate behind a buffered sb. A set
* reaches out through sb, two inverters and the NAND3, a reset through rb,
* qb and the NAND3. The buffer keeps out's gates off sb, which would
* otherwise fall too slowly for the latch to take a set that the other
* detector cuts short.
XOB1 sb    sbi   vdd   vss   comparator_inv
XOB2 sbi   sbd   vdd   vss   comparator_invx
XOC  en    cal   sel   calb  vdd vss comparator_nand3
XOD  sbd   qb    calb  out   vdd vss comparator_nandout

.ends comparator
