* ------------------------------------------------------------------------------
* erl.spice    edge replacement select logic
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* gates
* ------------------------------------------------------------------------------
.subckt erl_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends erl_inv

.subckt erl_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a s   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb s b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends erl_nand2

.subckt erl_nand3 a b c y vdd vss wn=1.26 wp=0.84
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y  c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y  a s1  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb s1 b s2  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc s2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends erl_nand3

.subckt erl_nor2 a b y vdd vss wn=0.42 wp=1.68
xpa s a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b s   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends erl_nor2

* y = not(a and (b1 or b2)), a next to the output
.subckt erl_oai21 a b1 b2 y vdd vss wn=1.0 wp=1.68 wb=1.0
xpa y  a  vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb1 s1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w={wb} l=0.15 ad={wb*0.29} as={wb*0.29} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
xpb2 y  b2 s1  vdd sky130_fd_pr__pfet_01v8 w={wb} l=0.15 ad={wb*0.29} as={wb*0.29} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
xna y  a  s2  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb1 s2 b1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb2 s2 b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends erl_oai21

* transmission gate, on while en is high
.subckt erl_tg a y en enb vdd vss wn=0.5 wp=0.5
xn y en  a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y enb a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends erl_tg

* ------------------------------------------------------------------------------
* select flop, captures d or hold on the rising edge of ck, rst high clears q
* ------------------------------------------------------------------------------
* The caller supplies both clock phases (ck and its inverse ckb) to save a
* local clock buffer on the PRE_CK to SEL path. The master is cleared to
* d = 0 by rstb, the slave through its NOR by rst.
.subckt erl_flop d ck ckb rst rstb hold q qb vdd vss

* master, transparent while ck is low
* Its gate is m2 = not((m1 or hold) and rstb). The hold term sits in the gate
* rather than ahead of d to keep the COUNT to falling PRE_CK setup free of
* extra stages.
xtg1 d  m1 ckb ck  vdd vss erl_tg
xnmd m2 m1   mn  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ as the NAND it replaces, drives the slave through xtg3
xnmq m2 hold mn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds m2 low
xnmr mn rstb vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpmd m2 m1   mp  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ m2 rise follows a falling COUNT, off the timing path
xpmq mp hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpmr m2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xim  m2 m3 vdd vss erl_inv
xtg2 m3 m1 ck  ckb vdd vss erl_tg

* slave, transparent while ck is high
xtg3 m2 s1 ck  ckb vdd vss erl_tg wn=1.0 wp=1.0
xns  s1 rst q  vdd vss erl_nor2 wn=0.84 wp=2.0 $ q rise is the slow step of the set path
xis  q  qb vdd vss erl_inv wn=1.0 wp=2.0 $ qb also feeds the select drivers
xtg4 qb s1 ckb ck  vdd vss erl_tg

* wire
cw_m1 m1 vss 0.5f
cw_m2 m2 vss 0.5f
cw_m3 m3 vss 0.3f
cw_mn mn vss 0.2f
cw_mp mp vss 0.2f
cw_s1 s1 vss 0.5f
cw_qb qb vss 0.3f
.ends erl_flop

* ------------------------------------------------------------------------------
* select flop, master as erl_flop and a slave for each output phase
* ------------------------------------------------------------------------------
* Both slave halves open on the same clock edge from the master's two phases,
* so qa and qb, and the SELB and SEL drivers behind them, switch together. The
* halves hold each other while ck is low. rst pulls qa low, rstb pulls qb
* high and also clears the master. set acts as hold does, so the flop sets on
* the next high ck phase whatever d is.
.subckt erl_select d ck ckb rst rstb hold set qa qb vdd vss

* master, transparent while ck is low
xtg1 d  m1 ckb ck  vdd vss erl_tg
xnmd m2 m1   mn  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xnmq m2 hold mn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds m2 low
xnms m2 set  mn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmr mn rstb vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpmd m2 m1   mp  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpmq mp hold ms  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpms ms set  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpmr m2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xim  m2 m3 vdd vss erl_inv wn=1.0 wp=2.0 $ drives slave b as m2 drives slave a
xtg2 m3 m1 ck  ckb vdd vss erl_tg

* slave halves, transparent while ck is high
xtga m2 sa ck  ckb vdd vss erl_tg wn=1.0 wp=1.0
xtgb m3 sb ck  ckb vdd vss erl_tg wn=1.0 wp=1.0
xqa  sa rst  qa  vdd vss erl_nor2  wn=1.0  wp=4.0 $ series pull-up, drives the SELB driver
xqb  sb rstb qb  vdd vss erl_nand2 wn=2.0  wp=3.0
xtha qb sa ckb ck  vdd vss erl_tg
xthb qa sb ckb ck  vdd vss erl_tg

* wire
cw_m1 m1 vss 0.5f
cw_m2 m2 vss 0.5f
cw_m3 m3 vss 0.5f
cw_mn mn vss 0.2f
cw_mp mp vss 0.2f
cw_ms ms vss 0.2f
cw_sa sa vss 0.5f
cw_sb sb vss 0.5f
.ends erl_select

