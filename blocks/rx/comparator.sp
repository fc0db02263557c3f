* ==============================================================================
* comparator.sp           Receive comparator: lobe detectors, state latch
* ==============================================================================
* The hysteresis is made by two lobe detectors and a state latch. A positive
* lobe above the threshold sets the latch and a negative one resets it, so no
* lobe holds the state for any number of UIs. After each decision the other
* detector is blanked for the hold-off window, which is the raised threshold:
* it does not depend on the th code. In cal mode the two detectors are tied
* into one comparison of their margins, trim included, and out follows it.

* ------------------------------------------------------------------------------
* Logic cells
* ------------------------------------------------------------------------------

.subckt comparator_inv a y vdd vss
XP   y   a   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XN   y   a   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator_inv

.subckt comparator_nand a b y vdd vss
XP1  y   a   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP2  y   b   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN1  y   a   n1  vss sg13_lv_nmos w=1u l=0.13u ng=1
XN2  n1  b   vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator_nand

.subckt comparator_nand4 a b c d y vdd vss
XP1  y   a   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP2  y   b   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP3  y   c   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP4  y   d   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN1  y   a   n1  vss sg13_lv_nmos w=1u l=0.13u ng=1
XN2  n1  b   n2  vss sg13_lv_nmos w=1u l=0.13u ng=1
XN3  n2  c   n3  vss sg13_lv_nmos w=1u l=0.13u ng=1
XN4  n3  d   vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator_nand4

.subckt comparator_nor a b y vdd vss
XP1  n1  a   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XP2  y   b   n1  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XN1  y   a   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2  y   b   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator_nor

.subckt comparator_nor3 a b c y vdd vss
XP1  n1  a   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1
XP2  n2  b   n1  vdd sg13_lv_pmos w=3u   l=0.13u ng=1
XP3  y   c   n2  vdd sg13_lv_pmos w=3u   l=0.13u ng=1
XN1  y   a   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2  y   b   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN3  y   c   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator_nor3

.subckt comparator_and a b y vdd vss
XN   a   b   n   vdd vss comparator_nand
XI   n   y   vdd vss comparator_inv
.ends comparator_and

* The predriver's t_pulse cell, device for device, so the window tracks t_pulse.
.subckt comparator_delay in out vdd vss
XP1  mid in  vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1
XN1  mid in  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XP2  out mid vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1
XN2  out mid vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
XCW1 mid vss cparasitic c=1f
.ends comparator_delay

* ------------------------------------------------------------------------------
* Threshold DAC
* ------------------------------------------------------------------------------
* A unit of w=1u l=0.5u carries 5 uA from nbias; the code units are half that,
* 2.5 uA a step.

.subckt comparator_dac out th5 th4 th3 th2 th1 th0 base nbias vss
XSB  out  base  db   vss sg13_lv_nmos w=1u l=0.13u ng=1
XDB  db   nbias vss  vss sg13_lv_nmos w=1u   l=0.5u m=1   ; 5 uA floor
XS0  out  th0   d0   vss sg13_lv_nmos w=1u l=0.13u ng=1
XD0  d0   nbias vss  vss sg13_lv_nmos w=0.5u l=0.5u m=1
XS1  out  th1   d1   vss sg13_lv_nmos w=1u l=0.13u ng=1
XD1  d1   nbias vss  vss sg13_lv_nmos w=0.5u l=0.5u m=2
XS2  out  th2   d2   vss sg13_lv_nmos w=1u l=0.13u ng=1
XD2  d2   nbias vss  vss sg13_lv_nmos w=0.5u l=0.5u m=4
XS3  out  th3   d3   vss sg13_lv_nmos w=1u l=0.13u ng=1
XD3  d3   nbias vss  vss sg13_lv_nmos w=0.5u l=0.5u m=8
XS4  out  th4   d4   vss sg13_lv_nmos w=2u l=0.13u ng=1   ; wider switches keep
XD4  d4   nbias vss  vss sg13_lv_nmos w=0.5u l=0.5u m=16  ; the units saturated
XS5  out  th5   d5   vss sg13_lv_nmos w=4u l=0.13u ng=1
XD5  d5   nbias vss  vss sg13_lv_nmos w=0.5u l=0.5u m=32
.ends comparator_dac

