* predriver: gate timing, dead time and pulse on the lane's coil pair
* ==============================================================================
* predriver.sp           Predriver timing, dead time and input load
* ==============================================================================
.include ../blocks/tx/predriver.sp
.include ../blocks/tx/hbridge.sp
.include ../blocks/rx/coil_bias.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param v_on     = 0.3
.csparam vdd    = {vdd}
.csparam v_on   = {v_on}

* ------------------------------------------------------------------------------
* Coil pair of the channel model
* ------------------------------------------------------------------------------
* A deck cannot call the channel model, so its coil is rebuilt here from
* rs_tm1 and rs_tm2: TopMetal1 and TopMetal2 in parallel over 750.44 squares,
* each with its own temperature coefficient, and 1 ohm of underpass. The skin
* branch takes the model's slab rise at 10 GHz, fitted by its first and second
* temperature coefficients about 25 C, and a half-rise frequency of 6.9 GHz
* (the model bisects for 6.8 to 7.0 GHz). L, C and k are the model's, from the
* coil geometry; k moves by less than 0.05 % over the corners. At the three
* corners this gives 6.12, 10.21 and 3.61 ohm and a skin branch within 4 % of
* the model. The neighbouring lanes' coils are left out.

.param l_coil    = 3.402n
.param c_coil    = 134.2f
.param k_long    = 0.1481
.param k_short   = 0.4248
.param squares   = 750.44
.param tc_tm1    = 3700e-6
.param tc_tm2    = 3800e-6
.param tc_met5   = 3500e-6
.param thick_tm1 = 2u
.param thick_tm2 = 3u
.param width     = 2u
.param f_skin    = 10G
.param f_half    = 6.9G
.param mu0_pi    = {4e-7*3.14159265359*3.14159265359}
.csparam l_coil  = {l_coil}

.func sheet(rs, tc, t) {rs*(1 + tc*(t - 25))}
.func slab(x)          {x/2*(sinh(x) + sin(x))/(cosh(x) - cos(x))}
.func layer(s, t)      {slab(width/sqrt(s*t/(mu0_pi*f_skin)))}
.func trace(s1, s2)    {squares*s1*s2/(s1 + s2)}
.func ratio(s1, s2)    {(1/s1 + 1/s2)/(1/(s1*layer(s1, thick_tm1)) + 1/(s2*layer(s2, thick_tm2)))}
.func skin(s1, s2)     {trace(s1, s2)*(ratio(s1, s2) - 1)}
.func skin_at(t)       {skin(sheet(rs_tm1, tc_tm1, t), sheet(rs_tm2, tc_tm2, t))}

.param skin_25   = {skin_at(25)}
.param skin_tc1  = {(skin_at(26) - skin_at(24))/(2*skin_25)}
.param skin_tc2  = {(skin_at(26) - 2*skin_25 + skin_at(24))/(2*skin_25)}
.param skin_l    = {skin_25/(2*3.14159265359*f_half)}

.model coil_metal R (tnom=25)
.model coil_skin  L (tnom=25)

.subckt coil_pair tx_a tx_b rx_a rx_b sub k=0.1481
R1   tx_a t0   coil_metal r={squares*rs_tm1} tc1={tc_tm1}
R2   tx_a t0   coil_metal r={squares*rs_tm2} tc1={tc_tm2}
R3   t0   t1   coil_metal r=1 tc1={tc_met5}
R4   t1   t2   coil_metal r={skin_25} tc1={skin_tc1} tc2={skin_tc2}
L4   t1   t2   coil_skin  {skin_l} tc1={skin_tc1} tc2={skin_tc2}
L1   t2   tx_b {l_coil}
C1   tx_a sub  {c_coil}
C2   tx_b sub  {c_coil}
R5   rx_a r0   coil_metal r={squares*rs_tm1} tc1={tc_tm1}
R6   rx_a r0   coil_metal r={squares*rs_tm2} tc1={tc_tm2}
R7   r0   r1   coil_metal r=1 tc1={tc_met5}
R8   r1   r2   coil_metal r={skin_25} tc1={skin_tc1} tc2={skin_tc2}
L8   r1   r2   coil_skin  {skin_l} tc1={skin_tc1} tc2={skin_tc2}
L5   r2   rx_b {l_coil}
C5   rx_a sub  {c_coil}
C6   rx_b sub  {c_coil}
K1   L1   L5   {k}
.ends coil_pair

