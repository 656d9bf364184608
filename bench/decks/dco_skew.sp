* ------------------------------------------------------------------------------
* dco_skew.sp    replica edges against ring edges at the mux inputs
* ------------------------------------------------------------------------------

.param iring=100u
.param sel_lead=0.4n
.param tfirst=4n
.param vstart=1.0 vrstart=1.0 gstart={vdd-0.58} dastart={vdd-0.58} tailstart=0.3
.param pbstart={vdd-1.15} nbstart=0.72
.option method=trap

* ------------------------------------------------------------------------------
* supplies and select
* ------------------------------------------------------------------------------
* SEL is low until the last run, which moves its pulse to the replaced edge.
* Vlead only carries the lead of SEL into the control section.
Vdd    VDD    0  {vdd}
Vlead  LEAD   0  {sel_lead}
Vsel   SEL    0  pulse(0 {vdd} 1 100p 100p 1n 2)
Vselb  SELB   0  pulse({vdd} 0 1 100p 100p 1n 2)

* DAC stand-in
Iring  VDD    VCTRL  {iring}
Cd     VCTRL  0      1p

* ------------------------------------------------------------------------------
* reference, 75 MHz through 50 ohm
* ------------------------------------------------------------------------------
* The reference runs from 4 ns, so that VREP carries the replica's load from
* the start. The judged edge is the ninth, once VCTRL has settled on the 1 pF
* stand-in, and it is moved by the control section.
Vrefp  REFS_P  0  pulse(0 {vdd} {tfirst} 100p 100p 6.567n 13.333n)
Vrefn  REFS_N  0  pulse({vdd} 0 {tfirst} 100p 100p 6.567n 13.333n)
Rrefp  REFS_P  REF_P  50
Rrefn  REFS_N  REF_N  50

* ------------------------------------------------------------------------------
* ring and restorers
* ------------------------------------------------------------------------------
Xdco   VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VREP VDD 0 dco
Xck    PH_P   PH_N   CK      CKB      VDD 0 ring_restore
Xpre   PRE_P  PRE_N  PRE_CK  PRE_CKB  VDD 0 ring_restore
Xrefr  REFR_P REFR_N REFR_CK REFR_CKB VDD 0 ring_restore

* clock net loads
Cck    CK       0  20f
Cpre   PRE_CK   0  20f
Crefr  REFR_CK  0  20f

