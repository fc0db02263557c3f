* ==============================================================================
* coil_bias.sp            Receive coil bias at half supply, with damping
* ==============================================================================

* The block is drawn (layout/comparator.py), and sign-off simulates its
* extracted layout with the real wiring, so no estimated wire load is written
* here.

.subckt coil_bias en coil_a coil_b vmid vdd vss

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* 2 x 12 kohm draws 50 uA. The lower leg is 180 ohm short to make up for the
* switch, so vmid sits at vdd/2 within a few mV.

XRT  vdd    vmid   vss rppd w=0.5u l=22.8u                 ; 12.0 kohm
XRB  vmid   foot   vss rppd w=0.5u l=22.45u                ; 11.82 kohm
XMS  foot   en     vss vss sg13_lv_nmos w=4u l=0.13u ng=1  ; about 170 ohm on
XC1  vmid   vss    cap_cmim w=15u l=15u                    ; 340 fF

* ------------------------------------------------------------------------------
* Coil terminals
* ------------------------------------------------------------------------------
* The coil and its 134 fF a terminal ring near 9 GHz with a characteristic
* impedance of about 240 ohm. 80 ohm a side damps that ringing, so the early
* tail after a lobe stays near the coil's own -50 mV, at the cost of about 8 %
* of the lobe (channel pulse check at 60, 80, 100 and 150 ohm). The comparator
* is AC coupled, so no DC flows here and vmid needs no drive for it.

XRA  coil_a vmid   vss rppd w=4u l=1u                      ; 82 ohm with heads
XRB2 coil_b vmid   vss rppd w=4u l=1u                      ; 82 ohm with heads

.ends coil_bias
