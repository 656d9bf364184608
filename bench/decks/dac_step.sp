* ------------------------------------------------------------------------------
* dac_step.sp    fine-code carry against the coarse DAC current
* ------------------------------------------------------------------------------

.param coarse_code = 21
.param trim        = 4
.param tcarry      = 200n
.param tback       = {tcarry+1u}
.param tend        = {tback+1u}

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
* The supply net is VDDA because ngspice 45 rewrites a net named like the
* parameter vdd on the coarse DAC's instance line. FAST is low, as in lock.
vdd   VDDA  0 {vdd}
ven   ens   0 {vdd}
ren   ens   en 100
vhold holds 0 0
rhold holds hold 100
vfast fasts 0 0
rfast fasts fast 100
vrun  runs  0 {vdd}
rrun  runs  run 100

vtr0  tr0s  0 {vdd*(trim-2*floor(trim/2))}
vtr1  tr1s  0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtr2  tr2s  0 {vdd*floor(trim/4)}
rtr0  tr0s  tr0 100
rtr1  tr1s  tr1 100
rtr2  tr2s  tr2 100

* ------------------------------------------------------------------------------
* Held coarse code
* ------------------------------------------------------------------------------
* Units 0 to coarse_code-1 are on. The code sets VCTRL near the lock point of
* the typical corner with R_L as the only load, since the ring is not here.
vt0   t0    0 {vdd*(coarse_code>0)}
vt1   t1    0 {vdd*(coarse_code>1)}
vt2   t2    0 {vdd*(coarse_code>2)}
vt3   t3    0 {vdd*(coarse_code>3)}
vt4   t4    0 {vdd*(coarse_code>4)}
vt5   t5    0 {vdd*(coarse_code>5)}
vt6   t6    0 {vdd*(coarse_code>6)}
vt7   t7    0 {vdd*(coarse_code>7)}
vt8   t8    0 {vdd*(coarse_code>8)}
vt9   t9    0 {vdd*(coarse_code>9)}
vt10  t10   0 {vdd*(coarse_code>10)}
vt11  t11   0 {vdd*(coarse_code>11)}
vt12  t12   0 {vdd*(coarse_code>12)}
vt13  t13   0 {vdd*(coarse_code>13)}
vt14  t14   0 {vdd*(coarse_code>14)}
vt15  t15   0 {vdd*(coarse_code>15)}
vt16  t16   0 {vdd*(coarse_code>16)}
vt17  t17   0 {vdd*(coarse_code>17)}
vt18  t18   0 {vdd*(coarse_code>18)}
vt19  t19   0 {vdd*(coarse_code>19)}
vt20  t20   0 {vdd*(coarse_code>20)}
vt21  t21   0 {vdd*(coarse_code>21)}
vt22  t22   0 {vdd*(coarse_code>22)}
vt23  t23   0 {vdd*(coarse_code>23)}
vt24  t24   0 {vdd*(coarse_code>24)}
vt25  t25   0 {vdd*(coarse_code>25)}
vt26  t26   0 {vdd*(coarse_code>26)}
vt27  t27   0 {vdd*(coarse_code>27)}
vt28  t28   0 {vdd*(coarse_code>28)}
vt29  t29   0 {vdd*(coarse_code>29)}
vt30  t30   0 {vdd*(coarse_code>30)}
vt31  t31   0 {vdd*(coarse_code>31)}
vt32  t32   0 {vdd*(coarse_code>32)}
vt33  t33   0 {vdd*(coarse_code>33)}
vt34  t34   0 {vdd*(coarse_code>34)}
vt35  t35   0 {vdd*(coarse_code>35)}
vt36  t36   0 {vdd*(coarse_code>36)}
vt37  t37   0 {vdd*(coarse_code>37)}
vt38  t38   0 {vdd*(coarse_code>38)}
vt39  t39   0 {vdd*(coarse_code>39)}
vt40  t40   0 {vdd*(coarse_code>40)}
vt41  t41   0 {vdd*(coarse_code>41)}
vt42  t42   0 {vdd*(coarse_code>42)}
vt43  t43   0 {vdd*(coarse_code>43)}
vt44  t44   0 {vdd*(coarse_code>44)}
vt45  t45   0 {vdd*(coarse_code>45)}
vt46  t46   0 {vdd*(coarse_code>46)}
vt47  t47   0 {vdd*(coarse_code>47)}
vt48  t48   0 {vdd*(coarse_code>48)}
vt49  t49   0 {vdd*(coarse_code>49)}
vt50  t50   0 {vdd*(coarse_code>50)}
vt51  t51   0 {vdd*(coarse_code>51)}
vt52  t52   0 {vdd*(coarse_code>52)}
vt53  t53   0 {vdd*(coarse_code>53)}
vt54  t54   0 {vdd*(coarse_code>54)}
vt55  t55   0 {vdd*(coarse_code>55)}
vt56  t56   0 {vdd*(coarse_code>56)}
vt57  t57   0 {vdd*(coarse_code>57)}
vt58  t58   0 {vdd*(coarse_code>58)}
vt59  t59   0 {vdd*(coarse_code>59)}
vt60  t60   0 {vdd*(coarse_code>60)}
vt61  t61   0 {vdd*(coarse_code>61)}
vt62  t62   0 {vdd*(coarse_code>62)}
vt63  t63   0 {vdd*(coarse_code>63)}
vt64  t64   0 {vdd*(coarse_code>64)}
vt65  t65   0 {vdd*(coarse_code>65)}
vt66  t66   0 {vdd*(coarse_code>66)}
vt67  t67   0 {vdd*(coarse_code>67)}
vt68  t68   0 {vdd*(coarse_code>68)}
vt69  t69   0 {vdd*(coarse_code>69)}
vt70  t70   0 {vdd*(coarse_code>70)}
vt71  t71   0 {vdd*(coarse_code>71)}
vt72  t72   0 {vdd*(coarse_code>72)}
vt73  t73   0 {vdd*(coarse_code>73)}
vt74  t74   0 {vdd*(coarse_code>74)}
vt75  t75   0 {vdd*(coarse_code>75)}
vt76  t76   0 {vdd*(coarse_code>76)}
vt77  t77   0 {vdd*(coarse_code>77)}
vt78  t78   0 {vdd*(coarse_code>78)}
vt79  t79   0 {vdd*(coarse_code>79)}
vt80  t80   0 {vdd*(coarse_code>80)}
vt81  t81   0 {vdd*(coarse_code>81)}
vt82  t82   0 {vdd*(coarse_code>82)}
vt83  t83   0 {vdd*(coarse_code>83)}
vt84  t84   0 {vdd*(coarse_code>84)}
vt85  t85   0 {vdd*(coarse_code>85)}
vt86  t86   0 {vdd*(coarse_code>86)}
vt87  t87   0 {vdd*(coarse_code>87)}
vt88  t88   0 {vdd*(coarse_code>88)}
vt89  t89   0 {vdd*(coarse_code>89)}
vt90  t90   0 {vdd*(coarse_code>90)}
vt91  t91   0 {vdd*(coarse_code>91)}
vt92  t92   0 {vdd*(coarse_code>92)}
vt93  t93   0 {vdd*(coarse_code>93)}
vt94  t94   0 {vdd*(coarse_code>94)}
vt95  t95   0 {vdd*(coarse_code>95)}
vt96  t96   0 {vdd*(coarse_code>96)}
vt97  t97   0 {vdd*(coarse_code>97)}
vt98  t98   0 {vdd*(coarse_code>98)}
vt99  t99   0 {vdd*(coarse_code>99)}
vt100 t100  0 {vdd*(coarse_code>100)}
vt101 t101  0 {vdd*(coarse_code>101)}
vt102 t102  0 {vdd*(coarse_code>102)}
vt103 t103  0 {vdd*(coarse_code>103)}
vt104 t104  0 {vdd*(coarse_code>104)}
vt105 t105  0 {vdd*(coarse_code>105)}
vt106 t106  0 {vdd*(coarse_code>106)}
vt107 t107  0 {vdd*(coarse_code>107)}
vt108 t108  0 {vdd*(coarse_code>108)}
vt109 t109  0 {vdd*(coarse_code>109)}
vt110 t110  0 {vdd*(coarse_code>110)}
vt111 t111  0 {vdd*(coarse_code>111)}
vt112 t112  0 {vdd*(coarse_code>112)}
vt113 t113  0 {vdd*(coarse_code>113)}
vt114 t114  0 {vdd*(coarse_code>114)}
vt115 t115  0 {vdd*(coarse_code>115)}
vt116 t116  0 {vdd*(coarse_code>116)}
vt117 t117  0 {vdd*(coarse_code>117)}
vt118 t118  0 {vdd*(coarse_code>118)}
vt119 t119  0 {vdd*(coarse_code>119)}
vt120 t120  0 {vdd*(coarse_code>120)}
vt121 t121  0 {vdd*(coarse_code>121)}
vt122 t122  0 {vdd*(coarse_code>122)}
vt123 t123  0 {vdd*(coarse_code>123)}
vt124 t124  0 {vdd*(coarse_code>124)}
vt125 t125  0 {vdd*(coarse_code>125)}
vt126 t126  0 {vdd*(coarse_code>126)}