* ------------------------------------------------------------------------------
* Lobe detector
* ------------------------------------------------------------------------------
* fire is high while a - b exceeds the threshold, which is the DAC current sunk
* from the mirror's diode side. The pair runs in strong inversion (gm/ID near 6
* at L 0.3, gmid_nmos) so that it stays linear over the preamplified lobe.

.subckt comparator_detector a b fire x md th5 th4 th3 th2 th1 th0 base nbias vdd vss
XMT  t    nbias vss  vss sg13_lv_nmos w=1u l=0.5u m=40      ; 200 uA tail
XMA  x    a     t    vss sg13_lv_nmos w=4u l=0.3u ng=1      ; linear to +-0.3 V
XMB  md   b     t    vss sg13_lv_nmos w=4u l=0.3u ng=1
XPD  md   md    vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XPO  x    md    vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XDAC md   th5 th4 th3 th2 th1 th0 base nbias vss comparator_dac
XI1  x    f1    vdd vss comparator_inv
XI2  f1   f2    vdd vss comparator_inv
XI3  f2   fire  vdd vss comparator_inv
XCW1 x    vss   cparasitic c=1f                               ; 10 um local
XCW2 md   vss   cparasitic c=1f
.ends comparator_detector

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

.subckt comparator inp inn en cal short os4 os3 os2 os1 os0 th5 th4 th3 th2 th1 th0 out vdd vss

* controls
XIEN en    enb    vdd vss comparator_inv
XICA cal   calb   vdd vss comparator_inv
XISH short shortb vdd vss comparator_inv
XIOS os4   os4b   vdd vss comparator_inv

* reference, about 40 uA into 8 units
XMRE rtop  enb   vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRRF rtop  nbias vss   rppd w=0.5u l=33u                      ; 17 kohm
XMRF nbias nbias vss   vss sg13_lv_nmos w=1u l=0.5u m=8
XMRO nbias enb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; off when en=0
XCRF nbias vss   cap_cmim w=6u l=6u                           ; 54 fF

* AC coupling; the received pulses carry no DC
XCCP inp   gp    cap_cmim w=12u l=12u                         ; 216 fF, 10x the
XCCN inn   gn    cap_cmim w=12u l=12u                         ; preamp input

* preamplifiers: self-biased inverters, each at its own trip point
XAPP pa    gp    vdd   vdd sg13_lv_pmos w=8u l=0.13u ng=1     ; trip point near
XAPN pa    gp    pf    vss sg13_lv_nmos w=2u l=0.13u ng=1     ; 0.65 V for the pairs
XANP na    gn    vdd   vdd sg13_lv_pmos w=8u l=0.13u ng=1
XANN na    gn    pf    vss sg13_lv_nmos w=2u l=0.13u ng=1
XAPF pf    en    vss   vss sg13_lv_nmos w=8u l=0.13u ng=2     ; power-down foot
XRFP pa    gp    vss   rppd w=0.5u l=115u                     ; 60 kohm, 2 ns with
XRFN na    gn    vss   rppd w=0.5u l=115u                     ; the Miller input

* offset trim: os4 = 1 raises the reset detector's threshold, which moves the
* centre of the hysteresis down, the same as adding to inp - inn
XMON trr   os4   osum  vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOP trs   os4b  osum  vss sg13_lv_nmos w=1u l=0.13u ng=1
XO0  osum  os0   e0    vss sg13_lv_nmos w=1u l=0.13u ng=1
XE0  e0    nbias vss   vss sg13_lv_nmos w=0.5u l=0.5u m=1
XO1  osum  os1   e1    vss sg13_lv_nmos w=1u l=0.13u ng=1
XE1  e1    nbias vss   vss sg13_lv_nmos w=0.5u l=0.5u m=2
XO2  osum  os2   e2    vss sg13_lv_nmos w=1u l=0.13u ng=1
XE2  e2    nbias vss   vss sg13_lv_nmos w=0.5u l=0.5u m=4
XO3  osum  os3   e3    vss sg13_lv_nmos w=1u l=0.13u ng=1
XE3  e3    nbias vss   vss sg13_lv_nmos w=0.5u l=0.5u m=8

* lobe detectors
XDS  na    pa    set   xs  trs th5 th4 th3 th2 th1 th0 vdd nbias vdd vss comparator_detector
XDR  pa    na    reset xr  trr th5 th4 th3 th2 th1 th0 vdd nbias vdd vss comparator_detector

