* ------------------------------------------------------------------------------
* bias.spice    constant-gm bias with filtered, held DAC node
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Scaling
* ------------------------------------------------------------------------------
* The core current I0 sets every DAC current. bias_rcore_l is the length of the
* core resistor (xhigh poly, w=1.41) and trims I0 to 10 uA at tt. bias_rcasc_l
* is the length of the VBPC resistor and sets the source Vds of every DAC unit.
.param bias_rcore_l = 4.8
.param bias_rcasc_l = 18

.subckt bias EN HOLD FAST TRIM0 TRIM1 TRIM2 VBP VBPC VBPF VDD VSS

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
xenp  enb   EN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic
xenn  enb   EN    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic
xhdp  holdb HOLD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic
xhdn  holdb HOLD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic
xhtp  holdd holdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic
xhtn  holdd holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic
xfsp  fastb FAST  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic
xfsn  fastb FAST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------
* The core is left uncascoded so that it has one start-up problem only. Every
* output branch below mirrors n1 and is cascoded. Every NMOS in the mirrors is
* the same w=0.5 l=2 unit, so the ratios hold across corners.
xmpa  n1    pc    VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 mult=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ long l against Vds mismatch
xmpb  pc    pc    VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 mult=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matches xmpa
xmn1  n1    n1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ moderate inversion, 10 uA
xmn2  pc    n1    nr  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ K = 4
xrc   nr    VSS   VSS sky130_fd_pr__res_xhigh_po w=1.41 l={bias_rcore_l} $ sets gm and I0

Cw_n1 n1 VSS 20f $ wire load estimate
Cw_pc pc VSS 5f  $ wire load estimate
Cw_nr nr VSS 5f  $ wire load estimate

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The weak pull-up keeps node su high while n1 is low, so xms2 forces current
* from pc into n1. Once the core runs, n1 pulls su to ground and xms2 is off.
xmsp  su    enb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak; l=20 has no valid ss model bin
xmsn  su    n1    VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ twice the MN1 density, so it releases early
xmse  su    enb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds su low while disabled
xms2  pc    su    n1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak kick, l=1 limits the injected current
Cw_su su VSS 2f $ wire load estimate

* ------------------------------------------------------------------------------
* Coarse DAC reference VBP
* ------------------------------------------------------------------------------
* Four coarse DAC source and cascode devices carry 2 x I0, so one DAC unit gets
* I0/2 at the same density and the same source Vds. The diode is taken at the
* cascode drain.
xmnp  vbpi  n1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 x I0
xmpp  cp    vbpi  VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 m=4 mult=4 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 4 DAC units
xmppc vbpi  vbpci cp  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 m=4 mult=4 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ 4 DAC cascodes
Cw_cp   cp   VSS 10f $ wire load estimate
Cw_vbpi vbpi VSS 10f $ wire load estimate

* ------------------------------------------------------------------------------
* Cascode bias VBPC
* ------------------------------------------------------------------------------
* The resistor drop (2 x I0 through four xrt in parallel) sets Vds of every DAC
* source device. The drop follows the constant-gm overdrive but rises faster
* with temperature than Vdsat (source Vds about 0.2 V at -40 C and 0.36 V at
* 125 C).
* VCTRL couples into VBPC through every cascode's gate-drain overlap, so the
* branch runs at 2 x I0 for a low source impedance and VBPC is decoupled to VDD,
* the rail that the cascode gates are referred to.
xmnc  vbpci n1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 x I0
xmpr  vbpci vbpci ct  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 m=4 mult=4 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ four DAC cascode replicas
xrt1  VDD   ct    VSS sky130_fd_pr__res_xhigh_po w=0.69 l={bias_rcasc_l} $ about 55 kohm each
xrt2  VDD   ct    VSS sky130_fd_pr__res_xhigh_po w=0.69 l={bias_rcasc_l}
xrt3  VDD   ct    VSS sky130_fd_pr__res_xhigh_po w=0.69 l={bias_rcasc_l}
xrt4  VDD   ct    VSS sky130_fd_pr__res_xhigh_po w=0.69 l={bias_rcasc_l}
xcpc  VBPC  VDD   sky130_fd_pr__cap_mim_m3_1 w=89 l=89 $ 16 pF, 5 x the cascodes' whole gate at scale 0.69
Cw_ct ct VSS 5f $ wire load estimate
Cw_vbpc VBPC VSS 50f $ wire load estimate, runs along both DACs