* ------------------------------------------------------------------------------
* Fine code 63, 64 at tcarry, 63 again at tback
* ------------------------------------------------------------------------------
* Each F line has a kit buffer as the loop logic drives it, and the buffer
* inputs get 50 ps edges as from the logic's bridges.
vflow  flow  0 PWL(0 {vdd} {tcarry} {vdd} {tcarry+50p} 0 {tback} 0 {tback+50p} {vdd})
vftop  ftop  0 PWL(0 0 {tcarry} 0 {tcarry+50p} {vdd} {tback} {vdd} {tback+50p} 0)
xbf0   flow  0 0 VDDA VDDA f0 sky130_fd_sc_hd__buf_1
xbf1   flow  0 0 VDDA VDDA f1 sky130_fd_sc_hd__buf_1
xbf2   flow  0 0 VDDA VDDA f2 sky130_fd_sc_hd__buf_1
xbf3   flow  0 0 VDDA VDDA f3 sky130_fd_sc_hd__buf_1
xbf4   flow  0 0 VDDA VDDA f4 sky130_fd_sc_hd__buf_1
xbf5   flow  0 0 VDDA VDDA f5 sky130_fd_sc_hd__buf_1
xbf6   ftop  0 0 VDDA VDDA f6 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
* Vcoarse and Vfine are the ammeters in the DAC outputs.
xbias   en hold fast tr0 tr1 tr2 vbp vbpc vbpf VDDA 0 bias
xcoarse
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ en vbp vbpc coarse_out VDDA 0 idac_coarse
xfine   f0 f1 f2 f3 f4 f5 f6 vrep vbpf vbpc fine_out VDDA 0 idac_fine
* replica supply, the fine DAC's dump
xvrep vctrl vrep VDDA 0 dco_vrep
vcoarse coarse_out vctrl 0
vfine   fine_out   vctrl 0
xcd     vctrl run VDDA 0 vctrl_cap

