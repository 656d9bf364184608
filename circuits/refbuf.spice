* ------------------------------------------------------------------------------
* refbuf.spice    reference buffer with gated fan-out
* ------------------------------------------------------------------------------
* Only the input inverter, the REF_SYNC driver and one input of the gate
* toggle while OFF is high. OFF is not synchronised here, so it must change
* while REF is low to avoid a shortened pulse on REF_CK and REF_P.

.subckt refbuf REF OFF REF_CK REF_P REF_N REF_SYNC VDD VSS

* ------------------------------------------------------------------------------
* ungated input and REF_SYNC
* ------------------------------------------------------------------------------
* input inverter
XMin_n  ref_b   REF     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, toggles in the off-state
XMin_p  ref_b   REF     VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REF_SYNC driver
XMsy_n  REF_SYNC ref_b  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 fF synchroniser load, kept small for off-state power
XMsy_p  REF_SYNC ref_b  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* gate (ref_g = REF and not OFF)
* ------------------------------------------------------------------------------
XMg_na  ref_g   ref_b   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
XMg_nb  ref_g   OFF     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg_pb  g_mid   OFF     VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ series pull-up, 3x
XMg_pa  ref_g   ref_b   g_mid VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ toggling input next to the output

* ------------------------------------------------------------------------------
* REF_CK driver
* ------------------------------------------------------------------------------
XMc1_n  ck_b    ref_g   VSS VSS sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
XMc1_p  ck_b    ref_g   VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMc2_n  REF_CK  ck_b    VSS VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ 50 fF clock tree, about 120 ps edge
XMc2_p  REF_CK  ck_b    VDD VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* REF_P and REF_N split
* ------------------------------------------------------------------------------
* The P side has an always-on transmission gate in place of the third
* inverter of the N side, and a cross-coupled pair at the midpoint pulls
* the two edges together.

* P side
XMpa_n  p_a     ref_g   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 2.4x the N side, it also drives the pass gate and p_b
XMpa_p  p_a     ref_g   VDD VDD sky130_fd_pr__pfet_01v8 w=2.3  l=0.15 ad=0.667  as=0.667  pd=5.18 ps=5.18
XMpt_n  p_a     VDD     p_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate stands in for one inverter delay
XMpt_p  p_a     VSS     p_b VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpo_n  REF_P   p_b     VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 5 fF dco input, edge under 60 ps
XMpo_p  REF_P   p_b     VDD VDD sky130_fd_pr__pfet_01v8 w=2.3  l=0.15 ad=0.667  as=0.667  pd=5.18 ps=5.18

* N side
XMna_n  n_a     ref_g   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMna_p  n_a     ref_g   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnb_n  n_b     n_a     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb_p  n_b     n_a     VDD VDD sky130_fd_pr__pfet_01v8 w=2.1  l=0.15 ad=0.609  as=0.609  pd=4.78 ps=4.78 $ 5x, balances the rising and falling skew
XMno_n  REF_N   n_b     VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ same as the REF_P driver
XMno_p  REF_N   n_b     VDD VDD sky130_fd_pr__pfet_01v8 w=2.3  l=0.15 ad=0.667  as=0.667  pd=5.18 ps=5.18

* midpoint cross-coupling
XMx1_n  n_b     p_b     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns but never overrides the paths
XMx1_p  n_b     p_b     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx2_n  p_b     n_b     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx2_p  p_b     n_b     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* wire load estimates
* ------------------------------------------------------------------------------
Cw_refb   ref_b   VSS 1f
Cw_refg   ref_g   VSS 1.5f
Cw_gmid   g_mid   VSS 0.3f
Cw_ckb    ck_b    VSS 1f
Cw_pa     p_a     VSS 0.5f
Cw_pb     p_b     VSS 0.5f
Cw_na     n_a     VSS 0.5f
Cw_nb     n_b     VSS 0.5f

.ends refbuf
