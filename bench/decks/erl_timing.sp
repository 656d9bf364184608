* ------------------------------------------------------------------------------
* erl_timing.sp    SEL window check of div_select and erl
* ------------------------------------------------------------------------------
* The bench drives the nets ck, pre_ck, refr_ck, rstb, erl_en and div16 with
* sources that mimic a locked ring. Every clock goes through 100 ohm with
* 50 ps edges. ck runs at 1/tck, pre_ck is ck delayed by tpre, and refr_ck
* rises once every 8 ck periods on the replaced pre_ck edge plus skew_refr.
* The bench ring does not wait for the reference, so keep skew_refr at 0 for
* the margins. A bbpd on pre_ck and refr_ck gives the real restorer loads.
*
* RSTB and ERL_EN rise at t0 + 2.25 tck. The first rising ck edge after it
* (cycle 3) enters state 1000, COUNT (about 250 ps later) then covers one
* falling pre_ck edge, and the next rising pre_ck edge is replaced. n_rep
* counts the ck cycles to it (4 for tpre = 560 ps, 3 for tpre = 1.39 ns).
* With the real dco, drive refr_ck from the dco's reference path instead and
* leave the rest.

.option method=trap
.param tck       = 1.6667n
.param tpre      = 560p
.param t0        = 1n
.param skew_refr = 0
.param n_rep     = {floor((2.5*tck + 250p - tpre)/tck) + 2}
.param t_refr    = {t0 + tpre + n_rep*tck + skew_refr}
.param t_stop    = {t_refr + 3*8*tck + 1.5n}

* ------------------------------------------------------------------------------
* supplies, one per block for the current figures
* ------------------------------------------------------------------------------
vdd_div  vdd_div  0 {vdd}
vdd_erl  vdd_erl  0 {vdd}
vdd_bbpd vdd_bbpd 0 {vdd}
vdd_bench vdd     0 {vdd}

* ------------------------------------------------------------------------------
* ring clocks and controls
* ------------------------------------------------------------------------------
vck    ck_src   0 PULSE(0 {vdd} {t0-25p}      50p 50p {tck/2-50p} {tck})
rck    ck_src   ck      100
vpre   pre_src  0 PULSE(0 {vdd} {t0+tpre-25p} 50p 50p {tck/2-50p} {tck})
rpre   pre_src  pre_ck  100
vrefr  refr_src 0 PULSE(0 {vdd} {t_refr-25p}  50p 50p {4*tck}   {8*tck})
rrefr  refr_src refr_ck 100

vrstb  rstb_src 0 PULSE(0 {vdd} {t0+2.25*tck} 50p 50p 1 2)
rrstb  rstb_src rstb    100
ven    en_src   0 PULSE(0 {vdd} {t0+2.25*tck} 50p 50p 1 2)
ren    en_src   erl_en  100
vdiv16 div16    0 0
vdofs4 dofs4    0 {vdd}

* ------------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------------
xdiv  ck rstb div16 count vdd_div 0 div_select
xerl  count ck pre_ck refr_ck erl_en sel selb vdd_erl 0 erl
xbbpd pre_ck refr_ck 0 0 0 0 dofs4 early vdd_bbpd 0 bbpd

* four clocked-inverter gates and wire on each select line
cl_sel  sel  0 20f
cl_selb selb 0 20f
cl_early early 0 5f

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------
.tran 2p {t_stop}

.control
set num_threads=1
run
let vmid = v(vdd)[0]/2
meas tran t_ck1 when v(ck)=$&vmid rise=1
meas tran t_ck2 when v(ck)=$&vmid rise=2
let tck_v = t_ck2 - t_ck1

* SEL window, least margin over the pulses
let rise_margin  = 1
let setup        = 1
let clear_margin = 1
let order_ok     = 1
let k = 1
let pulses = 0
while k <= 4
  meas tran t_sr when v(sel)=$&vmid rise=$&k
  meas tran t_sf when v(sel)=$&vmid fall=$&k
  let td_prev = t_sr - tck_v
  meas tran t_pfp when v(pre_ck)=$&vmid fall=1 td=$&td_prev
  meas tran t_rep when v(pre_ck)=$&vmid rise=1 td=$&t_sr
  meas tran t_ref when v(refr_ck)=$&vmid rise=1 td=$&t_sr
  meas tran t_pfn when v(pre_ck)=$&vmid fall=1 td=$&t_sf
  if t_sr - t_pfp < rise_margin
    let rise_margin = t_sr - t_pfp
  end
  if t_rep - t_sr < setup
    let setup = t_rep - t_sr
  end
  if t_pfn - t_sf < clear_margin
    let clear_margin = t_pfn - t_sf
  end
  if t_sf < t_rep
    let order_ok = 0
  end
  if t_sf < t_ref
    let order_ok = 0
  end
  let k = k + 1
end

* pulse count over the whole run
let sel_high = v(sel) gt vmid
let npts = length(sel_high)
let edges = sel_high[1,npts-1] - sel_high[0,npts-2]
let pulses = mean(edges gt 0)*(npts-1)

* path delays, second COUNT pulse
meas tran t_cr  when v(count)=$&vmid rise=2
let td_ck = t_cr - tck_v
meas tran t_ckr when v(ck)=$&vmid rise=1 td=$&td_ck
meas tran t_sr2 when v(sel)=$&vmid rise=2
meas tran t_rf2 when v(refr_ck)=$&vmid rise=2
meas tran t_sf2 when v(sel)=$&vmid fall=2

* block currents over two reference periods
meas tran t_cur0 when v(refr_ck)=$&vmid rise=2
meas tran t_cur1 when v(refr_ck)=$&vmid rise=4
meas tran i_div  avg i(vdd_div)  from=$&t_cur0 to=$&t_cur1
meas tran i_erl  avg i(vdd_erl)  from=$&t_cur0 to=$&t_cur1
meas tran i_bbpd avg i(vdd_bbpd) from=$&t_cur0 to=$&t_cur1

let sel_rise_margin_ps  = rise_margin*1e12
let sel_setup_ps        = setup*1e12
let sel_clear_margin_ps = clear_margin*1e12
let sel_order_ok        = order_ok
let sel_pulses          = pulses
let ck_to_count_ps      = (t_cr - t_ckr)*1e12
let count_to_sel_ps     = (t_sr2 - t_cr)*1e12
let refr_to_sel_fall_ps = (t_sf2 - t_rf2)*1e12
let i_div_ua            = -i_div*1e6
let i_erl_ua            = -i_erl*1e6
let i_bbpd_ua           = -i_bbpd*1e6
echo "sel_rise_margin_ps = $&sel_rise_margin_ps"
echo "sel_setup_ps = $&sel_setup_ps"
echo "sel_clear_margin_ps = $&sel_clear_margin_ps"
echo "sel_order_ok = $&sel_order_ok"
echo "sel_pulses = $&sel_pulses"
echo "ck_to_count_ps = $&ck_to_count_ps"
echo "count_to_sel_ps = $&count_to_sel_ps"
echo "refr_to_sel_fall_ps = $&refr_to_sel_fall_ps"
echo "i_div_ua = $&i_div_ua"
echo "i_erl_ua = $&i_erl_ua"
echo "i_bbpd_ua = $&i_bbpd_ua"
.endc
