* hbridge: pulse, lobe and tail in both modes on both channels
* ==============================================================================
* hbridge.sp             H-bridge pulse, lobe and tail on the lane's coil pair
* ==============================================================================
.include ../blocks/tx/predriver.sp
.include ../blocks/tx/hbridge.sp
.include ../blocks/rx/coil_bias.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param i_probe = 20m
.param i_short = 10m
.csparam vdd     = {vdd}
.csparam i_probe = {i_probe}
.csparam i_short = {i_short}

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

* coil current sense
Vi_ll ca_ll ct_ll 0
Vi_sl ca_sl ct_sl 0
Vi_ls ca_ls ct_ls 0
Vi_ss ca_ss ct_ss 0

*          mode   vdrv    vbrg    vrx coil                receive
XLL   data mode_l vdrv_ll vbrg_ll vrx ca_ll ct_ll cb_ll ra_ll rb_ll 0 link k={k_long}
XSL   data mode_s vdrv_sl vbrg_sl vrx ca_sl ct_sl cb_sl ra_sl rb_sl 0 link k={k_long}
XLS   data mode_l vdrv_ls vbrg_ls vrx ca_ls ct_ls cb_ls ra_ls rb_ls 0 link k={k_short}
XSS   data mode_s vdrv_ss vbrg_ss vrx ca_ss ct_ss cb_ss ra_ss rb_ss 0 link k={k_short}

* ------------------------------------------------------------------------------
* Switch resistance and short-mode divider, static bridges
* ------------------------------------------------------------------------------
* P of leg A and N of leg B on, then the other diagonal, at about the coil's
* peak current in long mode. In short mode the same diagonal is read open and
* loaded, which gives the divider's open level and its source resistance.

Vstat vstat 0 {vdd}
Rm1   m1 0     1k
Rm2   m2 0     1k
Rm3   m3 vstat 1k
Rm4   m4 vstat 1k
XH1   0 0 vstat vstat m1    d1a d1b vstat 0 hbridge
XH2   vstat vstat 0 0 m2    d2a d2b vstat 0 hbridge
XH3   0 0 vstat vstat m3    d3a d3b vstat 0 hbridge
XH4   0 0 vstat vstat m4    d4a d4b vstat 0 hbridge
I1    d1a d1b {i_probe}
I2    d2b d2a {i_probe}
I4    d4a d4b {i_short}

* coil at this corner
Icoil 0 rc1 {i_probe}
XRC   rc1 0 rc2 0 0 coil_pair

.control
set noaskquit
op
let ron_p_long    = (vdd - v(d1a))/i_probe
let ron_n_long    = v(d1b)/i_probe
let ron_p_long_b  = (vdd - v(d2b))/i_probe
let ron_n_long_a  = v(d2a)/i_probe
let coil_r        = v(rc1)/i_probe
let loop_long     = coil_r + ron_p_long + ron_n_long
let open_short    = v(d3a) - v(d3b)
let source_short  = (open_short - v(d4a) + v(d4b))/i_short
let divider_short = open_short/vdd
echo ron_p_long_ohm = $&ron_p_long
echo ron_n_long_ohm = $&ron_n_long
echo ron_p_long_b_ohm = $&ron_p_long_b
echo ron_n_long_a_ohm = $&ron_n_long_a
echo coil_r_ohm = $&coil_r
echo loop_r_long_ohm = $&loop_long
echo short_divider_ratio = $&divider_short
echo short_source_ohm = $&source_short

* the static bridges idle through the transient
alter @i1[dc] = 0
alter @i2[dc] = 0
alter @i4[dc] = 0
alter @icoil[dc] = 0
alter @vstat[dc] = 0
tran 1p 16n

* ------------------------------------------------------------------------------
* Pulse width
* ------------------------------------------------------------------------------
* t_pulse is the width of the coil drive (leg A less leg B) at half its own
* peak, for the isolated rise and fall and a rise among alternating bits. In
* short mode the legs never reach the rails while the shunt conducts, so leg
* crossings would not give it. Both crossings are taken about the peak,
* because at ss and -40 C the flyback of the previous falling pulse rises
* above half the peak inside the repeat window.

let vd_l = v(ca_ll) - v(cb_ll)
let vd_s = v(ca_sl) - v(cb_sl)
let widths = vector(6)
compose starts values 2.4n 6.55n 12.4n
let j = 0
while j < 6
  let k = j - 3*floor(j/3)
  let ta = starts[k]
  let tz = ta + 1n
  if j < 3
    let vd = vd_l
  else
    let vd = vd_s
  end
  if k eq 1
    let vd = -vd
  end
  meas tran pk max vd from=$&ta to=$&tz
  meas tran pkt max_at vd from=$&ta to=$&tz
  let hp = pk/2
  meas tran w0 when vd=$&hp rise=last from=$&ta to=$&pkt
  meas tran w1 when vd=$&hp fall=1 td=$&pkt
  let widths[j] = (w1 - w0)*1e12
  let j = j + 1
