* ==============================================================================
* lane.sp                 Lane levels above the leaf blocks
* ==============================================================================
* The leaf blocks come from their own files (or from the sign-off netlist), so
* this file includes none of them.

* ------------------------------------------------------------------------------
* Supply entry: pad, bond wire and damped on-die decoupling
* ------------------------------------------------------------------------------
* The kit's bondpad model is empty, so each pad is its own capacitance. The bond
* wires are package parts. Two 1 nH wires against 100 pF ring near 350 MHz with
* a quality factor of about 22, inside the data spectrum. A 4.5 ohm branch with
* 200 pF across the decoupling and 1 ohm in the feed bring the pole pair's
* quality factor to about 0.8 (pole analysis of this network: 284 MHz, Q 0.82).

.subckt lane_supply vdd_board vss_board vdd vss
Cpad_vdd   vdd_board  0          150f                    ; pad capacitance
Cpad_vss   vss_board  0          150f                    ; pad capacitance
Lwire_vdd  vdd_board  vdd_wire   1n                      ; bond wire
Rwire_vdd  vdd_wire   vdd_bond   0.1
Lwire_vss  vss_board  vss_wire   1n                      ; bond wire
Rwire_vss  vss_wire   vss_bond   0.1
XRfeed     vdd_bond   vdd        vss   rsil w=40u l=5u   ; 1.1 ohm feed, damps with the wires
XRreturn   vss_bond   vss        vss   rsil w=400u l=5u  ; 0.1 ohm return strap
XCdecap    vdd        vss        cap_cmim w=25u l=25u m=107  ; 100 pF under the coils
XRdamp     vdd        vdamp      vss   rsil w=20u l=12u  ; 4.6 ohm damping branch
XCdamp     vdamp      vss        cap_cmim w=25u l=25u m=214  ; 200 pF in the damping branch
.ends lane_supply

* ------------------------------------------------------------------------------
* Transmit lanes
* ------------------------------------------------------------------------------

.subckt lane_tx_data d0 d1 d2 d3 ph0 ph90 ph180 ph270 short coil_a coil_b vdd vss
Xser       d0 d1 d2 d3 ph0 ph90 ph180 ph270 serial vdd vss  serialiser
Xpre       serial short pa na pb nb vdd vss                 predriver
Xbridge    pa na pb nb short coil_a coil_b vdd vss          hbridge
XCw_serial serial     vss  cparasitic c=4f                  ; 40 um to the predriver
XCw_coil_a coil_a     vss  cparasitic c=12f                 ; 60 um wide strap to the coil
XCw_coil_b coil_b     vss  cparasitic c=12f                 ; 60 um wide strap to the coil
.ends lane_tx_data

.subckt lane_tx_clock clk600 en short coil_a coil_b vdd vss
Xmux       clk600 en launch vdd vss                         mux_match
Xpre       launch short pa na pb nb vdd vss                 predriver
Xbridge    pa na pb nb short coil_a coil_b vdd vss          hbridge
XCw_launch launch     vss  cparasitic c=4f                  ; as the data lane's serial net
XCw_coil_a coil_a     vss  cparasitic c=12f
XCw_coil_b coil_b     vss  cparasitic c=12f
.ends lane_tx_clock

* Aggressor lane of the bench: the same pulse path from a bench NRZ stream.
.subckt lane_tx_aggressor data short coil_a coil_b vdd vss
Xpre       data short pa na pb nb vdd vss                   predriver
Xbridge    pa na pb nb short coil_a coil_b vdd vss          hbridge
XCw_coil_a coil_a     vss  cparasitic c=12f
XCw_coil_b coil_b     vss  cparasitic c=12f
.ends lane_tx_aggressor

* ------------------------------------------------------------------------------
* Receive clock lane
* ------------------------------------------------------------------------------
* The deskew code comes from the training logic.

.subckt lane_rx_clock coil_a coil_b en cal short os4 os3 os2 os1 os0
+ th5 th4 th3 th2 th1 th0 c5 c4 c3 c2 c1 c0 rst clk clkb clk_half vdd vss
Xbias      en coil_a coil_b vmid vdd vss                    coil_bias
Xcmp       coil_a coil_b en cal short os4 os3 os2 os1 os0
+          th5 th4 th3 th2 th1 th0 edge vdd vss             comparator
Xdeskew    edge c5 c4 c3 c2 c1 c0 skewed vdd vss            deskew
Xsplit     skewed clk clkb vdd vss                          clock_split
Xdiv       clk rst clk_half vdd vss                         divider
XCw_edge   edge       vss  cparasitic c=3f
XCw_skewed skewed     vss  cparasitic c=3f
XCw_clk    clk        vss  cparasitic c=8f                  ; clock spine to the flops
XCw_clkb   clkb       vss  cparasitic c=8f
XCw_half   clk_half   vss  cparasitic c=6f
.ends lane_rx_clock