* ------------------------------------------------------------------------------
* Pulse path
* ------------------------------------------------------------------------------
* Each copy has its own predriver supply (vdrv), bridge supply (vbrg) and
* receive supply, so gate and coil energy are read apart. The mode pin is
* driven through 1 kohm, as in the lane. The receive coil
* carries the lane's coil bias and the comparator's input (216 fF in series
* with about 22 fF of preamplifier gate, and 10 um of wire) on each terminal.

.subckt link data short vdrv vbrg vrx coil_a coil_tx coil_b rx_a rx_b vss k=0.1481
Rsrc  data in 500
Rmode short mode 1k
XPRE  in mode pa na pb nb vdrv vss predriver
XCW1  pa vss cparasitic c=5f                       ; 50 um straps to the bridge
XCW2  na vss cparasitic c=5f
XCW3  pb vss cparasitic c=5f
XCW4  nb vss cparasitic c=5f
XHB   pa na pb nb mode coil_a coil_b vbrg vss hbridge
XCW5  coil_a vss cparasitic c=12f                  ; 60 um wide strap to the coil
XCW6  coil_b vss cparasitic c=12f
XCP   coil_tx coil_b rx_a rx_b vss coil_pair k={k}
XBIAS vrx rx_a rx_b vmid vrx vss coil_bias
XCI1  rx_a vss cparasitic c=23f
XCI2  rx_b vss cparasitic c=23f
.ends link

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* Isolated rise at 2.5 ns and fall at 6.67 ns, then alternating bits.

Vdll  vdrv_ll 0 {vdd}
Vbll  vbrg_ll 0 {vdd}
Vdsl  vdrv_sl 0 {vdd}
Vbsl  vbrg_sl 0 {vdd}
Vdls  vdrv_ls 0 {vdd}
Vbls  vbrg_ls 0 {vdd}
Vdss  vdrv_ss 0 {vdd}
Vbss  vbrg_ss 0 {vdd}
Vrx   vrx     0 {vdd}
Vlong mode_l  0 0
Vshrt mode_s  0 {vdd}

Vdata data 0 pwl(0n 0 2.4750n 0 2.5250n {vdd} 6.6417n {vdd} 6.6917n 0
+ 10.8083n 0 10.8583n {vdd} 11.6417n {vdd} 11.6917n 0 12.4750n 0 12.5250n {vdd}
+ 13.3083n {vdd} 13.3583n 0 14.1417n 0 14.1917n {vdd} 14.9750n {vdd} 15.0250n 0)

* input charge sense
Vinl  data dl 0
Vins  data ds 0

* coil current sense
Vi_ll ca_ll ct_ll 0
Vi_sl ca_sl ct_sl 0
Vi_ls ca_ls ct_ls 0
Vi_ss ca_ss ct_ss 0

*          mode   vdrv    vbrg    vrx coil                receive
XLL   dl   mode_l vdrv_ll vbrg_ll vrx ca_ll ct_ll cb_ll ra_ll rb_ll 0 link k={k_long}
XSL   ds   mode_s vdrv_sl vbrg_sl vrx ca_sl ct_sl cb_sl ra_sl rb_sl 0 link k={k_long}
XLS   data mode_l vdrv_ls vbrg_ls vrx ca_ls ct_ls cb_ls ra_ls rb_ls 0 link k={k_short}
XSS   data mode_s vdrv_ss vbrg_ss vrx ca_ss ct_ss cb_ss ra_ss rb_ss 0 link k={k_short}