* VREP and the regulator's amplifier start where the first run left them,
* since from 0 V the regulator takes 150 to 250 ns to settle.
.ic v(PH_P)=0 v(PH_N)=0.3 v(VCTRL)={vstart} v(vrep)={vrstart}
.ic v(xdco.xvrep.g)={gstart} v(xdco.xvrep.da)={dastart} v(xdco.xvrep.tail)={tailstart}
.ic v(xdco.xvrep.pb)={pbstart} v(xdco.xvrep.nb)={nbstart}

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------
* The reference edge is moved until REFR_CK rises with a PRE_CK edge, as the
* detector holds them in lock, because VREP's dip shapes the replica's edge and
* the ring's own edge couples into the disabled mux half.
* A last run raises SEL around that edge, so that the reference edge replaces
* the ring's, and compares the two mux outputs.
*
* A crossing is where the two nodes of a pair are equal. Edge times are taken
* at half the instantaneous VCTRL, transitions from 20 % to 80 % of it, and
* restored edges at VDD/2.
*
*   sel_lead_ps       SEL rise ahead of the replaced edge at the mux input
*   replaced_skew_ps  mux output edge from the reference less that from the
*                     ring, less align_ps (the path skew of the replaced
*                     cycle, with the select switch's own share)
*   pn_refr_ps        REFR_P rise less REFR_N fall, replica P/N balance
*   pn_pre_ps         PRE_P rise less PRE_N fall, the ring's own balance
*   skew_rise_ps      REFR_P rise after the REFR crossing, less PRE_P rise
*                     after the PRE crossing (positive when the replica lags)
*   skew_fall_ps      same for REFR_N fall and PRE_N fall
*   skew_restored_ps  REFR_CK rise after the REFR crossing, less PRE_CK rise
*                     after the PRE crossing
*   align_ps          REFR_CK rise less PRE_CK rise after the moves
*   pn_rin_ps         RIN_P rise less RIN_N fall at the input stage output
*   pn_ph_ps          PH_N rise less PH_P fall at the mux output
*   path_delay_ps     REF_P rise (VDD/2) to the REFR crossing
*   ring_stage_delay_ps     (PH crossing to PRE crossing) / 2
*   replica_stage_delay_ps  (RIN crossing to REFR crossing) / 2
*   mux_delay_ps      PRE crossing to PH crossing of the free ring
*   tr_*, tf_*        REFR_P and PRE_P rise, REFR_N and PRE_N fall
*   freq_free_mhz     ring over two periods from 14 ns, SEL low
*   freq_mhz          ring over two reference periods with the reference
*                     running, counted as in the dco bench
*   vctrl_v           mean VCTRL over the same two reference periods
*   vrep_v            mean VREP over the same two reference periods
*   vrep_offset_mv    vrep_v less vctrl_v
*   vctrl_step_mv     mean VCTRL over one ring cycle after the REFR crossing
*                     less that over one ring cycle before the REF_P rise
*   vrep_dip_mv       lowest VREP within 1 ns of the REFR crossing less VREP
*                     at the REF_P rise
.control
set num_threads=1
set tedge = 110.664e-9
set tlead = 106.664e-9

* regulator state with the reference running
* A first run of 300 ns with the reference running gives VCTRL, VREP and the
* amplifier's nodes at their mean, and the runs that place the edge start from
* there.
tran 5p 300n uic
meas tran vsettled avg v(vctrl) from=273.33n to=300n
meas tran vrsettled avg v(vrep) from=273.33n to=300n
meas tran gsettled avg v(xdco.xvrep.g) from=273.33n to=300n
meas tran dasettled avg v(xdco.xvrep.da) from=273.33n to=300n
meas tran tailsettled avg v(xdco.xvrep.tail) from=273.33n to=300n
meas tran pbsettled avg v(xdco.xvrep.pb) from=273.33n to=300n
meas tran nbsettled avg v(xdco.xvrep.nb) from=273.33n to=300n
alterparam vstart = $&vsettled
alterparam vrstart = $&vrsettled
alterparam gstart = $&gsettled
alterparam dastart = $&dasettled
alterparam tailstart = $&tailsettled
alterparam pbstart = $&pbsettled
alterparam nbstart = $&nbsettled
reset
setplot const
set error = 0
set move = 0

* reference edge placement
* Every move after the first is scaled by the response to the one before,
* because the ring's own edge moves a little with the reference edge.
let pass = 0
while pass < 3
  let pass = pass + 1
  let tpass = $tedge + 7n
  tran 5p $&tpass uic
  let vd = v(vdd)[0]
  let vd50 = vd * 0.5
  let tfrom = $tedge - 0.5n
  let tscan = $tedge - 12n
  meas tran t_rck when v(refr_ck)=vd50 rise=1 td=$&tfrom
  let k = 0
  let t_before = 0
  let t_after = 0
  while t_after < t_rck
    let k = k + 1
    if k > 40
      break
    end
    let t_before = t_after
    meas tran t_pck when v(pre_ck)=vd50 rise=$&k td=$&tscan
    let t_after = t_pck
  end
  let error = t_rck - t_after
  if (t_rck - t_before) < (t_after - t_rck)
    let error = t_rck - t_before
  end
  let gain = 1
  if pass > 1
    if abs($move) > 1p
      let gain = (error - $error) / $move
    end
  end
  if gain < 0.5
    let gain = 1
  end
  let move = -error / gain
  let tedge = $tedge + move
  set error = $&error
  set move = $&move
  set tedge = $&tedge

  * free ring, SEL low
  if pass < 2
    meas tran t_prex_free when v(pre_p)=v(pre_n) rise=1 td=14n
    meas tran t_phx_free  when v(ph_n)=v(ph_p) fall=1 td=$&t_prex_free
    meas tran t_ck1 when v(ck)=vd50 rise=1 td=14n
    meas tran t_ck2 when v(ck)=vd50 rise=3 td=14n
    let freq_free_mhz = 2 / (t_ck2 - t_ck1) / 1e6
    let mux_delay_ps = (t_phx_free - t_prex_free) * 1e12
    set freq_free_mhz = $&freq_free_mhz
    set mux_delay_ps = $&mux_delay_ps
  end

  let tfirst = tedge - $tlead
  alter @vrefp[pulse] = [ 0 $&vd $&tfirst 100p 100p 6.567n 13.333n ]
  alter @vrefn[pulse] = [ $&vd 0 $&tfirst 100p 100p 6.567n 13.333n ]
end

* measured run
let tmeasured = $tedge + 32n
tran 5p $&tmeasured uic
let tedge = $tedge
let vd50 = v(vdd)[0] * 0.5
let vc50 = v(vctrl) * 0.5
let vc20 = v(vctrl) * 0.2
let vc80 = v(vctrl) * 0.8
let tstart = tedge - 1n

* replica pair at the mux
meas tran t_ref_r    when v(ref_p)=vd50 rise=1 td=$&tstart
meas tran t_refx     when v(refr_p)=v(refr_n) rise=1 td=$&tstart
let tpair = t_refx - 0.5n
meas tran t_refr_r   when v(refr_p)=vc50 rise=1 td=$&tpair
meas tran t_refr_f   when v(refr_n)=vc50 fall=1 td=$&tpair
meas tran t_refr_r20 when v(refr_p)=vc20 rise=1 td=$&tpair
meas tran t_refr_r80 when v(refr_p)=vc80 rise=1 td=$&tpair
meas tran t_refr_f80 when v(refr_n)=vc80 fall=1 td=$&tpair
meas tran t_refr_f20 when v(refr_n)=vc20 fall=1 td=$&tpair
meas tran t_refr_ck  when v(refr_ck)=vd50 rise=1 td=$&t_refx

* ring pair at the mux, the edge nearest the replica's
let tring = t_refx - 0.8n
meas tran t_prex     when v(pre_p)=v(pre_n) rise=1 td=$&tring
let tpair = t_prex - 0.5n
meas tran t_pre_r    when v(pre_p)=vc50 rise=1 td=$&tpair
meas tran t_pre_f    when v(pre_n)=vc50 fall=1 td=$&tpair
meas tran t_pre_r20  when v(pre_p)=vc20 rise=1 td=$&tpair
meas tran t_pre_r80  when v(pre_p)=vc80 rise=1 td=$&tpair
meas tran t_pre_f80  when v(pre_n)=vc80 fall=1 td=$&tpair
meas tran t_pre_f20  when v(pre_n)=vc20 fall=1 td=$&tpair
meas tran t_pre_ck   when v(pre_ck)=vd50 rise=1 td=$&t_prex

* pairs that launch them
let tpair = t_ref_r - 0.2n
meas tran t_rinx     when v(xdco.rin_p)=v(xdco.rin_n) rise=1 td=$&tpair
let tpair = t_rinx - 0.5n
meas tran t_rin_r    when v(xdco.rin_p)=vc50 rise=1 td=$&tpair
meas tran t_rin_f    when v(xdco.rin_n)=vc50 fall=1 td=$&tpair
let tring = t_prex - 1.2n
meas tran t_phx      when v(ph_n)=v(ph_p) rise=1 td=$&tring
let tpair = t_phx - 0.5n
meas tran t_ph_r     when v(ph_n)=vc50 rise=1 td=$&tpair
meas tran t_ph_f     when v(ph_p)=vc50 fall=1 td=$&tpair

* ring's own edge at the mux output
let tring = t_prex - 0.3n
meas tran t_ph_ring  when v(ph_n)=v(ph_p) fall=1 td=$&tring

* ring with the reference running
let tend = t_ref_r + 2 * 13.333n
meas tran t_first when v(ck)=vd50 rise=1 td=$&t_ref_r
let k = 1
let t_last = t_first
while t_last < tend
  let k = k + 1
  if k > 60
    break
  end
  meas tran t_ck when v(ck)=vd50 rise=$&k td=$&t_ref_r
  let t_last = t_ck
end
meas tran vctrl_avg avg v(vctrl) from=$&t_ref_r to=$&tend

* replica supply at the reference edge
let tcycle = (t_last - t_first) / (k - 1)
let tbefore = t_ref_r - tcycle
let tafter = t_refx + tcycle
let tdip = t_refx + 1n
meas tran vctrl_before avg v(vctrl) from=$&tbefore to=$&t_ref_r
meas tran vctrl_after  avg v(vctrl) from=$&t_refx to=$&tafter
meas tran vrep_avg     avg v(vrep) from=$&t_ref_r to=$&tend
meas tran vrep_edge    find v(vrep) at=$&t_ref_r
meas tran vrep_low     min v(vrep) from=$&t_ref_r to=$&tdip

* figures
let pn_refr_ps = (t_refr_r - t_refr_f) * 1e12
let pn_pre_ps  = (t_pre_r - t_pre_f) * 1e12
let skew_rise_ps = ((t_refr_r - t_refx) - (t_pre_r - t_prex)) * 1e12
let skew_fall_ps = ((t_refr_f - t_refx) - (t_pre_f - t_prex)) * 1e12
let skew_restored_ps = ((t_refr_ck - t_refx) - (t_pre_ck - t_prex)) * 1e12
let align_ps = (t_refr_ck - t_pre_ck) * 1e12
let pn_rin_ps  = (t_rin_r - t_rin_f) * 1e12
let pn_ph_ps   = (t_ph_r - t_ph_f) * 1e12
let path_delay_ps = (t_refx - t_ref_r) * 1e12
let ring_stage_delay_ps = (t_prex - t_phx) / 2 * 1e12
let replica_stage_delay_ps = (t_refx - t_rinx) / 2 * 1e12
let mux_delay_ps = $mux_delay_ps
let tr_refr_ps = (t_refr_r80 - t_refr_r20) * 1e12
let tr_pre_ps  = (t_pre_r80 - t_pre_r20) * 1e12
let tf_refr_ps = (t_refr_f20 - t_refr_f80) * 1e12
let tf_pre_ps  = (t_pre_f20 - t_pre_f80) * 1e12
let freq_free_mhz = $freq_free_mhz
let freq_mhz = (k - 1) / (t_last - t_first) / 1e6
let vctrl_v = vctrl_avg
let vrep_v = vrep_avg
let vrep_offset_mv = (vrep_avg - vctrl_avg) * 1e3
let vctrl_step_mv = (vctrl_after - vctrl_before) * 1e3
let vrep_dip_mv = (vrep_low - vrep_edge) * 1e3
echo "pn_refr_ps = $&pn_refr_ps"
echo "pn_pre_ps = $&pn_pre_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_restored_ps = $&skew_restored_ps"
echo "align_ps = $&align_ps"
echo "pn_rin_ps = $&pn_rin_ps"
echo "pn_ph_ps = $&pn_ph_ps"
echo "path_delay_ps = $&path_delay_ps"
echo "ring_stage_delay_ps = $&ring_stage_delay_ps"
echo "replica_stage_delay_ps = $&replica_stage_delay_ps"
echo "mux_delay_ps = $&mux_delay_ps"
echo "tr_refr_ps = $&tr_refr_ps"
echo "tr_pre_ps = $&tr_pre_ps"
echo "tf_refr_ps = $&tf_refr_ps"
echo "tf_pre_ps = $&tf_pre_ps"
echo "freq_free_mhz = $&freq_free_mhz"
echo "freq_mhz = $&freq_mhz"
echo "vctrl_v = $&vctrl_v"
echo "vrep_v = $&vrep_v"
echo "vrep_offset_mv = $&vrep_offset_mv"
echo "vctrl_step_mv = $&vctrl_step_mv"
echo "vrep_dip_mv = $&vrep_dip_mv"

* replaced edge
* SEL rises sel_lead ahead of the edge at the mux input and falls once both
* edges have passed the mux. The switch itself moves the replaced edge early,
* the more the later it comes, so the figure holds for this lead only.
let vd = v(vdd)[0]
let sel_lead_ps = v(lead)[0] * 1e12
let tsel = t_prex - v(lead)[0]
let tstop = t_prex + 1.5n
let tring = t_prex - 0.3n
set t_ph_ring = $&t_ph_ring
set align_ps = $&align_ps
set tring = $&tring
set tstop = $&tstop
alter @vsel[pulse] = [ 0 $&vd $&tsel 100p 100p 1n 1 ]
alter @vselb[pulse] = [ $&vd 0 $&tsel 100p 100p 1n 1 ]
tran 5p $tstop uic
meas tran t_ph_rep when v(ph_n)=v(ph_p) fall=1 td=$tring
let replaced_skew_ps = (t_ph_rep - $t_ph_ring) * 1e12 - $align_ps
echo "replaced_skew_ps = $&replaced_skew_ps"
echo "sel_lead_ps = $&sel_lead_ps"
.endc
