* ------------------------------------------------------------------------------
* vctrl_cap.spice    loop capacitor, switched load and pull-up on VCTRL
* ------------------------------------------------------------------------------

.subckt vctrl_cap VCTRL RUN VDD VSS

* loop capacitor
* The DAC drains already put about 1.5 pF on VCTRL. C_D halves the VCTRL step
* of a ring that waits for the reference, and keeps the locked VCTRL pole,
* C_V over G_lock, within its 10 ns budget.
xcd   VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2.0 pF

* load R_L
* Edge replacement forces eight ring cycles into every reference cycle, so
* the ring alone gives the DACs about a third of its free-running conductance.
* R_L draws current while a fast ring waits for the reference and sets the
* ratio of free-running to locked conductance near 1.5.
xrl   VCTRL rl  VSS sky130_fd_pr__res_high_po w=2.85 l=18 $ 2.17 kohm, 0.5 mA at lock, 0.18 mA/um of width
xrs   rl    RUN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ about 40 ohm, under 5 % of R_L
Cw_rl rl VSS 5f $ wire load estimate

* pull-up while RUN is low
* Holds VCTRL above 1.5 V against a 500 uA ring load at ss 125 C. l=0.25
* keeps the off-state leakage below 0.2 nA, far under one fine LSB.
xpu   VCTRL RUN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.6 ps=40.6

Cw_vctrl VCTRL VSS 30f $ wire load estimate

.ends vctrl_cap