.control
set noaskquit
tran 1p 11n
let half = vdd/2

* delay cells in the long-mode copy
meas tran c1r trig v(xll.xpre.inb) val=half fall=1 targ v(xll.xpre.t1) val=half fall=1
meas tran c1f trig v(xll.xpre.inb) val=half rise=1 targ v(xll.xpre.t1) val=half rise=1
meas tran c2r trig v(xll.xpre.t1)  val=half fall=1 targ v(xll.xpre.t2) val=half fall=1
meas tran c2f trig v(xll.xpre.t1)  val=half rise=1 targ v(xll.xpre.t2) val=half rise=1

* leg A to leg B at the gates, and input to leg A
meas tran tgl_r trig v(xll.na) val=half fall=1 targ v(xll.nb) val=half fall=1
meas tran tgl_f trig v(xll.pa) val=half rise=1 targ v(xll.pb) val=half rise=1
meas tran tgs_r trig v(xsl.na) val=half fall=1 targ v(xsl.nb) val=half fall=1
meas tran tgs_f trig v(xsl.pa) val=half rise=1 targ v(xsl.pb) val=half rise=1
meas tran lat_r trig v(xll.in) val=half rise=1 targ v(xll.pa) val=half fall=1
meas tran lat_f trig v(xll.in) val=half fall=1 targ v(xll.pa) val=half rise=1

* dead time per leg, long mode
* Segment 2 gates lag the leg gates through the bridge's pass gates, so the
* late turn-off is taken at segment 2 and the early turn-on at segment 1.
let p_on = vdd - v_on
meas tran t_pon_a  when v(xll.pa)=half fall=1 td=2n
meas tran t_noff_a when v(xll.xhb.xla.ng2)=half fall=1 td=2n
meas tran t_non_a  when v(xll.na)=half rise=1 td=5n
meas tran t_poff_a when v(xll.xhb.xla.pg2)=half rise=1 td=5n
meas tran t_na_a   when v(xll.na)=half fall=1 td=2n
meas tran t_pa_a   when v(xll.pa)=half rise=1 td=5n
meas tran g_pon_a  when v(xll.pa)=p_on fall=1 td=2n
meas tran g_noff_a when v(xll.xhb.xla.ng2)=v_on fall=1 td=2n
meas tran g_non_a  when v(xll.na)=v_on rise=1 td=5n
meas tran g_poff_a when v(xll.xhb.xla.pg2)=p_on rise=1 td=5n

meas tran t_pon_b  when v(xll.pb)=half fall=1 td=2n
meas tran t_noff_b when v(xll.xhb.xlb.ng2)=half fall=1 td=2n
meas tran t_non_b  when v(xll.nb)=half rise=1 td=5n
meas tran t_poff_b when v(xll.xhb.xlb.pg2)=half rise=1 td=5n
meas tran t_na_b   when v(xll.nb)=half fall=1 td=2n
meas tran t_pa_b   when v(xll.pb)=half rise=1 td=5n
meas tran g_pon_b  when v(xll.pb)=p_on fall=1 td=2n
meas tran g_noff_b when v(xll.xhb.xlb.ng2)=v_on fall=1 td=2n
meas tran g_non_b  when v(xll.nb)=v_on rise=1 td=5n
meas tran g_poff_b when v(xll.xhb.xlb.pg2)=p_on rise=1 td=5n

* ------------------------------------------------------------------------------
* Lobe and tail after the isolated rise, each copy
* ------------------------------------------------------------------------------
* The decay time is read from the freewheeling coil current between 60 % and
* 30 % of its peak.

