* ------------------------------------------------------------------------------
* loop.sp    closed MDLL loop on transistors
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
Vdd         VDDA      0        {vdd}
Vss         VSS      0        0
* The supply net is VDDA because ngspice renames a net called like the
* parameter vdd inside some subcircuit expansions.

* presets from the bench script, each through a kit buffer as a register would drive it
.subckt preset_bit LEVEL OUT VDDA VSS
Rsrc        LEVEL    IN       1k
Xbuf        IN VSS VSS VDDA VDDA OUT sky130_fd_sc_hd__buf_1
.ends preset_bit

Ven         en_l     0        {vdd}
Vhold       hold_l   0        0
Vfast       fast_l   0        {vdd}
Vrun        run_l    0        {vdd}
Verl        erl_l    0        PWL(0 0 {trelease} 0 {trelease+100p} {vdd})
Voe         oe_l     0        {vdd}
Voff        off_l    0        0
Vdiv16      div16_l  0        0
Vrstb       rstb_l   0        PWL(0 0 {trelease} 0 {trelease+100p} {vdd})
Xen         en_l     EN       VDDA VSS preset_bit
Xhold       hold_l   HOLD     VDDA VSS preset_bit
Xfast       fast_l   FAST     VDDA VSS preset_bit
Xrun        run_l    RUN      VDDA VSS preset_bit
Xerl        erl_l    ERL_EN   VDDA VSS preset_bit
Xoe         oe_l     OUT_EN   VDDA VSS preset_bit
Xoff        off_l    OFF      VDDA VSS preset_bit
Xdiv16      div16_l  DIV16    VDDA VSS preset_bit
Xrstb       rstb_l   RSTB     VDDA VSS preset_bit

Vdofs0      dofs0_l  0        {vdd*dofs0}
Vdofs1      dofs1_l  0        {vdd*dofs1}
Vdofs2      dofs2_l  0        {vdd*dofs2}
Vdofs3      dofs3_l  0        {vdd*dofs3}
Vdofs4      dofs4_l  0        {vdd*dofs4}
Xdofs0      dofs0_l  DOFS0    VDDA VSS preset_bit
Xdofs1      dofs1_l  DOFS1    VDDA VSS preset_bit
Xdofs2      dofs2_l  DOFS2    VDDA VSS preset_bit
Xdofs3      dofs3_l  DOFS3    VDDA VSS preset_bit
Xdofs4      dofs4_l  DOFS4    VDDA VSS preset_bit

Vtrim0      trim0_l  0        {vdd*trim0}
Vtrim1      trim1_l  0        {vdd*trim1}
Vtrim2      trim2_l  0        {vdd*trim2}
Xtrim0      trim0_l  TRIM0    VDDA VSS preset_bit
Xtrim1      trim1_l  TRIM1    VDDA VSS preset_bit
Xtrim2      trim2_l  TRIM2    VDDA VSS preset_bit

* The ring runs free from its preset VCTRL with erl and div_select held in
* reset. Both are released half a ring period before the ring's seventh rising
* edge, which the divider counts as a replaced edge, so the fifteenth edge is
* the first replaced one and waits for the reference edge at tref0.
.param trelease={6.5*tref/8}

* logic reset released after the first reference edge
* RSTN falls once at 0.2 ns, because the filter loads its preset on that edge.
Vrstn       rstn_s   0        PWL(0 {vdd} 0.1n {vdd} 0.2n 0 {tref0+2n} 0 {tref0+2.1n} {vdd})
Rrstn       rstn_s   RSTN     1k
Crstn       RSTN     0        5f

* ------------------------------------------------------------------------------
* Reference through 50 ohm, 100 ps edges
* ------------------------------------------------------------------------------
* A frequency step changes the period after reference edge step_edge. The two
* sources are in series, and each rests at zero while the other runs.
Vref        ref_s    ref_t    PULSE(0 {vdd} {tref0} 100p 100p {tref/2-100p} {tref} {step_edge+1})
Vref_step   ref_t    0        PULSE(0 {vdd} {tref0+step_edge*tref+step_period} 100p 100p {step_period/2-100p} {step_period})
Rref        ref_s    REF      50
Cpad        REF      0        50f

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
Xrefbuf     REF OFF REF_CK REF_P REF_N REF_SYNC VDDA VSS refbuf
Csync       REF_SYNC 0        10f
Cref_ck     REF_CK   0        50f

Xdco        VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VREP VDDA VSS dco
Xrck        PH_P   PH_N   CK      CKB      VDDA VSS ring_restore
Xrpre       PRE_P  PRE_N  PRE_CK  PRE_CKB  VDDA VSS ring_restore
Xrref       REFR_P REFR_N REFR_CK REFR_CKB VDDA VSS ring_restore

Xdiv        CK RSTB DIV16 COUNT VDDA VSS div_select
Xerl        COUNT CKB PRE_CK PRE_CKB REFR_CK REFR_CKB ERL_EN OFF SEL SELB VDDA VSS erl
Xbbpd       PRE_CK REFR_CK DOFS0 DOFS1 DOFS2 DOFS3 DOFS4 VSS EARLY VDDA VSS bbpd

Xcdac
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
+ T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49
+ T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73
+ T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97
+ T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116
+ T117 T118 T119 T120 T121 T122 T123 T124 T125 T126
+ EN VBP VBPC VCTRL VDDA VSS idac_coarse
Xfdac       F0 F1 F2 F3 F4 F5 F6 VREP VBPF VBPC VCTRL VDDA VSS idac_fine
Xbias       EN HOLD FAST TRIM0 TRIM1 TRIM2 VBP VBPC VBPF VDDA VSS bias
Xcd         VCTRL RUN VDDA VSS vctrl_cap

Xout        CK OUT_EN OUTCLK VDDA VSS outbuf
Clane       OUTCLK   0        0.3p

* ------------------------------------------------------------------------------
* Run-time logic
* ------------------------------------------------------------------------------
.include logic_cosim.sp

* ------------------------------------------------------------------------------
* Start and run
* ------------------------------------------------------------------------------
.param tref={1/75e6}
* no reference step unless the bench sets one
.param step_edge=1e9 step_period={tref}
* Every ring node starts at a rail, one stage out of step, so the ring starts
* at once from a defined state rather than from the mid-rail operating point.
.ic v(VCTRL)={vctrl0} v(PH_P)=0 v(PH_N)={vctrl0}
.ic v(xdco.d1_p)=0 v(xdco.d1_n)={vctrl0} v(PRE_P)={vctrl0} v(PRE_N)=0
.option method=trap
* The run starts from the operating point, not uic, so VBP begins at its DC
* level instead of settling through the VBP filter.
.tran {tstep} {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat ck sel ref_ck refr_ck pre_ck early vctrl f0 f1 f2 f3 f4 f5 f6 i(vdd)
.endc