* Gear integration, because trap leaves a point-to-point ringing of about
* 1.5 LSB on the ammeter current into this stiff node.
.option method=gear
.tran 0.1n {tend} 0 0.5n

* ------------------------------------------------------------------------------
* Settling of the coarse current after each step
* ------------------------------------------------------------------------------
* The fine LSB is the fine DAC's current at code 63 over 63. The settling time
* is the last instant after a step at which the coarse current is more than
* one LSB from its mean over the last 100 ns before the next step.
.csparam at_carry = {tcarry}
.csparam at_back  = {tback}
.csparam at_end   = {tend}

.control
set num_threads=1
run
let carry_from = at_carry - 100n
let back_from = at_back - 100n
let end_from = at_end - 100n
meas tran fine_63     avg i(vfine)   from=$&carry_from to=$&at_carry
meas tran fine_64     avg i(vfine)   from=$&back_from  to=$&at_back
meas tran coarse_pre  avg i(vcoarse) from=$&carry_from to=$&at_carry
meas tran coarse_up   avg i(vcoarse) from=$&back_from  to=$&at_back
meas tran coarse_down avg i(vcoarse) from=$&end_from   to=$&at_end
meas tran vctrl_pre   avg v(vctrl)   from=$&carry_from to=$&at_carry
meas tran vctrl_up    avg v(vctrl)   from=$&back_from  to=$&at_back

let lsb = fine_63/63
let up = (time gt at_carry) and (time lt at_back)
let down = time gt at_back
let off_up = up * (abs(i(vcoarse) - coarse_up) gt lsb)
let off_down = down * (abs(i(vcoarse) - coarse_down) gt lsb)
let settle_up = vecmax(off_up * (time - at_carry))
let settle_down = vecmax(off_down * (time - at_back))

let fine_lsb_na           = lsb*1e9
let fine_carry_lsb        = (fine_64 - fine_63)/lsb
let vctrl_v               = vctrl_pre
let vctrl_carry_mv        = (vctrl_up - vctrl_pre)*1e3
let coarse_ua             = coarse_pre*1e6
let coarse_settle_up_ns   = settle_up*1e9
let coarse_settle_down_ns = settle_down*1e9
let coarse_settle_ns      = max(settle_up, settle_down)*1e9
let coarse_peak_up_lsb    = vecmax(up * abs(i(vcoarse) - coarse_pre))/lsb
let coarse_peak_down_lsb  = vecmax(down * abs(i(vcoarse) - coarse_up))/lsb
let coarse_shift_up_lsb   = (coarse_up - coarse_pre)/lsb
let coarse_shift_down_lsb = (coarse_down - coarse_pre)/lsb
echo "fine_lsb_na = $&fine_lsb_na"
echo "fine_carry_lsb = $&fine_carry_lsb"
echo "vctrl_v = $&vctrl_v"
echo "vctrl_carry_mv = $&vctrl_carry_mv"
echo "coarse_ua = $&coarse_ua"
echo "coarse_settle_up_ns = $&coarse_settle_up_ns"
echo "coarse_settle_down_ns = $&coarse_settle_down_ns"
echo "coarse_settle_ns = $&coarse_settle_ns"
echo "coarse_peak_up_lsb = $&coarse_peak_up_lsb"
echo "coarse_peak_down_lsb = $&coarse_peak_down_lsb"
echo "coarse_shift_up_lsb = $&coarse_shift_up_lsb"
echo "coarse_shift_down_lsb = $&coarse_shift_down_lsb"
set wr_singlescale
set wr_vecnames
wrdata dac_step.dat i(vcoarse) i(vfine) v(vctrl) v(vbpc) v(vbp) v(vbpf)
.endc