let lobe = vector(4)
let tailpk = vector(4)
let tail400 = vector(4)
let tau = vector(4)
let ipk = vector(4)
let lobef = vector(4)
let j = 0
while j < 4
  if j eq 0
    set cp = ll
  end
  if j eq 1
    set cp = sl
  end
  if j eq 2
    set cp = ls
  end
  if j eq 3
    set cp = ss
  end
  let vrx = v(ra_$cp) - v(rb_$cp)
  meas tran t0 when v(ca_$cp)=$&half rise=1 td=2n
  let t1 = t0 + 400p
  let t2 = t0 + 1n
  let t3 = t0 + 4.17n
  let t4 = t0 + 5.5n
  meas tran vl max vrx from=$&t0 to=$&t1
  meas tran vlt max_at vrx from=$&t0 to=$&t1
  meas tran vt min vrx from=$&vlt to=$&t2
  meas tran v4 find vrx at=$&t1
  meas tran vf min vrx from=$&t3 to=$&t4
  meas tran ip max i(vi_$cp) from=$&t0 to=$&t2
  meas tran ipt max_at i(vi_$cp) from=$&t0 to=$&t2
  let i6 = 0.6*ip
  let i3 = 0.3*ip
  meas tran ta when i(vi_$cp)=$&i6 fall=1 td=$&ipt
  meas tran tb when i(vi_$cp)=$&i3 fall=1 td=$&ipt
  let lobe[j] = vl*1e3
  let tailpk[j] = vt*1e3
  let tail400[j] = v4*1e3
  let lobef[j] = -vf*1e3
  let tau[j] = (tb - ta)/ln(2)*1e12
  let ipk[j] = ip*1e3
  let j = j + 1
end

* input charge over the isolated rise
meas tran qin integ i(vinl) from=2.3n to=2.9n

* gate and predriver charge over the isolated rise and fall
meas tran qdl integ i(vdll) from=2.2n to=10.4n
meas tran qds integ i(vdsl) from=2.2n to=10.4n

