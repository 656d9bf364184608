* ------------------------------------------------------------------------------
* bbpd.spice    StrongARM bang-bang phase detector with offset trim
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* gates
* ------------------------------------------------------------------------------
.subckt bbpd_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bbpd_inv

.subckt bbpd_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a s   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb s b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bbpd_nand2

* Each input drives one upper and one lower device of the two pull-down stacks,
* so both inputs see the same load and give the same delay.
.subckt bbpd_nand2s a b y vdd vss wn=0.84 wp=0.84
xpa  y  a  vdd vdd sky130_fd_pr__pfet_01v8 w={wp}   l=0.15 ad={wp*0.29}   as={wp*0.29}   pd={2*(wp+0.29)}   ps={2*(wp+0.29)}
xpb  y  b  vdd vdd sky130_fd_pr__pfet_01v8 w={wp}   l=0.15 ad={wp*0.29}   as={wp*0.29}   pd={2*(wp+0.29)}   ps={2*(wp+0.29)}
xna1 y  a  s1  vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145}  as={wn*0.145}  pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)} $ half width, two stacks in parallel
xnb1 s1 b  vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145}  as={wn*0.145}  pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)}
xnb2 y  b  s2  vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145}  as={wn*0.145}  pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)}
xna2 s2 a  vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145}  as={wn*0.145}  pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)}
.ends bbpd_nand2s

* ------------------------------------------------------------------------------
* binary switched load, bit k adds 2^k unit MIM caps of 1 um x 1 um
* ------------------------------------------------------------------------------
* Each cap is switched by a transmission gate, so that it follows the node to
* both rails within about 100 ps. With an NMOS switch alone it charged only
* towards VDD - Vth in the subthreshold tail, and the charge that the falling
* edge met, and with it the step, depended on how long PRE_CK had been low.
* The restorer holds PRE_CK low for about 0.65 ns in lock, the detector bench
* for 0.8 ns and the offset calibration for as long as it likes.
.subckt bbpd_load node b0 b1 b2 b3 b4 vdd vss
xs0 node b0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xs1 node b1 c1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs2 node b2 c2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xs3 node b3 c3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
xs4 node b4 c4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xp0 node n0 c0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as the NMOS, it only has to reach VDD within half a period
xp1 node n1 c1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xp2 node n2 c2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xp3 node n3 c3 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
xp4 node n4 c4 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xi0 b0 n0 vdd vss bbpd_inv
xi1 b1 n1 vdd vss bbpd_inv
xi2 b2 n2 vdd vss bbpd_inv
xi3 b3 n3 vdd vss bbpd_inv
xi4 b4 n4 vdd vss bbpd_inv
xc0 c0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=4
xc3 c3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=4
xc4 c4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends bbpd_load

* ------------------------------------------------------------------------------
* StrongARM comparator, outp falls when inp is above inn at the clock edge
* ------------------------------------------------------------------------------
.subckt bbpd_sa inp inn clk outp outn vdd vss
xtail tail clk  vss  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ fast integration at 1.71 V
xinp  xp   inp  tail vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xinn  xn   inn  tail vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xlnp  outp outn xp   vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlnn  outn outp xn   vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlpp  outp outn vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlpn  outn outp vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrop  outp clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xron  outn clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrxp  xp   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ clears the xp memory between samples
xrxn  xn   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58

* wire
cw_tl tail vss 0.5f
cw_xp xp   vss 0.5f
cw_xn xn   vss 0.5f
cw_op outp vss 1f
cw_on outn vss 1f
.ends bbpd_sa

* ------------------------------------------------------------------------------
* phase detector
* ------------------------------------------------------------------------------
* The reference path repeats the first two inverters and the switched load
* (all bits off) of the data path, so both paths track over corners. Its extra
* buffer stage and the comparator aperture put the zero-skew code near the
* middle of the range at tt. EARLY is held by the NAND latch while the
* comparator is in reset.
.subckt bbpd PRE_CK REFR_CK DOFS0 DOFS1 DOFS2 DOFS3 DOFS4 DCAL EARLY VDD VSS