end
let half = vdd/2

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

* ------------------------------------------------------------------------------
* Lobe skew, mode nets and coil nodes, each copy
* ------------------------------------------------------------------------------
* Each lobe is timed where it crosses half its own peak on its leading side,
* from the data edge that launched it. The skew is positive when the falling
* lobe lags. The mode swing is the largest of the pin (behind 1 kohm), shortb
* and the bridge's own copy of short, after the 2 ns start.

meas tran tdr when v(data)=$&half rise=1 td=2n
meas tran tdf when v(data)=$&half fall=1 td=6n
let tdr1 = tdr + 800p
let tdf1 = tdf + 800p
let skew = vector(4)
let swing = vector(4)
let node_max = vector(4)
let node_min = vector(4)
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
  meas tran rpk max vrx from=$&tdr to=$&tdr1
  meas tran rpkt max_at vrx from=$&tdr to=$&tdr1
  meas tran fpk min vrx from=$&tdf to=$&tdf1
  meas tran fpkt min_at vrx from=$&tdf to=$&tdf1
  let rhalf = rpk/2
  let fhalf = fpk/2
  meas tran trl when vrx=$&rhalf rise=last from=$&tdr to=$&rpkt
  meas tran tfl when vrx=$&fhalf fall=last from=$&tdf to=$&fpkt
  let skew[j] = ((tfl - tdf) - (trl - tdr))*1e12
  let widest = 0
  set pin = x{$cp}.mode
  set inverse = x{$cp}.xhb.shortb
  set copy = x{$cp}.xhb.local
  foreach net $pin $inverse $copy
    meas tran nhi max v($net) from=2n to=16n
    meas tran nlo min v($net) from=2n to=16n
    if nhi - nlo > widest
      let widest = nhi - nlo
    end
  end
  let swing[j] = widest*1e3
  meas tran cahi max v(ca_$cp) from=2n to=16n
  meas tran cbhi max v(cb_$cp) from=2n to=16n
  meas tran calo min v(ca_$cp) from=2n to=16n
  meas tran cblo min v(cb_$cp) from=2n to=16n
  if cahi > cbhi
    let node_max[j] = cahi
  else
    let node_max[j] = cbhi
  end
  if calo < cblo
    let node_min[j] = calo
  else
    let node_min[j] = cblo
  end
  let j = j + 1
end

* ------------------------------------------------------------------------------
* Supply charge over the isolated rise and fall
* ------------------------------------------------------------------------------

