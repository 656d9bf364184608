* ------------------------------------------------------------------------------
* outbuf.spice    enable-gated clock driver for the lane
* ------------------------------------------------------------------------------
* Every MOSFET carries ad/as = w*0.29 and pd/ps = 2*(w+0.29) per unit
* (um, um^2). Wide devices use m= unit copies.

* ------------------------------------------------------------------------------
* static master-slave flop, captures D on the rising edge of CP
* ------------------------------------------------------------------------------
* CN must be the complement of CP. Swap the two to capture on the falling
* edge.
.subckt outbuf_dff D CP CN Q VDD VSS

* master pass gate, open while CP is low
XMt1_n  D      CN   m_in  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1_p  D      CP   m_in  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master inverter
XMm1_n  m_out  m_in VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm1_p  m_out  m_in VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master keeper, closed while CP is high
XMm2_n  m_fb   m_out VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, weak against the pass gate
XMm2_p  m_fb   m_out VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2_n  m_fb   CP   m_in  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2_p  m_fb   CN   m_in  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave pass gate, open while CP is high
XMt3_n  m_out  CP   s_in  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt3_p  m_out  CN   s_in  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave inverter
XMs1_n  Q      s_in VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1_p  Q      s_in VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave keeper, closed while CP is low
XMs2_n  s_fb   Q    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, weak against the pass gate
XMs2_p  s_fb   Q    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt4_n  s_fb   CN   s_in  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt4_p  s_fb   CP   s_in  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
Cw_min   m_in   VSS 0.5f
Cw_mout  m_out  VSS 0.5f
Cw_mfb   m_fb   VSS 0.3f
Cw_sin   s_in   VSS 0.5f
Cw_sfb   s_fb   VSS 0.3f
Cw_q     Q      VSS 1f

.ends outbuf_dff

* ------------------------------------------------------------------------------
* output buffer
* ------------------------------------------------------------------------------
.subckt outbuf CK OUT_EN OUTCLK VDD VSS

* clock input and local phases
XMi1_n  ck_n   CK     VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ about 3 fF on the restorer
XMi1_p  ck_n   CK     VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMi2_n  ck_p   ck_n   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives the gate and both flops
XMi2_p  ck_p   ck_n   VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* enable synchroniser
* The first flop samples OUT_EN on the rising clock edge and has half a
* cycle to settle. The second flop updates en_q on the falling edge, so
* en_q only moves while ck_p is low and the gate never cuts a pulse.
* Neither flop has a reset, because an asynchronous clear from OUT_EN would
* race the rising CK edge. After power-up OUTCLK can therefore give up to
* two whole pulses until CK has flushed the flops with OUT_EN low.
Xsync   OUT_EN ck_p ck_n en_s VDD VSS outbuf_dff
Xhold   en_s   ck_n ck_p en_q VDD VSS outbuf_dff

* clock gate (gate_n = not(ck_p and en_q))
XMg_na  gate_n ck_p   g_mid VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ clock input next to the output for speed
XMg_nb  g_mid  en_q   VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ series pair, 2x
XMg_pa  gate_n ck_p   VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMg_pb  gate_n en_q   VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* tapered driver, fan-out about 4 a stage
* ------------------------------------------------------------------------------
XMd1_n  drv_1  gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMd1_p  drv_1  gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XMd2_n  drv_2  drv_1  VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMd2_p  drv_2  drv_1  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd3_n  OUTCLK drv_2  VSS VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 m=5 mult=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.3 pF lane, about 100 ps edge at tt
XMd3_p  OUTCLK drv_2  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 m=15 mult=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x the NMOS for a matching rise

* ------------------------------------------------------------------------------
* wire load estimates
* ------------------------------------------------------------------------------
Cw_ckn    ck_n    VSS 2f
Cw_ckp    ck_p    VSS 3f
Cw_ens    en_s    VSS 0.5f
Cw_enq    en_q    VSS 1f
Cw_gmid   g_mid   VSS 0.3f
Cw_gaten  gate_n  VSS 1f
Cw_drv1   drv_1   VSS 2f
Cw_drv2   drv_2   VSS 5f
Cw_out    OUTCLK  VSS 10f

.ends outbuf
