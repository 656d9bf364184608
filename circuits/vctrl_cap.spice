* ------------------------------------------------------------------------------
* vctrl_cap.spice    loop capacitor and pull-up on VCTRL
* ------------------------------------------------------------------------------

.subckt vctrl_cap VCTRL RUN VDD VSS

* loop capacitor
* 1.7 pF rather than 2 pF because both DACs add 0.8 to 1.2 pF on VCTRL, and
* the total must stay within 3 pF.
xcd   VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.70 pF

* pull-up while RUN is low
* Holds VCTRL above 1.5 V against a 500 uA ring load at ss 125 C. l=0.25
* keeps the off-state leakage below 0.2 nA, far under one fine LSB.
xpu   VCTRL RUN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.6 ps=40.6

Cw_vctrl VCTRL VSS 30f $ wire load estimate

.ends vctrl_cap
