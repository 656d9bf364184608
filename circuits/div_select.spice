* ------------------------------------------------------------------------------
* div_select.spice    TSPC divide-by-8 select counter
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* static inverter
* ------------------------------------------------------------------------------
.subckt div_select_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends div_select_inv

* ------------------------------------------------------------------------------
* TSPC flop with static reset, qb = not d after the rising clock edge
* ------------------------------------------------------------------------------
* While rstb is low, x and qb are pulled high and the x pull-down is opened,
* so no node floats whatever the clock does. Node y is then driven to the
* inverse of ck (precharged when ck is low, discharged through x when high).
* A high clr while ck is high discharges y, so qb rises and holds through the
* next low ck phase.
.subckt div_select_tspc d ck rstb clr qb vdd vss

* input latch, transparent while ck is low
xp1  a1 d    vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stacked pair, sized for x rise at 1 GHz
xp2  x  ck   a1  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xn1  x  d    b1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr1 b1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens x pull-down in reset
xpr1 x  rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset pull-up, minimum

* precharge stage
xp3  y  ck   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xn2  y  x    b2  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ fast y discharge keeps the qb dip small
xn3  b2 ck   vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xnc  y  clr  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, y floats while ck is high

* output stage, holds while ck is low
xp4  qb y    vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ drives one inverter plus wire
xn4  qb ck   b3  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5  b3 y    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpr2 qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset pull-up, minimum

* wire
cw_a1 a1 vss 0.3f
cw_x  x  vss 0.5f
cw_y  y  vss 0.5f
cw_b2 b2 vss 0.3f
cw_b3 b3 vss 0.3f
.ends div_select_tspc

* ------------------------------------------------------------------------------
* divider
* ------------------------------------------------------------------------------
* Four-stage Johnson counter (states q0..q3 = 0000, 1000, 1100, ... 0001).
* The loop holds seven inversions. COUNT is the decode of state 0001, so it is
* high for exactly one CK period in eight and changes two or three gate delays
* after the TSPC that follows the rising CK edge. erl retimes it on the falling
* CK edge, one half period later, so the select flop sees it one CK period
* ahead of the state 0000 that precedes a replaced edge.
*
* The static reset holds 0000 with COUNT low. The first rising CK edge after
* RSTB rises therefore counts as a replaced edge, and the eighth one after it
* is the first replaced. When the reference restarts a stopped ring, the
* reference edge is that first edge.
*
* DIV16 is not implemented in this cut. It enters the COUNT decode, so tying
* it high blocks COUNT and leaves the ring free-running.
.subckt div_select CK RSTB DIV16 COUNT VDD VSS

* counter stages
xff0 o3 CK RSTB restart o0 VDD VSS div_select_tspc
xff1 q0 CK RSTB restart o1 VDD VSS div_select_tspc
xff2 q1 CK RSTB restart o2 VDD VSS div_select_tspc
xff3 q2 CK RSTB restart o3 VDD VSS div_select_tspc

* stage outputs
* The decode takes buffered outputs only, because the raw TSPC output can dip
* for a few ps after a rising CK edge.
xbuf0 o0 q0 VDD VSS div_select_inv wn=0.5 wp=1.0 $ drives next d and wire
xbuf1 o1 q1 VDD VSS div_select_inv wn=0.5 wp=1.0
xbuf2 o2 q2 VDD VSS div_select_inv wn=0.5 wp=1.0
xbuf3 o3 q3 VDD VSS div_select_inv wn=0.5 wp=1.0 $ decode inverter only, loads o3 as the others
xinv3 q3 q3b VDD VSS div_select_inv wn=0.5 wp=1.0 $ its rise ends COUNT, through the fast pull-down

* state 0001 decode
xnp1 c1    q2    VDD VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ three in series, sized for 30 fF
xnp2 c2    q3b   c1  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xnp3 COUNT DIV16 c2  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xnn1 COUNT q2    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
xnn2 COUNT q3b   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
xnn3 COUNT DIV16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* restart after a held reference period
* ------------------------------------------------------------------------------
* CK stays high for several ns only when erl holds SEL over a reference period
* (the reference edge came before SEL rose). The ring edge launched by SEL has
* then moved the counter from 0000 to 1000. Once CK has been high for 2.2 to
* 3.5 ns (ff_cold to ss_hot), restart clears every stage, so the counter is
* back in 0000 and the reference edge that ends the hold moves it to 1000
* like a normal replaced edge. The slowest band keeps CK high for at most 1.64 ns,
* after which the timer node is still above 1.0 V at every corner.
xtp  timer CK    VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ recharges timer in the shortest CK low phase
xtn  tr    CK    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtr  timer tr    VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8.5 $ about 63 kohm at tt, with xtc sets the delay
xtc  timer VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 53 fF at tt
xti1 timer r1      VDD VSS div_select_inv
xti2 r1    r2      VDD VSS div_select_inv
xti3 r2    restart VDD VSS div_select_inv wn=0.84 wp=1.68 $ four y gates plus wire

* wire
cw_ck CK    VSS 4f
cw_o0 o0    VSS 1f
cw_o1 o1    VSS 1f
cw_o2 o2    VSS 1f
cw_o3 o3    VSS 2f $ feedback run back to the first stage
cw_q0 q0    VSS 1.5f
cw_q1 q1    VSS 1f
cw_q2 q2    VSS 1f
cw_q3 q3    VSS 0.5f
cw_q3b q3b  VSS 0.5f
cw_c1 c1    VSS 0.3f
cw_c2 c2    VSS 0.3f
cw_ct COUNT VSS 3f
cw_tm timer VSS 0.5f
cw_r1 r1    VSS 0.3f
cw_r2 r2    VSS 0.3f
cw_rs restart VSS 2.5f $ runs to four stages
.ends div_select
