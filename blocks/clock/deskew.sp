* ==============================================================================
* deskew.sp              Switched-capacitor clock delay line, 64 codes
* ==============================================================================

* ------------------------------------------------------------------------------
* Switched load
* ------------------------------------------------------------------------------
* One unit is a transmission gate into a 1.14 um cmim square, with a pull-down
* that parks the plate at vss when off. Bits are integer multiples of the unit
* (m = u) so every bit sees the same plate perimeter and switch parasitics.

.subckt deskew_load node ctl ctlb vdd vss u=1
XMN   node ctl  plate vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 m={u}  ; 10 ps RC into 2 fF
XMP   node ctlb plate vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 m={u}
XMPD  plate ctlb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={u}  ; keeps the off plate at vss
XC    plate vss cap_cmim w=1.14u l=1.14u m={u}                        ; 2.1 fF, smallest cmim
.ends deskew_load

.subckt deskew_inverter a y vdd vss wn=1.7u wp=3.4u
XMN   y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMP   y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends deskew_inverter

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------

.subckt deskew_stages in n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 out vdd vss

* input buffer
Xinput  in n0 vdd vss deskew_inverter wn=0.5u wp=1u      ; 3 fF on the comparator output, FO 3.6, FO4 48 ps at Wn 0.5 um (inverter_delay)

* chain
Xstage1  n0  n1  vdd vss deskew_inverter wn=1.7u wp=3.4u  ; span 461 ps at fast, worst step 18.6 ps at slow (deskew_codes bench)
Xstage2  n1  n2  vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage3  n2  n3  vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage4  n3  n4  vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage5  n4  n5  vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage6  n5  n6  vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage7  n6  n7  vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage8  n7  n8  vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage9  n8  n9  vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage10 n9  n10 vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage11 n10 n11 vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage12 n11 n12 vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage13 n12 n13 vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage14 n13 n14 vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage15 n14 n15 vdd vss deskew_inverter wn=1.7u wp=3.4u
Xstage16 n15 n16 vdd vss deskew_inverter wn=1.7u wp=3.4u

* wire, 10 um a stage
XCW0  n0  vss cparasitic c=1f
XCW1  n1  vss cparasitic c=1f
XCW2  n2  vss cparasitic c=1f
XCW3  n3  vss cparasitic c=1f
XCW4  n4  vss cparasitic c=1f
XCW5  n5  vss cparasitic c=1f
XCW6  n6  vss cparasitic c=1f
XCW7  n7  vss cparasitic c=1f
XCW8  n8  vss cparasitic c=1f
XCW9  n9  vss cparasitic c=1f
XCW10 n10 vss cparasitic c=1f
XCW11 n11 vss cparasitic c=1f
XCW12 n12 vss cparasitic c=1f
XCW13 n13 vss cparasitic c=1f
XCW14 n14 vss cparasitic c=1f
XCW15 n15 vss cparasitic c=1f
XCW16 n16 vss cparasitic c=1f

* output buffer
Xoutput n16 out vdd vss deskew_inverter wn=2u wp=4u   ; FO 1.6 into clock_split, FO2 29 ps at Wn 2 um (inverter_delay)

.ends deskew_stages

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------
* Eight identical inverter pairs. Each pair node carries 4 units of c5, 2 of c4,
* 1 of c3 and one unit of the low bits, so the upper bits weigh every stage
* alike and the 31-to-32 step stays one unit. c2 sits on pairs 1, 3, 4 and 6,
* c1 on pairs 2 and 5, c0 on pair 0, and pair 7 holds an unused unit (tied off)
* to keep its load equal to the others.

.subckt deskew in c5 c4 c3 c2 c1 c0 out vdd vss

* control complements
Xnotc5  c5 c5b vdd vss deskew_inverter wn=0.3u wp=0.6u   ; code is static
Xnotc4  c4 c4b vdd vss deskew_inverter wn=0.3u wp=0.6u
Xnotc3  c3 c3b vdd vss deskew_inverter wn=0.3u wp=0.6u
Xnotc2  c2 c2b vdd vss deskew_inverter wn=0.3u wp=0.6u
Xnotc1  c1 c1b vdd vss deskew_inverter wn=0.3u wp=0.6u
Xnotc0  c0 c0b vdd vss deskew_inverter wn=0.3u wp=0.6u

* chain
Xstages in n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 out vdd vss deskew_stages

