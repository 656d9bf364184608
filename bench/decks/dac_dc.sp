* ------------------------------------------------------------------------------
* dac_dc.sp    DAC currents, LSB and headroom at DC
* ------------------------------------------------------------------------------

.param vctrl = 1.1
.param trim  = 4

* ------------------------------------------------------------------------------
* Supplies and control
* ------------------------------------------------------------------------------
* Node names must differ from every .param name. ngspice 45 rewrites a node
* that matches a parameter name on an instance line with about 100 or more
* nodes (xcoarse), which would cut the DAC off its supply.
vdd   vdd_dac   0 {vdd}
vddb  vdd_bias  0 {vdd}
vvc   vctrl_bus 0 {vctrl}

ven   ens   0 {vdd}
ren   ens   en 100
vhold holds 0 0
rhold holds hold 100
vfast fasts 0 {vdd}
rfast fasts fast 100

vtr0  tr0s  0 {vdd*(trim-2*floor(trim/2))}
vtr1  tr1s  0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtr2  tr2s  0 {vdd*floor(trim/4)}
rtr0  tr0s  tr0 100
rtr1  tr1s  tr1 100
rtr2  tr2s  tr2 100

* ------------------------------------------------------------------------------
* Code inputs
* ------------------------------------------------------------------------------
* One source drives every T input through its own resistor, another F0 to F5
* and a third F6, so the fine code can also sit either side of its carry.
vtbus tbus 0 0
rt0   tbus t0   100
rt1   tbus t1   100
rt2   tbus t2   100
rt3   tbus t3   100
rt4   tbus t4   100
rt5   tbus t5   100
rt6   tbus t6   100
rt7   tbus t7   100
rt8   tbus t8   100
rt9   tbus t9   100
rt10  tbus t10  100
rt11  tbus t11  100
rt12  tbus t12  100
rt13  tbus t13  100
rt14  tbus t14  100
rt15  tbus t15  100
rt16  tbus t16  100
rt17  tbus t17  100
rt18  tbus t18  100
rt19  tbus t19  100
rt20  tbus t20  100
rt21  tbus t21  100
rt22  tbus t22  100
rt23  tbus t23  100
rt24  tbus t24  100
rt25  tbus t25  100
rt26  tbus t26  100
rt27  tbus t27  100
rt28  tbus t28  100
rt29  tbus t29  100
rt30  tbus t30  100
rt31  tbus t31  100
rt32  tbus t32  100
rt33  tbus t33  100
rt34  tbus t34  100
rt35  tbus t35  100
rt36  tbus t36  100
rt37  tbus t37  100
rt38  tbus t38  100
rt39  tbus t39  100
rt40  tbus t40  100
rt41  tbus t41  100
rt42  tbus t42  100
rt43  tbus t43  100
rt44  tbus t44  100
rt45  tbus t45  100
rt46  tbus t46  100
rt47  tbus t47  100
rt48  tbus t48  100
rt49  tbus t49  100
rt50  tbus t50  100
rt51  tbus t51  100
rt52  tbus t52  100
rt53  tbus t53  100
rt54  tbus t54  100
rt55  tbus t55  100
rt56  tbus t56  100
rt57  tbus t57  100
rt58  tbus t58  100
rt59  tbus t59  100
rt60  tbus t60  100
rt61  tbus t61  100
rt62  tbus t62  100
rt63  tbus t63  100
rt64  tbus t64  100
rt65  tbus t65  100
rt66  tbus t66  100
rt67  tbus t67  100
rt68  tbus t68  100
rt69  tbus t69  100
rt70  tbus t70  100
rt71  tbus t71  100
rt72  tbus t72  100
rt73  tbus t73  100
rt74  tbus t74  100
rt75  tbus t75  100
rt76  tbus t76  100
rt77  tbus t77  100
rt78  tbus t78  100
rt79  tbus t79  100
rt80  tbus t80  100
rt81  tbus t81  100
rt82  tbus t82  100
rt83  tbus t83  100
rt84  tbus t84  100
rt85  tbus t85  100
rt86  tbus t86  100
rt87  tbus t87  100
rt88  tbus t88  100
rt89  tbus t89  100
rt90  tbus t90  100
rt91  tbus t91  100
rt92  tbus t92  100
rt93  tbus t93  100
rt94  tbus t94  100
rt95  tbus t95  100
rt96  tbus t96  100
rt97  tbus t97  100
rt98  tbus t98  100
rt99  tbus t99  100
rt100 tbus t100 100
rt101 tbus t101 100
rt102 tbus t102 100
rt103 tbus t103 100
rt104 tbus t104 100
rt105 tbus t105 100
rt106 tbus t106 100
rt107 tbus t107 100
rt108 tbus t108 100
rt109 tbus t109 100
rt110 tbus t110 100
rt111 tbus t111 100
rt112 tbus t112 100
rt113 tbus t113 100
rt114 tbus t114 100
rt115 tbus t115 100
rt116 tbus t116 100
rt117 tbus t117 100
rt118 tbus t118 100
rt119 tbus t119 100
rt120 tbus t120 100
rt121 tbus t121 100
rt122 tbus t122 100
rt123 tbus t123 100
rt124 tbus t124 100
rt125 tbus t125 100
rt126 tbus t126 100