meas tran qdl integ i(vdll) from=2.2n to=10.4n
meas tran qbl integ i(vbll) from=2.2n to=10.4n
meas tran qds integ i(vdsl) from=2.2n to=10.4n
meas tran qbs integ i(vbsl) from=2.2n to=10.4n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let t_pulse_long_rise_ps     = widths[0]
let t_pulse_long_fall_ps     = widths[1]
let t_pulse_long_repeat_ps   = widths[2]
let t_pulse_short_rise_ps    = widths[3]
let t_pulse_short_fall_ps    = widths[4]
let t_pulse_short_repeat_ps  = widths[5]
let gate_pc_edge_long        = -qdl/2*1e12
let gate_pc_edge_short       = -qds/2*1e12
let gate_pj_edge_long        = -qdl*vdd/2*1e12
let gate_pj_edge_short       = -qds*vdd/2*1e12
let bridge_pj_edge_long      = -qbl*vdd/2*1e12
let bridge_pj_edge_short     = -qbs*vdd/2*1e12
let loop_r_pulse_long_ohm    = l_coil/(tau[0]*1e-12)
let loop_r_pulse_short_ohm   = l_coil/(tau[1]*1e-12)
let lobe_long_40_mv          = lobe[0]
let lobe_short_40_mv         = lobe[1]
let lobe_long_15_mv          = lobe[2]
let lobe_short_15_mv         = lobe[3]
let lobe_fall_long_40_mv     = lobef[0]
let lobe_fall_short_40_mv    = lobef[1]
let lobe_fall_long_15_mv     = lobef[2]
let lobe_fall_short_15_mv    = lobef[3]
let tail_peak_long_40_mv     = tailpk[0]
let tail_peak_short_40_mv    = tailpk[1]
let tail_peak_long_15_mv     = tailpk[2]
let tail_peak_short_15_mv    = tailpk[3]
let tail_400ps_long_40_mv    = tail400[0]
let tail_400ps_short_40_mv   = tail400[1]
let tail_400ps_long_15_mv    = tail400[2]
let tail_400ps_short_15_mv   = tail400[3]
let tail_tau_long_40_ps      = tau[0]
let tail_tau_short_40_ps     = tau[1]
let tail_tau_long_15_ps      = tau[2]
let tail_tau_short_15_ps     = tau[3]
let coil_peak_long_40_ma     = ipk[0]
let coil_peak_short_40_ma    = ipk[1]
let coil_peak_long_15_ma     = ipk[2]
let coil_peak_short_15_ma    = ipk[3]
let short_lobe_ratio_40      = lobe[1]/lobe[0]
let short_lobe_ratio_15      = lobe[3]/lobe[2]
let lobe_skew_long_40_ps     = skew[0]
let lobe_skew_short_40_ps    = skew[1]
let lobe_skew_long_15_ps     = skew[2]
let lobe_skew_short_15_ps    = skew[3]
let mode_swing_long_40_mv    = swing[0]
let mode_swing_short_40_mv   = swing[1]
let mode_swing_long_15_mv    = swing[2]
let mode_swing_short_15_mv   = swing[3]
let coil_node_max_long_40_v  = node_max[0]
let coil_node_max_short_40_v = node_max[1]
let coil_node_max_long_15_v  = node_max[2]
let coil_node_max_short_15_v = node_max[3]
let coil_node_min_long_40_v  = node_min[0]
let coil_node_min_short_40_v = node_min[1]
let coil_node_min_long_15_v  = node_min[2]
let coil_node_min_short_15_v = node_min[3]
echo t_pulse_long_rise_ps = $&t_pulse_long_rise_ps
echo t_pulse_long_fall_ps = $&t_pulse_long_fall_ps
echo t_pulse_long_repeat_ps = $&t_pulse_long_repeat_ps
echo t_pulse_short_rise_ps = $&t_pulse_short_rise_ps
echo t_pulse_short_fall_ps = $&t_pulse_short_fall_ps
echo t_pulse_short_repeat_ps = $&t_pulse_short_repeat_ps
echo gate_pc_edge_long = $&gate_pc_edge_long
echo gate_pc_edge_short = $&gate_pc_edge_short
echo gate_pj_edge_long = $&gate_pj_edge_long
echo gate_pj_edge_short = $&gate_pj_edge_short
echo bridge_pj_edge_long = $&bridge_pj_edge_long
echo bridge_pj_edge_short = $&bridge_pj_edge_short
echo loop_r_pulse_long_ohm = $&loop_r_pulse_long_ohm
echo loop_r_pulse_short_ohm = $&loop_r_pulse_short_ohm
echo lobe_long_40_mv = $&lobe_long_40_mv
echo lobe_short_40_mv = $&lobe_short_40_mv
echo lobe_long_15_mv = $&lobe_long_15_mv
echo lobe_short_15_mv = $&lobe_short_15_mv
echo lobe_fall_long_40_mv = $&lobe_fall_long_40_mv
echo lobe_fall_short_40_mv = $&lobe_fall_short_40_mv
echo lobe_fall_long_15_mv = $&lobe_fall_long_15_mv
echo lobe_fall_short_15_mv = $&lobe_fall_short_15_mv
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
echo coil_peak_long_40_ma = $&coil_peak_long_40_ma
echo coil_peak_short_40_ma = $&coil_peak_short_40_ma
echo coil_peak_long_15_ma = $&coil_peak_long_15_ma
echo coil_peak_short_15_ma = $&coil_peak_short_15_ma
echo short_lobe_ratio_40 = $&short_lobe_ratio_40
echo short_lobe_ratio_15 = $&short_lobe_ratio_15
echo lobe_skew_long_40_ps = $&lobe_skew_long_40_ps
echo lobe_skew_short_40_ps = $&lobe_skew_short_40_ps
echo lobe_skew_long_15_ps = $&lobe_skew_long_15_ps
echo lobe_skew_short_15_ps = $&lobe_skew_short_15_ps
echo mode_swing_long_40_mv = $&mode_swing_long_40_mv
echo mode_swing_short_40_mv = $&mode_swing_short_40_mv
echo mode_swing_long_15_mv = $&mode_swing_long_15_mv
echo mode_swing_short_15_mv = $&mode_swing_short_15_mv
echo coil_node_max_long_40_v = $&coil_node_max_long_40_v
echo coil_node_max_short_40_v = $&coil_node_max_short_40_v
echo coil_node_max_long_15_v = $&coil_node_max_long_15_v
echo coil_node_max_short_15_v = $&coil_node_max_short_15_v
echo coil_node_min_long_40_v = $&coil_node_min_long_40_v
echo coil_node_min_short_40_v = $&coil_node_min_short_40_v
echo coil_node_min_long_15_v = $&coil_node_min_long_15_v
echo coil_node_min_short_15_v = $&coil_node_min_short_15_v
.endc
.end