* figures
let cell_rise_ps           = c1r*1e12
let cell_fall_ps           = c1f*1e12
let cell2_rise_ps          = c2r*1e12
let cell2_fall_ps          = c2f*1e12
let t_gate_long_rise_ps    = tgl_r*1e12
let t_gate_long_fall_ps    = tgl_f*1e12
let t_gate_short_rise_ps   = tgs_r*1e12
let t_gate_short_fall_ps   = tgs_f*1e12
let latency_rise_ps        = lat_r*1e12
let latency_fall_ps        = lat_f*1e12
let dead_a_rise_ps         = (t_pon_a - t_noff_a)*1e12
let dead_a_fall_ps         = (t_non_a - t_poff_a)*1e12
let dead_b_rise_ps         = (t_pon_b - t_noff_b)*1e12
let dead_b_fall_ps         = (t_non_b - t_poff_b)*1e12
let dead_a_rise_gates_ps   = (t_pon_a - t_na_a)*1e12
let dead_a_fall_gates_ps   = (t_non_a - t_pa_a)*1e12
let dead_b_rise_gates_ps   = (t_pon_b - t_na_b)*1e12
let dead_b_fall_gates_ps   = (t_non_b - t_pa_b)*1e12
let gap_a_rise_ps          = (g_pon_a - g_noff_a)*1e12
let gap_a_fall_ps          = (g_non_a - g_poff_a)*1e12
let gap_b_rise_ps          = (g_pon_b - g_noff_b)*1e12
let gap_b_fall_ps          = (g_non_b - g_poff_b)*1e12
let input_cap_ff           = qin/vdd*1e15
let gate_pj_edge_long      = -qdl*vdd/2*1e12
let gate_pj_edge_short     = -qds*vdd/2*1e12
let gate_pc_edge_long      = -qdl/2*1e12
let gate_pc_edge_short     = -qds/2*1e12
let loop_r_pulse_long_ohm  = l_coil/(tau[0]*1e-12)
let loop_r_pulse_short_ohm = l_coil/(tau[1]*1e-12)
let lobe_long_40_mv            = lobe[0]
let lobe_short_40_mv           = lobe[1]
let lobe_long_15_mv            = lobe[2]
let lobe_short_15_mv           = lobe[3]
let tail_peak_long_40_mv       = tailpk[0]
let tail_peak_short_40_mv      = tailpk[1]
let tail_peak_long_15_mv       = tailpk[2]
let tail_peak_short_15_mv      = tailpk[3]
let tail_400ps_long_40_mv      = tail400[0]
let tail_400ps_short_40_mv     = tail400[1]
let tail_400ps_long_15_mv      = tail400[2]
let tail_400ps_short_15_mv     = tail400[3]
let tail_tau_long_40_ps        = tau[0]
let tail_tau_short_40_ps       = tau[1]
let tail_tau_long_15_ps        = tau[2]
let tail_tau_short_15_ps       = tau[3]
echo cell_rise_ps = $&cell_rise_ps
echo cell_fall_ps = $&cell_fall_ps
echo cell2_rise_ps = $&cell2_rise_ps
echo cell2_fall_ps = $&cell2_fall_ps
echo t_gate_long_rise_ps = $&t_gate_long_rise_ps
echo t_gate_long_fall_ps = $&t_gate_long_fall_ps
echo t_gate_short_rise_ps = $&t_gate_short_rise_ps
echo t_gate_short_fall_ps = $&t_gate_short_fall_ps
echo latency_rise_ps = $&latency_rise_ps
echo latency_fall_ps = $&latency_fall_ps
echo dead_a_rise_ps = $&dead_a_rise_ps
echo dead_a_fall_ps = $&dead_a_fall_ps
echo dead_b_rise_ps = $&dead_b_rise_ps
echo dead_b_fall_ps = $&dead_b_fall_ps
echo dead_a_rise_gates_ps = $&dead_a_rise_gates_ps
echo dead_a_fall_gates_ps = $&dead_a_fall_gates_ps
echo dead_b_rise_gates_ps = $&dead_b_rise_gates_ps
echo dead_b_fall_gates_ps = $&dead_b_fall_gates_ps
echo gap_a_rise_ps = $&gap_a_rise_ps
echo gap_a_fall_ps = $&gap_a_fall_ps
echo gap_b_rise_ps = $&gap_b_rise_ps
echo gap_b_fall_ps = $&gap_b_fall_ps
echo input_cap_ff = $&input_cap_ff
echo gate_pj_edge_long = $&gate_pj_edge_long
echo gate_pj_edge_short = $&gate_pj_edge_short
echo gate_pc_edge_long = $&gate_pc_edge_long
echo gate_pc_edge_short = $&gate_pc_edge_short
echo loop_r_pulse_long_ohm = $&loop_r_pulse_long_ohm
echo loop_r_pulse_short_ohm = $&loop_r_pulse_short_ohm
echo lobe_long_40_mv = $&lobe_long_40_mv
echo lobe_short_40_mv = $&lobe_short_40_mv
echo lobe_long_15_mv = $&lobe_long_15_mv
echo lobe_short_15_mv = $&lobe_short_15_mv
echo tail_peak_long_40_mv = $&tail_peak_long_40_mv
echo tail_peak_short_40_mv = $&tail_peak_short_40_mv
echo tail_peak_long_15_mv = $&tail_peak_long_15_mv
echo tail_peak_short_15_mv = $&tail_peak_short_15_mv
echo tail_400ps_long_40_mv = $&tail_400ps_long_40_mv
echo tail_400ps_short_40_mv = $&tail_400ps_short_40_mv
echo tail_400ps_long_15_mv = $&tail_400ps_long_15_mv
echo tail_400ps_short_15_mv = $&tail_400ps_short_15_mv
echo tail_tau_long_40_ps = $&tail_tau_long_40_ps
echo tail_tau_short_40_ps = $&tail_tau_short_40_ps
echo tail_tau_long_15_ps = $&tail_tau_long_15_ps
echo tail_tau_short_15_ps = $&tail_tau_short_15_ps
.endc
.end