vfbus fbus 0 0
rf0   fbus f0 100
rf1   fbus f1 100
rf2   fbus f2 100
rf3   fbus f3 100
rf4   fbus f4 100
rf5   fbus f5 100
vfbus6 fbus6 0 0
rf6   fbus6 f6 100

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xbias   en hold fast tr0 tr1 tr2 vbp vbpc vbpf vdd_bias 0 bias
xcoarse
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ en vbp vbpc vctrl_bus vdd_dac 0 idac_coarse
xfine   f0 f1 f2 f3 f4 f5 f6 vrep vbpf vbpc vctrl_bus vdd_dac 0 idac_fine

* The rest of C_V, each on its own VCTRL source: vctrl_cap in the run state
* and the dco held by SEL with the reference stopped.
vvcap   vctrl_cap_bus  0 {vctrl}
vrun    run_on         0 {vdd}
xcd     vctrl_cap_bus  run_on vdd_dac 0 vctrl_cap
vvring  vctrl_ring_bus 0 {vctrl}
vsel    sel_on         0 {vdd}
vselb   selb_off       0 0
vrefp   ref_p_low      0 0
vrefn   ref_n_high     0 {vdd}
xdco    vctrl_ring_bus sel_on selb_off ref_p_low ref_n_high ph_p ph_n pre_p pre_n
+ refr_p refr_n vrep vdd_dac 0 dco
xck     ph_p   ph_n   ck_out   ck_outb   vdd_dac 0 ring_restore
xpre    pre_p  pre_n  pre_out  pre_outb  vdd_dac 0 ring_restore
xrefr   refr_p refr_n refr_out refr_outb vdd_dac 0 ring_restore

.option method=trap

* ------------------------------------------------------------------------------
* Operating points
* ------------------------------------------------------------------------------
.control
set num_threads=1

* every code low
op
let supply = v(vdd_dac)
set vsup = "$&supply"
let current = i(vvc)
set i_static = "$&current"
let power = -i(vddb)*v(vdd_bias)
set p_bias = "$&power"

* capacitance on VCTRL at 1 MHz, every code low
alter vvc ac = 1
alter vvcap ac = 1
alter vvring ac = 1
ac lin 1 1meg 1meg
let cap = abs(imag(i(vvc)))/(2*pi*1e6)
set c_dac_low = "$&cap"
let cap = abs(imag(i(vvcap)))/(2*pi*1e6)
set c_vctrl_cap = "$&cap"
let cap = abs(imag(i(vvring)))/(2*pi*1e6)
set c_ring = "$&cap"

* every coarse unit on
alter vtbus dc = $vsup
op
let current = i(vvc)
set i_coarse_all = "$&current"
let unit_source = abs(@m.xcoarse.xu0.xsrc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcoarse.xu0.xsrc.msky130_fd_pr__pfet_01v8[vdsat])
let unit_cascode = abs(@m.xcoarse.xu0.xcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcoarse.xu0.xcas.msky130_fd_pr__pfet_01v8[vdsat])
let static_source = abs(@m.xcoarse.xstatic.xsrc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcoarse.xstatic.xsrc.msky130_fd_pr__pfet_01v8[vdsat])
let static_cascode = abs(@m.xcoarse.xstatic.xcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcoarse.xstatic.xcas.msky130_fd_pr__pfet_01v8[vdsat])
let margin = min(min(unit_source, unit_cascode), min(static_source, static_cascode))
set margin_coarse = "$&margin"
ac lin 1 1meg 1meg
let cap = abs(imag(i(vvc)))/(2*pi*1e6)
set c_dac_coarse = "$&cap"