* ------------------------------------------------------------------------------
* Fine DAC reference VBPF with TRIM
* ------------------------------------------------------------------------------
* Sink units are I0/16 each, 10 fixed plus TRIM weighted 1, 2, 4, so codes 0
* to 7 give 10 to 17 units. The untrimmed fine step is about 20 % above its aim
* with 16 units, so calibration lands near code 3, the middle of the range.
* The diode is 300 fine LSB devices, so LSB = Iref/300.
xmpf  cf    vbpfi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=300 mult=300 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 300 LSB devices
xmpfc vbpfi vbpci cf  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=300 mult=300 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine DAC cascode

xmtf  vbpfi n1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=10 mult=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fixed 10 units
xst0  t0    TRIM0 vbpfi VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, drop negligible at 0.6 uA
xmt0  t0    n1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 sink unit
xst1  t1    TRIM1 vbpfi VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, drop negligible at 1.3 uA
xmt1  t1    n1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 sink units
xst2  t2    TRIM2 vbpfi VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, drop negligible at 2.5 uA
xmt2  t2    n1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 sink units
Cw_cf cf VSS 5f $ wire load estimate
Cw_t0 t0 VSS 2f $ wire load estimate
Cw_t1 t1 VSS 2f $ wire load estimate
Cw_t2 t2 VSS 2f $ wire load estimate
Cw_vbpf VBPF VSS 30f $ wire load estimate

* ------------------------------------------------------------------------------
* VBP noise filter
* ------------------------------------------------------------------------------
* The core's flicker reaches every DAC unit as the same fraction of its current,
* so VBP passes a 72 kohm poly filter into the DAC gate and hold MIM, a pole
* near 60 kHz. FAST high bypasses it while calibration moves the coarse code.
* The bypass dummy sits on the filtered side, because vbpi is driven and
* whatever charge is left on vbpr decays only through the filter.
xrf   vbpi  vbpr  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=22.8 $ 72 kohm, pole 61 kHz at tt with 36 pF
xbyp  vbpi  FAST  vbpr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 3 kohm over the corners
xbypd vbpr  fastb vbpr VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, half of xbyp
Cw_vbpr vbpr VSS 5f $ wire load estimate

* ------------------------------------------------------------------------------
* Hold switches and storage
* ------------------------------------------------------------------------------
* NMOS pass device because VBP sits near 0.6 to 0.9 V, below a PMOS threshold
* from ground. Junction leakage of the switch and its dummy droops the held VBP
* at 125 C, so the switch is narrow. It and the bypass are LVT devices, because
* a standard device has little overdrive at VBP at ss and 125 C, and their
* series resistance sets how fast VBP settles with FAST high.
* Opening the switch leaves its channel charge on VBP, more than half of it
* because the filtered side is a small node. The dummy takes it back. Its gate
* is HOLD delayed by two inverters, so the dummy turns on only after xhold is
* off.
xhold vbpr  holdb VBP VSS sky130_fd_pr__nfet_01v8_lvt w=3.4 l=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ narrow against junction leakage
xholdd VBP  holdd VBP VSS sky130_fd_pr__nfet_01v8_lvt w=2.25 l=1 ad=0.653 as=0.653 pd=5.08 ps=5.08 $ dummy, 0.66 of xhold, width centred between ss_hot and ff_cold
xchold VBP  VDD   sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF, referred to VDD like the DAC gates
Cw_vbp VBP VSS 50f $ wire load estimate, runs along the coarse DAC

* VBPC and VBPF are held the same way, so the DAC units have their bias the
* moment EN rises, long before the core has restarted (about 50 ns). Both are
* far less sensitive than VBP (10 mV of VBPC moves the DAC current by 0.08 %),
* so the switches are small and need no dummy.
xholdc vbpci holdb VBPC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.4 kohm, under a tenth of the diode branch; 0.7 mV injected
xholdn vbpfi holdb VBPF VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair injects charge of both signs
xholdp vbpfi HOLD  VBPF VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts near 1 V, where the NMOS is weak
xcpf  VBPF  VDD   sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF, twice the fine DAC's gate
Cw_vbpci vbpci VSS 5f $ wire load estimate
Cw_vbpfi vbpfi VSS 5f $ wire load estimate

* ------------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------------
* EN low stops the core and nothing else. Every DAC unit is off in the
* off-state because VCTRL is pulled to VDD, so the held nodes keep their level.
xdn1  n1    enb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xdpc  pc    EN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static

.ends bias
