* ==============================================================================
* mux_match.sp           Clock launch stage matched to the serialiser
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable flop, falling edge of in
* ------------------------------------------------------------------------------
* ck is high while in is low. The slave opens as in falls, so the retimed
* enable moves only while in is low and the branch that passes it is closed.

.subckt mux_match_flop d ck q vdd vss

* clock complement
XKP  ckb ck  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; FO 1.7, FO2 34 ps at Wn 0.5 um (inverter_delay)
XKN  ckb ck  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* master, open while in is high
XM1N d   ckb ma  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1P d   ck  ma  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XM2P mb  ma  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; FO 1.7 through the slave, FO2 34 ps at Wn 0.5 um (inverter_delay)
XM2N mb  ma  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3P mc  mb  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; weak feedback
XM3N mc  mb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4N mc  ck  ma  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4P mc  ckb ma  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* slave, open while in is low
XS1N mb  ck  sa  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1P mb  ckb sa  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XS2P q   sa  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; FO 1.9, FO2 34 ps at Wn 0.5 um (inverter_delay)
XS2N q   sa  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS3P sc  q   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; weak feedback
XS3N sc  q   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS4N sc  ckb sa  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS4P sc  ck  sa  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* wire loads
XCW1 ckb vss cparasitic c=0.5f
XCW2 ma  vss cparasitic c=0.3f
XCW3 mb  vss cparasitic c=0.3f
XCW4 sa  vss cparasitic c=0.3f
XCW5 q   vss cparasitic c=0.5f
.ends mux_match_flop

* ------------------------------------------------------------------------------
* Branch, the two transmission gates of serialiser_branch
* ------------------------------------------------------------------------------

.subckt mux_match_branch db nstart pstart nend pend x vdd vss
XTEN db  nend   m  vss sg13_lv_nmos w=3u   l=0.13u ng=2
XTEP db  pend   m  vdd sg13_lv_pmos w=6u   l=0.13u ng=2
XTSN x   nstart m  vss sg13_lv_nmos w=3u   l=0.13u ng=2
XTSP x   pstart m  vdd sg13_lv_pmos w=6u   l=0.13u ng=2
XCW1 m   vss cparasitic c=0.5f
.ends mux_match_branch

* ------------------------------------------------------------------------------
* Clock launch stage
* ------------------------------------------------------------------------------
* Four branches load x as the serialiser's four do. The high branch passes the
* retimed enable while in is high, the low branch passes 0 while in is low,
* and two branches with their far gates held open copy the serialiser branch
* that stays on x for a UI after its window.

.subckt mux_match in en out vdd vss

* complement of in
* The P gates of the branches lag in by this inverter, where the serialiser
* takes both gate polarities from the phases. Wide devices keep the lag short,
* and the two working branches get stronger drivers than the serialiser
* (7.5u P for the rise and 3.4u N for the fall, against 6u and 3u) to take up
* the rest. x, the gates and the output stage are the serialiser's.
XIP  inb in  vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2   ; FO 2.1, FO2 27 ps at Wn 4 um (inverter_delay)
XIN  inb in  vss vss sg13_lv_nmos w=4u   l=0.13u ng=2

* enable, retimed and inverted for the branch driver
XF   en  inb enr vdd vss mux_match_flop
XEP  enb enr vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; FO 7.1, FO8 77 ps at Wn 0.5 um (inverter_delay)
XEN  enb enr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* branch drivers, high passes enr and low passes 0
XHP  dbh enb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2   ; rise and fall widths set by the slow-corner mismatch, -4 and -6 ps at 8u and 4u
XHN  dbh enb vss vss sg13_lv_nmos w=4u   l=0.13u ng=2
XLP  dbl vdd vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2
XLN  dbl vdd vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2

* branches             db   nstart pstart nend pend
XBH  dbh in  inb vdd vss x vdd vss mux_match_branch
XBL  dbl inb in  vdd vss x vdd vss mux_match_branch
XBD1 dbl inb in  vss vdd x vdd vss mux_match_branch
XBD2 dbl in  inb vss vdd x vdd vss mux_match_branch

* output stage, as in the serialiser
XO1P xo  x   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=2
XO1N xo  x   vss vss sg13_lv_nmos w=2u   l=0.13u ng=2
XO2P out xo  vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=2
XO2N out xo  vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2

* wire loads
XCW1 inb vss cparasitic c=2f     ; 20 um to four branches
XCW2 enr vss cparasitic c=0.5f
XCW3 enb vss cparasitic c=0.3f
XCW4 dbh vss cparasitic c=0.5f
XCW5 dbl vss cparasitic c=0.5f
XCW6 x   vss cparasitic c=3f     ; as in the serialiser
XCW7 xo  vss cparasitic c=1f
XCW8 out vss cparasitic c=1f
.ends mux_match