* every fine bit on, nominal TRIM
alter vtbus dc = 0
alter vfbus dc = $vsup
alter vfbus6 dc = $vsup
op
let current = i(vvc)
set i_fine_all = "$&current"
let msb_source = abs(@m.xfine.xb6.xsrc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfine.xb6.xsrc.msky130_fd_pr__pfet_01v8[vdsat])
let msb_cascode = abs(@m.xfine.xb6.xcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfine.xb6.xcas.msky130_fd_pr__pfet_01v8[vdsat])
let margin = min(msb_source, msb_cascode)
set margin_fine = "$&margin"
ac lin 1 1meg 1meg
let cap = abs(imag(i(vvc)))/(2*pi*1e6)
set c_dac_fine = "$&cap"

* fine code 63 and 64, nominal TRIM
alter vfbus6 dc = 0
op
let current = i(vvc)
set i_fine_63 = "$&current"
alter vfbus dc = 0
alter vfbus6 dc = $vsup
op
let current = i(vvc)
set i_fine_64 = "$&current"
alter vfbus dc = $vsup

* TRIM = 0
alter vtr0 dc = 0
alter vtr1 dc = 0
alter vtr2 dc = 0
op
let current = i(vvc)
set i_trim0_high = "$&current"
alter vfbus dc = 0
alter vfbus6 dc = 0
op
let current = i(vvc)
set i_trim0_low = "$&current"

* TRIM = 7
alter vtr0 dc = $vsup
alter vtr1 dc = $vsup
alter vtr2 dc = $vsup
op
let current = i(vvc)
set i_trim7_low = "$&current"
alter vfbus dc = $vsup
alter vfbus6 dc = $vsup
op
let current = i(vvc)
set i_trim7_high = "$&current"

* off-state with every code high
* EN stops the bias core and RUN pulls VCTRL to VDD, which turns the units off.
alter ven dc = 0
alter vtbus dc = $vsup
alter vvc dc = $vsup
op
let current = i(vvc)
set i_disabled = "$&current"

* figures
let istatic_ua               = $i_static*1e6
let icoarse_unit_ua          = ($i_coarse_all - $i_static)/127*1e6
let icoarse_all_ua           = $i_coarse_all*1e6
let ifine_lsb_ua             = ($i_fine_all - $i_static)/127*1e6
let ifine_lsb_ua_trim0       = ($i_trim0_high - $i_trim0_low)/127*1e6
let ifine_lsb_ua_trim7       = ($i_trim7_high - $i_trim7_low)/127*1e6
let vds_minus_vdsat_v        = min($margin_coarse, $margin_fine)
let vds_minus_vdsat_coarse_v = $margin_coarse
let vds_minus_vdsat_fine_v   = $margin_fine
let ien_off_ua               = $i_disabled*1e6
let fine_carry_lsb           = ($i_fine_64 - $i_fine_63)/($i_fine_all - $i_static)*127
let pbias_uw                 = $p_bias*1e6
echo "istatic_ua = $&istatic_ua"
echo "icoarse_unit_ua = $&icoarse_unit_ua"
echo "icoarse_all_ua = $&icoarse_all_ua"
echo "ifine_lsb_ua = $&ifine_lsb_ua"
echo "ifine_lsb_ua_trim0 = $&ifine_lsb_ua_trim0"
echo "ifine_lsb_ua_trim7 = $&ifine_lsb_ua_trim7"
echo "vds_minus_vdsat_v = $&vds_minus_vdsat_v"
echo "vds_minus_vdsat_coarse_v = $&vds_minus_vdsat_coarse_v"
echo "vds_minus_vdsat_fine_v = $&vds_minus_vdsat_fine_v"
echo "fine_carry_lsb = $&fine_carry_lsb"
echo "ien_off_ua = $&ien_off_ua"
echo "pbias_uw = $&pbias_uw"
let c_dac_low_pf    = $c_dac_low*1e12
let c_coarse_unit_ff = ($c_dac_coarse - $c_dac_low)/127*1e15
let c_fine_lsb_ff   = ($c_dac_fine - $c_dac_low)/127*1e15
let c_vctrl_cap_pf  = $c_vctrl_cap*1e12
let c_ring_pf       = $c_ring*1e12
echo "c_dac_low_pf = $&c_dac_low_pf"
echo "c_coarse_unit_ff = $&c_coarse_unit_ff"
echo "c_fine_lsb_ff = $&c_fine_lsb_ff"
echo "c_vctrl_cap_pf = $&c_vctrl_cap_pf"
echo "c_ring_pf = $&c_ring_pf"
.endc
