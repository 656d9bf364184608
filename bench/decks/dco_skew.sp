* ------------------------------------------------------------------------------
* dco_skew.sp    replica edges against ring edges at the mux inputs
* ------------------------------------------------------------------------------

.param iring=100u
.option method=trap

* ------------------------------------------------------------------------------
* supplies and select
* ------------------------------------------------------------------------------
Vdd    VDD    0  {vdd}
Vsel   SEL    0  0
Vselb  SELB   0  {vdd}

* DAC stand-in
Iring  VDD    VCTRL  {iring}
Cd     VCTRL  0      1p

* ------------------------------------------------------------------------------
* reference, 75 MHz through 50 ohm
* ------------------------------------------------------------------------------
* The first edge comes at 18 ns, once VCTRL has settled on the 1 pF stand-in.
Vrefp  REFS_P  0  pulse(0 {vdd} 18n 100p 100p 6.567n 13.333n)
Vrefn  REFS_N  0  pulse({vdd} 0 18n 100p 100p 6.567n 13.333n)
Rrefp  REFS_P  REF_P  50
Rrefn  REFS_N  REF_N  50

* ------------------------------------------------------------------------------
* ring and restorers
* ------------------------------------------------------------------------------
Xdco   VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VDD 0 dco
Xck    PH_P   PH_N   CK      VDD 0 ring_restore
Xpre   PRE_P  PRE_N  PRE_CK  VDD 0 ring_restore
Xrefr  REFR_P REFR_N REFR_CK VDD 0 ring_restore

* clock net loads
Cck    CK       0  20f
Cpre   PRE_CK   0  20f
Crefr  REFR_CK  0  20f

.ic v(PH_P)=0 v(PH_N)=0.3 v(VCTRL)=1.0

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------
* Crossings are taken at half the mean VCTRL, transitions from 20 % to 80 %.
* The ring edge that is replaced (PRE_P rising) is launched by PH_N rising two
* stages earlier, and REFR_P rising is launched the same way by RIN_P rising at
* the input stage output, so both paths are pull-up, pull-down, pull-up.
*
*   ring_stage_delay_ps      (PH_N rise to PRE_P rise) / 2
*   replica_stage_delay_ps   (RIN_P rise to REFR_P rise) / 2
*   input_stage_delay_ps     REF_P rise (vdd/2) to RIN_P rise
*   mux_delay_ps             PRE_N fall to PH_P rise, SEL low
*   skew_rise_ps             (RIN_P to REFR_P rise) - (PH_N to PRE_P rise),
*                            positive when the replicas are slower
*   skew_fall_ps             same for the falling edges (RIN_P fall, PH_N fall)
*   tr_refr_ps, tr_pre_ps    20-80 % rise time of REFR_P and PRE_P
*   tf_refr_ps, tf_pre_ps    80-20 % fall time of REFR_P and PRE_P
.control
set num_threads=1
tran 5p 30n uic

meas tran vctrl_avg avg v(vctrl) from=14n to=30n
let vc50 = vctrl_avg * 0.5
let vc20 = vctrl_avg * 0.2
let vc80 = vctrl_avg * 0.8
let vd50 = v(vdd)[0] * 0.5

* rising replica edge
meas tran t_ref_r   when v(ref_p)=vd50 rise=1 td=17n
meas tran t_rin_r   when v(xdco.rin_p)=vc50 rise=1 td=17n
meas tran t_refr_r  when v(refr_p)=vc50 rise=1 td=17n
meas tran tr_refr   trig v(refr_p) val=vc20 rise=1 td=17n targ v(refr_p) val=vc80 rise=1 td=17n

* falling replica edge
meas tran t_rin_f   when v(xdco.rin_p)=vc50 fall=1 td=24n
meas tran t_refr_f  when v(refr_p)=vc50 fall=1 td=24n
meas tran tf_refr   trig v(refr_p) val=vc80 fall=1 td=24n targ v(refr_p) val=vc20 fall=1 td=24n

* ring edges in the same window
meas tran t_phn_r   when v(ph_n)=vc50 rise=1 td=17n
let td_ring = t_phn_r
meas tran t_pre_r   when v(pre_p)=vc50 rise=1 td=$&td_ring
meas tran tr_pre    trig v(pre_p) val=vc20 rise=1 td=$&td_ring targ v(pre_p) val=vc80 rise=1 td=$&td_ring
meas tran t_phn_f   when v(ph_n)=vc50 fall=1 td=24n
let td_ring = t_phn_f
meas tran t_pre_f   when v(pre_p)=vc50 fall=1 td=$&td_ring
meas tran tf_pre    trig v(pre_p) val=vc80 fall=1 td=$&td_ring targ v(pre_p) val=vc20 fall=1 td=$&td_ring

* ring frequency and mux delay before the reference edge
meas tran t_ck1 when v(ck)=vd50 rise=1 td=13n
meas tran t_ck2 when v(ck)=vd50 rise=4 td=13n
meas tran t_pren_f when v(pre_n)=vc50 fall=1 td=13n
let td_ring = t_pren_f
meas tran t_php_r when v(ph_p)=vc50 rise=1 td=$&td_ring
let freq_mhz = 3 / (t_ck2 - t_ck1) / 1e6
let mux_delay_ps = (t_php_r - t_pren_f) * 1e12

let ring_stage_delay_ps    = (t_pre_r - t_phn_r) / 2 * 1e12
let replica_stage_delay_ps = (t_refr_r - t_rin_r) / 2 * 1e12
let input_stage_delay_ps   = (t_rin_r - t_ref_r) * 1e12
let skew_rise_ps = ((t_refr_r - t_rin_r) - (t_pre_r - t_phn_r)) * 1e12
let skew_fall_ps = ((t_refr_f - t_rin_f) - (t_pre_f - t_phn_f)) * 1e12
let tr_refr_ps = tr_refr * 1e12
let tr_pre_ps  = tr_pre * 1e12
let tf_refr_ps = tf_refr * 1e12
let tf_pre_ps  = tf_pre * 1e12
let vctrl_v = vctrl_avg
echo "vctrl_v = $&vctrl_v"
echo "freq_mhz = $&freq_mhz"
echo "mux_delay_ps = $&mux_delay_ps"
echo "ring_stage_delay_ps = $&ring_stage_delay_ps"
echo "replica_stage_delay_ps = $&replica_stage_delay_ps"
echo "input_stage_delay_ps = $&input_stage_delay_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "tr_refr_ps = $&tr_refr_ps"
echo "tr_pre_ps = $&tr_pre_ps"
echo "tf_refr_ps = $&tf_refr_ps"
echo "tf_pre_ps = $&tf_pre_ps"
.endc