* cal mode: each detector's output node is tied to the other's mirror diode.
* Each node then carries one pair current of each sign plus the other side's
* threshold and trim, so xs - xr follows the difference of the two margins
* (about 19 mV a trim step at tt) instead of each detector firing alone
XKS  xs    cal   trr   vss sg13_lv_nmos w=1u l=0.13u ng=1
XKR  xr    cal   trs   vss sg13_lv_nmos w=1u l=0.13u ng=1

* cal readout: the tie puts xs on trr and xr on trs, and the diode nodes
* take the pair's gates without loading the fast output nodes. trr below trs
* means the set side leads, so caln falls and calout rises. Out of cal mode
* cs and caln are grounded, so the pair is off, draws nothing and adds about
* 2 fF to each diode node
XCT  cs    calb  vdd   vdd sg13_lv_pmos w=2u l=0.5u             ; tail, cal only
XCS  cs    calb  vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCA  cd    trr   cs    vdd sg13_lv_pmos w=1u l=1u
XCB  caln  trs   cs    vdd sg13_lv_pmos w=1u l=1u
XCD  cd    cd    vss   vss sg13_lv_nmos w=1u l=2u
XCM  caln  cd    vss   vss sg13_lv_nmos w=1u l=2u
XCZ  caln  calb  vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCO  caln  calb  calout vdd vss comparator_nor

* hold-off: each lobe, and then the window after the state changed, blanks
* the other detector so that the tail cannot undo the decision. The gates are
* kept few, so the window starts before the lobe's own pulse ends
XBS  reset  recent_low  go_set     vdd vss comparator_nor
XBR  set    recent_high go_reset   vdd vss comparator_nor
XGS  set    go_set      s_eff      vdd vss comparator_and
XGR  reset  go_reset    r_eff      vdd vss comparator_and

* start-up hold: rest is high while en is low and in cal mode, and for the
* front end's settling after en rises. settle2 (88 kohm, 150 fF, 13 ns) passes
* the NAND's threshold about 12 ns after a long power-down, inside the 4 word
* clocks of a wake from idle. Its pull-down is weak, so a 150 ps low pulse on
* en barely moves it. settle1 (25 kohm, 24 fF) is emptied by any low pulse and
* holds rest for about 0.5 ns, long enough to reset a set latch at slow
XS1P u1    enb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XS1R u1    settle1 vss rppd w=0.5u l=48u                        ; 25 kohm
XS1N settle1 enb vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
XS1C settle1 vss cap_cmim w=4u l=4u                             ; 24 fF
XS2P u2    enb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XS2R u2    settle2 vss rppd w=0.5u l=170u                       ; 88 kohm
XS2N settle2 enb vss   vss sg13_lv_nmos w=0.5u l=4u
XS2C settle2 vss cap_cmim w=10u l=10u                           ; 150 fF
XSH  en    settle1 settle2 calb rest vdd vss comparator_nand4

* state latch, held at the rest level by rest
XLQ  r_eff  qb    rest  q     vdd vss comparator_nor3
XLB  s_eff  q     qb    vdd vss comparator_nor
XQB1 q     qn    vdd vss comparator_inv
XQB2 qn    qs    vdd vss comparator_inv

* window: the state differs from its copy two t_pulse cells back (one in
* short mode); with the detector and latch delays it ends before the next lobe
XH1  qs    h1    vdd vss comparator_delay
XH2  h1    h2    vdd vss comparator_delay
XMS1 h2    shortb ml   vdd vss comparator_nand
XMS2 h1    short  ms   vdd vss comparator_nand
XMS3 ml    ms    qd    vdd vss comparator_nand
XQDB qd    qdb   vdd vss comparator_inv
XWH  qb    qd    cal   recent_high vdd vss comparator_nor3
XWL  q     qdb   cal   recent_low  vdd vss comparator_nor3

* output
XQO  calout qs   qo    vdd vss comparator_nor
XOP  out   qo    vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1         ; 10 fF in 25 ps
XON  out   qo    vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* wire loads
XCW1 gp    vss   cparasitic c=2f
XCW2 gn    vss   cparasitic c=2f
XCW3 pa    vss   cparasitic c=3f                               ; to both detectors
XCW4 na    vss   cparasitic c=3f
XCW5 q     vss   cparasitic c=2f
.ends comparator