* ------------------------------------------------------------------------------
* Replica at the mid code
* ------------------------------------------------------------------------------
* The data path's copy of the deskew line, built from the deskew cell's stages
* and load units and held at code 32. Its code pins are tied, so the complement
* inverters go, and the c4, c3 and low-bit units of a node, all off, are one
* instance of 4 units. This is the same silicon as the line at code 32 and
* costs the simulator half the devices. It stands here, with the levels above
* the leaf blocks, because signoff passes a cell's own subcircuit and those it
* uses, and no other.

.subckt deskew_replica in out vdd vss
Xstages in n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 out vdd vss deskew_stages

* code 32
Xn1_on   n1   vdd  vss  vdd vss deskew_load u=4
Xn1_off  n1   vss  vdd  vdd vss deskew_load u=4
Xn2_on   n2   vdd  vss  vdd vss deskew_load u=4
Xn2_off  n2   vss  vdd  vdd vss deskew_load u=4
Xn3_on   n3   vdd  vss  vdd vss deskew_load u=4
Xn3_off  n3   vss  vdd  vdd vss deskew_load u=4
Xn4_on   n4   vdd  vss  vdd vss deskew_load u=4
Xn4_off  n4   vss  vdd  vdd vss deskew_load u=4
Xn5_on   n5   vdd  vss  vdd vss deskew_load u=4
Xn5_off  n5   vss  vdd  vdd vss deskew_load u=4
Xn6_on   n6   vdd  vss  vdd vss deskew_load u=4
Xn6_off  n6   vss  vdd  vdd vss deskew_load u=4
Xn7_on   n7   vdd  vss  vdd vss deskew_load u=4
Xn7_off  n7   vss  vdd  vdd vss deskew_load u=4
Xn8_on   n8   vdd  vss  vdd vss deskew_load u=4
Xn8_off  n8   vss  vdd  vdd vss deskew_load u=4
Xn9_on   n9   vdd  vss  vdd vss deskew_load u=4
Xn9_off  n9   vss  vdd  vdd vss deskew_load u=4
Xn10_on  n10  vdd  vss  vdd vss deskew_load u=4
Xn10_off n10  vss  vdd  vdd vss deskew_load u=4
Xn11_on  n11  vdd  vss  vdd vss deskew_load u=4
Xn11_off n11  vss  vdd  vdd vss deskew_load u=4
Xn12_on  n12  vdd  vss  vdd vss deskew_load u=4
Xn12_off n12  vss  vdd  vdd vss deskew_load u=4
Xn13_on  n13  vdd  vss  vdd vss deskew_load u=4
Xn13_off n13  vss  vdd  vdd vss deskew_load u=4
Xn14_on  n14  vdd  vss  vdd vss deskew_load u=4
Xn14_off n14  vss  vdd  vdd vss deskew_load u=4
Xn15_on  n15  vdd  vss  vdd vss deskew_load u=4
Xn15_off n15  vss  vdd  vdd vss deskew_load u=4
Xn16_on  n16  vdd  vss  vdd vss deskew_load u=4
Xn16_off n16  vss  vdd  vdd vss deskew_load u=4
.ends deskew_replica

* ------------------------------------------------------------------------------
* Receive data lane
* ------------------------------------------------------------------------------
* The data path carries the deskew cell's replica, held at code 32 (100000),
* so that the data and clock paths track. The rising-edge sample is re-timed on
* the falling edge, so both deserialiser inputs change on the falling edge and
* clk_half samples them one UI later.

.subckt lane_rx_data coil_a coil_b en cal short os4 os3 os2 os1 os0
+ th5 th4 th3 th2 th1 th0 clk clkb clk_half q0_even q1_even q0_odd q1_odd vdd vss
Xbias      en coil_a coil_b vmid vdd vss                    coil_bias
Xcmp       coil_a coil_b en cal short os4 os3 os2 os1 os0
+          th5 th4 th3 th2 th1 th0 data vdd vss             comparator
Xreplica   data sample vdd vss                              deskew_replica
Xrise      sample clk  rise vdd vss                         retime_flop
Xeven      rise   clkb even vdd vss                         retime_flop
Xodd       sample clkb odd  vdd vss                         retime_flop
Xdes_even  even clk_half q0_even q1_even vdd vss            deserialiser
Xdes_odd   odd  clk_half q0_odd  q1_odd  vdd vss            deserialiser
XCw_data   data       vss  cparasitic c=3f
XCw_sample sample     vss  cparasitic c=6f                  ; to both sampling flops
XCw_rise   rise       vss  cparasitic c=2f
XCw_even   even       vss  cparasitic c=3f
XCw_odd    odd        vss  cparasitic c=3f
.ends lane_rx_data

* ------------------------------------------------------------------------------
* Receive die termination of the aggressor's coil
* ------------------------------------------------------------------------------

.subckt lane_rx_aggressor coil_a coil_b en vdd vss
Xbias      en coil_a coil_b vmid vdd vss                    coil_bias
.ends lane_rx_aggressor