* pair 0
Xn1_c5       n1  c5  c5b  vdd vss deskew_load u=4
Xn1_c4       n1  c4  c4b  vdd vss deskew_load u=2
Xn1_c3       n1  c3  c3b  vdd vss deskew_load u=1
Xn1_c0       n1  c0  c0b  vdd vss deskew_load u=1
Xn2_c5       n2  c5  c5b  vdd vss deskew_load u=4
Xn2_c4       n2  c4  c4b  vdd vss deskew_load u=2
Xn2_c3       n2  c3  c3b  vdd vss deskew_load u=1
Xn2_c0       n2  c0  c0b  vdd vss deskew_load u=1
* pair 1
Xn3_c5       n3  c5  c5b  vdd vss deskew_load u=4
Xn3_c4       n3  c4  c4b  vdd vss deskew_load u=2
Xn3_c3       n3  c3  c3b  vdd vss deskew_load u=1
Xn3_c2       n3  c2  c2b  vdd vss deskew_load u=1
Xn4_c5       n4  c5  c5b  vdd vss deskew_load u=4
Xn4_c4       n4  c4  c4b  vdd vss deskew_load u=2
Xn4_c3       n4  c3  c3b  vdd vss deskew_load u=1
Xn4_c2       n4  c2  c2b  vdd vss deskew_load u=1
* pair 2
Xn5_c5       n5  c5  c5b  vdd vss deskew_load u=4
Xn5_c4       n5  c4  c4b  vdd vss deskew_load u=2
Xn5_c3       n5  c3  c3b  vdd vss deskew_load u=1
Xn5_c1       n5  c1  c1b  vdd vss deskew_load u=1
Xn6_c5       n6  c5  c5b  vdd vss deskew_load u=4
Xn6_c4       n6  c4  c4b  vdd vss deskew_load u=2
Xn6_c3       n6  c3  c3b  vdd vss deskew_load u=1
Xn6_c1       n6  c1  c1b  vdd vss deskew_load u=1
* pair 3
Xn7_c5       n7  c5  c5b  vdd vss deskew_load u=4
Xn7_c4       n7  c4  c4b  vdd vss deskew_load u=2
Xn7_c3       n7  c3  c3b  vdd vss deskew_load u=1
Xn7_c2       n7  c2  c2b  vdd vss deskew_load u=1
Xn8_c5       n8  c5  c5b  vdd vss deskew_load u=4
Xn8_c4       n8  c4  c4b  vdd vss deskew_load u=2
Xn8_c3       n8  c3  c3b  vdd vss deskew_load u=1
Xn8_c2       n8  c2  c2b  vdd vss deskew_load u=1
* pair 4
Xn9_c5       n9  c5  c5b  vdd vss deskew_load u=4
Xn9_c4       n9  c4  c4b  vdd vss deskew_load u=2
Xn9_c3       n9  c3  c3b  vdd vss deskew_load u=1
Xn9_c2       n9  c2  c2b  vdd vss deskew_load u=1
Xn10_c5      n10 c5  c5b  vdd vss deskew_load u=4
Xn10_c4      n10 c4  c4b  vdd vss deskew_load u=2
Xn10_c3      n10 c3  c3b  vdd vss deskew_load u=1
Xn10_c2      n10 c2  c2b  vdd vss deskew_load u=1
* pair 5
Xn11_c5      n11 c5  c5b  vdd vss deskew_load u=4
Xn11_c4      n11 c4  c4b  vdd vss deskew_load u=2
Xn11_c3      n11 c3  c3b  vdd vss deskew_load u=1
Xn11_c1      n11 c1  c1b  vdd vss deskew_load u=1
Xn12_c5      n12 c5  c5b  vdd vss deskew_load u=4
Xn12_c4      n12 c4  c4b  vdd vss deskew_load u=2
Xn12_c3      n12 c3  c3b  vdd vss deskew_load u=1
Xn12_c1      n12 c1  c1b  vdd vss deskew_load u=1
* pair 6
Xn13_c5      n13 c5  c5b  vdd vss deskew_load u=4
Xn13_c4      n13 c4  c4b  vdd vss deskew_load u=2
Xn13_c3      n13 c3  c3b  vdd vss deskew_load u=1
Xn13_c2      n13 c2  c2b  vdd vss deskew_load u=1
Xn14_c5      n14 c5  c5b  vdd vss deskew_load u=4
Xn14_c4      n14 c4  c4b  vdd vss deskew_load u=2
Xn14_c3      n14 c3  c3b  vdd vss deskew_load u=1
Xn14_c2      n14 c2  c2b  vdd vss deskew_load u=1
* pair 7
Xn15_c5      n15 c5  c5b  vdd vss deskew_load u=4
Xn15_c4      n15 c4  c4b  vdd vss deskew_load u=2
Xn15_c3      n15 c3  c3b  vdd vss deskew_load u=1
Xn15_spare   n15 vss vdd  vdd vss deskew_load u=1
Xn16_c5      n16 c5  c5b  vdd vss deskew_load u=4
Xn16_c4      n16 c4  c4b  vdd vss deskew_load u=2
Xn16_c3      n16 c3  c3b  vdd vss deskew_load u=1
Xn16_spare   n16 vss vdd  vdd vss deskew_load u=1

.ends deskew