* ------------------------------------------------------------------------------
* edge replacement logic
* ------------------------------------------------------------------------------
* SEL is set by the falling PRE_CK edge that finds COUNT high, which is the
* ring's falling edge just ahead of the replaced rising edge, and then holds
* whatever PRE_CK does. It is cleared once REFR_CK has risen after SEL rose
* (arm latch) and PRE_CK is high, so at the later of the two rising edges.
* When REFR_CK is already high as SEL rises, the arm waits for the next
* reference edge, and the ring is held over one reference period.
*
* Both edges fall while the mux output is still moving, but at each of them
* the two mux halves are driven to the same level, so SEL and SELB must switch
* together to swap the halves without a gap. The restored CK edges come 0.27
* to 0.55 ns after the mux output, too late to time either edge.
*
* The flop is clocked by the rise of PRE_CKB, the restorer's complement, and
* not by the fall of PRE_CK. The restorer's falling output is about 200 ps
* slower than its rising one at ss_hot, and the mux needs SEL about 0.5 ns
* ahead of the replaced edge there.
*
* STOP (OFF) sets SEL in the next low phase of PRE_CK, whatever COUNT and
* ERL_EN are, and masks ERL_EN's reset. refbuf holds the reference low
* meanwhile, so REFR_CK cannot rise, the clear cannot fire, and the ring waits
* at its next own rising edge. After STOP falls the first REFR_CK rise clears
* SEL and launches the ring from the reference edge. If ERL_EN is low by
* then, SEL is cleared as soon as STOP falls and the ring runs free.
.subckt erl COUNT CKB PRE_CK PRE_CKB REFR_CK REFR_CKB ERL_EN STOP SEL SELB VDD VSS

* input buffers
* PRE_CK and REFR_CK see one identical inverter each, and PRE_CKB and
* REFR_CKB one identical clock load each, to keep the restorer pair equal for
* the bbpd. PRE_CK's inverter and the REFR_CKB load only balance the pair.
xin_pre   PRE_CK   pre_load VDD VSS erl_inv wn=0.5  wp=1.0
xin_refr  REFR_CK  refr_b   VDD VSS erl_inv wn=0.5  wp=1.0
xbuf_pre  PRE_CKB  pre_i    VDD VSS erl_inv wn=1.0  wp=2.0 $ second flop clock phase
xbuf_refr REFR_CKB refr_i   VDD VSS erl_inv wn=1.0  wp=2.0
xflop_refr VSS REFR_CKB refr_i VSS VDD VSS VSS load_q load_qb VDD VSS erl_select

* COUNT retimed on falling CK
* COUNT follows the rising CK edge by one TSPC and two gates, which at ss_hot
* is about the time of the set edge. Taken on the falling CK edge, through
* CK's fast complement, it changes half a ring period away from the set edge
* at every corner. div_select decodes the state ahead to pay for the delay.
* STOP clears the retimed COUNT, so none is left from before a stop when the
* reference edge restarts the ring.
xbuf_ck   CKB      ck_i     VDD VSS erl_inv wn=0.5  wp=1.0
xretime COUNT CKB ck_i STOP stop_b VSS count_r count_rb VDD VSS erl_flop
xstop     STOP     stop_b   VDD VSS erl_inv wn=0.42 wp=0.84

* select flop, clocked on falling PRE_P
* SEL feeds the hold input, and SELB an equal dummy gate pair.
xflop count_r PRE_CKB pre_i rst rst_b SEL STOP q qb VDD VSS erl_select
xhold_b   SELB     hold_b   VDD VSS erl_inv wn=0.42 wp=1.0

* arm latch, set while q is high and REFR_CK is low, reset by q low
xarm_set q       refr_b set_b VDD VSS erl_nand2 wn=0.5 wp=0.5 $ off the timing path, light load on q
xarm_a   set_b   arm_b  arm   VDD VSS erl_nand2 wn=0.5 wp=0.5
xarm_b   arm     q      arm_b VDD VSS erl_nand2 wn=0.5 wp=0.5
xload_qb qb      qb_load VDD VSS erl_inv wn=0.5 wp=1.0 $ matches the arm load on q

* clear
* The NAND3 takes PRE_CK and REFR_CK directly to save two stages on the clear
* path. Both inputs then see the same inverter plus NAND3 gate load. rst_b is
* one stage after rst, so the slave's NOR pulls down weakly and its NAND pulls
* up strongly to bring SEL's fall level with SELB's rise.
xclr   arm   REFR_CK PRE_CK clr_b VDD VSS erl_nand3
xrst   clr_b ERL_EN STOP rst VDD VSS erl_oai21 wn=1.0 wp=1.68 wb=1.0 $ light load on clr_b, the NAND3 pulls down through three
xrstb  rst    rst_b  VDD VSS erl_inv wn=2.0 wp=4.0 $ slave and master reset

* select drivers
* SEL and SELB each see the enable gates of 4 clocked inverters, about 50 fF.
xdrv_sel qb    SEL   VDD VSS erl_inv wn=4.0  wp=8.0
xdrv_slb q     SELB  VDD VSS erl_inv wn=4.0  wp=8.0

* wire
cw_pl  pre_load VSS 0.3f
cw_pi  pre_i  VSS 2f
cw_ri  refr_i VSS 2f
cw_ci  ck_i   VSS 1f
cw_cr  count_r VSS 1f
cw_rb  refr_b VSS 1f
cw_q   q      VSS 1.5f
cw_qb  qb     VSS 1.5f
cw_sb  set_b  VSS 0.3f
cw_arm arm    VSS 0.5f
cw_amb arm_b  VSS 0.3f
cw_clr clr_b  VSS 0.5f
cw_rst rst    VSS 1.5f
cw_rsb rst_b  VSS 1.5f
cw_hb  hold_b VSS 0.3f
cw_sp  stop_b VSS 0.5f
.ends erl
