* ------------------------------------------------------------------------------
* vctrl_cap.spice    loop capacitor and pull-up on VCTRL
* ------------------------------------------------------------------------------

.subckt vctrl_cap VCTRL RUN VDD VSS

* loop capacitor
* 2.0 pF so that C_D plus the VCTRL parasitics (DAC drains, wiring, ring) stays
* below 3 pF.
xcd   VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF

* pull-up while RUN is low
* Moderate strength, so VCTRL reaches VDD within a few ns against the DACs.
* l=0.5 keeps its off-state leakage well below a fine LSB.
xpu   VCTRL RUN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

Cw_vctrl VCTRL VSS 30f $ wire load estimate

.ends vctrl_cap