* input selectors
* DCAL high puts REFR_CK on both paths for the offset search. The clock path
* has the same two NAND stages with its enable tied high, and its spare NAND
* takes PRE_CK with its enable tied low, so PRE_CK and REFR_CK each see two
* equal NAND inputs and each path passes one first-stage NAND and one
* symmetric NAND in both modes.
xdcal   DCAL       dcal_b                  VDD VSS bbpd_inv                    $ minimum size, static select
xsd_pre PRE_CK     dcal_b      data_pre_b  VDD VSS bbpd_nand2                  $ default size, light load on the restorer
xsd_cal REFR_CK    DCAL        data_cal_b  VDD VSS bbpd_nand2
xsd_out data_pre_b data_cal_b  data_in     VDD VSS bbpd_nand2s wn=1.3 wp=1.3   $ drives xd1 and its wire
xsc_ref REFR_CK    VDD         clk_refr_b  VDD VSS bbpd_nand2
xsc_spr PRE_CK     VSS         clk_spare_b VDD VSS bbpd_nand2                  $ spare, gives PRE_CK the load of xsd_cal
xsc_out clk_refr_b clk_spare_b clk_in      VDD VSS bbpd_nand2s wn=1.3 wp=1.3   $ as xsd_out

* data path with trim
* The trim sits on the second stage, behind a first inverter that is loaded
* exactly as its twin in the reference path. Both then hand the same edge to
* the trimmed stage whatever the slope of PRE_CK and REFR_CK, so the trim is
* a pure delay.
xd1   data_in data_b  VDD VSS bbpd_inv wn=0.65 wp=1.3
xd2   data_b data_a  VDD VSS bbpd_inv wn=1.3  wp=2.6 $ twice xd1, holds the full-swing step to 5 to 7.5 ps
xdl   data_a DOFS0 DOFS1 DOFS2 DOFS3 DOFS4 VDD VSS bbpd_load
xd3   data_a data_n  VDD VSS bbpd_inv wn=1.0  wp=2.0

* true input through an always-on transmission gate matched to xd3, so data
* and data_n cross near mid-rail
xtgn  data VDD data_a VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp  data VSS data_a VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference path
xr1   clk_in  clk_b  VDD VSS bbpd_inv wn=0.65 wp=1.3
xr2   clk_b   clk_a  VDD VSS bbpd_inv wn=1.3  wp=2.6 $ as xd2
xrl   clk_a VSS VSS VSS VSS VSS VDD VSS bbpd_load
xr3   clk_a   clk_c  VDD VSS bbpd_inv wn=1.0  wp=2.0
xr4   clk_c   clk    VDD VSS bbpd_inv wn=2.0  wp=4.0 $ comparator clock, about 10 fF

* comparator
xsa   data data_n clk outp outn VDD VSS bbpd_sa

* output latch
xlat_e outp  hold_l hold_e VDD VSS bbpd_nand2
xlat_l outn  hold_e hold_l VDD VSS bbpd_nand2
xout   hold_l EARLY  VDD VSS bbpd_inv wn=0.84 wp=1.68

* wire
cw_dpb data_pre_b  VSS 0.5f
cw_dcb data_cal_b  VSS 0.5f
cw_di  data_in     VSS 1f
cw_crb clk_refr_b  VSS 0.5f
cw_csb clk_spare_b VSS 0.5f
cw_ci  clk_in      VSS 1f
cw_dca dcal_b      VSS 0.5f
cw_db  data_b      VSS 2f
cw_da  data_a      VSS 1f
cw_d   data        VSS 1f
cw_dn  data_n      VSS 1f
cw_cb  clk_b       VSS 2f
cw_ca  clk_a       VSS 1f
cw_cc  clk_c       VSS 1f
cw_c   clk         VSS 2f
cw_e   hold_e      VSS 0.5f
cw_l   hold_l      VSS 0.5f
.ends bbpd
