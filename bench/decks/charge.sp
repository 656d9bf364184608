* ------------------------------------------------------------------------------
* charge.sp    held-code charge run of the DACs and the ring
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and held levels
* ------------------------------------------------------------------------------
Vdd         VDDA      0        {vdd}
Vss         VSS      0        0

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

* fine code held as the filter register would drive it
Vfine0      fine0_l  0        {vdd*fbit0}
Vfine1      fine1_l  0        {vdd*fbit1}
Vfine2      fine2_l  0        {vdd*fbit2}
Vfine3      fine3_l  0        {vdd*fbit3}
Vfine4      fine4_l  0        {vdd*fbit4}
Vfine5      fine5_l  0        {vdd*fbit5}
Vfine6      fine6_l  0        {vdd*fbit6}
Xfine0      fine0_l  F0       VDDA VSS preset_bit
Xfine1      fine1_l  F1       VDDA VSS preset_bit
Xfine2      fine2_l  F2       VDDA VSS preset_bit
Xfine3      fine3_l  F3       VDDA VSS preset_bit
Xfine4      fine4_l  F4       VDDA VSS preset_bit
Xfine5      fine5_l  F5       VDDA VSS preset_bit
Xfine6      fine6_l  F6       VDDA VSS preset_bit

* coarse lines held, on and off drivers merged as in the loop deck
Vtherm_on   therm_on_l  0     {vdd}
Rtherm_on   therm_on_l  therm_on  1k
Xtherm_on   therm_on VSS VSS VDDA VDDA T0 sky130_fd_sc_hd__buf_1_held copies={coarse_code}
Vtherm_off  therm_off_l 0     0
Rtherm_off  therm_off_l therm_off 1k
Xtherm_off  therm_off VSS VSS VDDA VDDA T126 sky130_fd_sc_hd__buf_1_held copies={127-coarse_code}

* The ring starts as in the loop deck, so its fifteenth rising edge is the
* first replaced one and waits for the reference edge at tref0.
.param trelease={6.5*tref/8}

* ------------------------------------------------------------------------------
* Reference through 50 ohm, 100 ps edges
* ------------------------------------------------------------------------------
Vref        ref_s    0        PULSE(0 {vdd} {tref0} 100p 100p {tref/2-100p} {tref})
Rref        ref_s    REF      50
Cpad        REF      0        50f

* ------------------------------------------------------------------------------
* Analog blocks, ammeters in the DAC outputs, the ring supply and R_L return
* ------------------------------------------------------------------------------
Xrefbuf     REF OFF REF_CK REF_P REF_N REF_SYNC VDDA VSS refbuf
Csync       REF_SYNC 0        10f
Cref_ck     REF_CK   0        50f

Vring       VCTRL    VCTRL_R  0
Xdco        VCTRL_R SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VREP VDDA VSS dco
Xrck        PH_P   PH_N   CK      CKB      VDDA VSS ring_restore
Xrpre       PRE_P  PRE_N  PRE_CK  PRE_CKB  VDDA VSS ring_restore
Xrref       REFR_P REFR_N REFR_CK REFR_CKB VDDA VSS ring_restore

Xdiv        CK RSTB DIV16 COUNT VDDA VSS div_select
Xerl        COUNT CKB PRE_CK PRE_CKB REFR_CK REFR_CKB ERL_EN OFF SEL SELB VDDA VSS erl
Xbbpd       PRE_CK REFR_CK DOFS0 DOFS1 DOFS2 DOFS3 DOFS4 VSS EARLY VDDA VSS bbpd
Cearly      EARLY    0        5f

Vcoarse     VCTRL_C  VCTRL    0
Vfine       VCTRL_F  VCTRL    0
Xcdac
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
+ T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49
+ T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73
+ T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97
+ T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116
+ T117 T118 T119 T120 T121 T122 T123 T124 T125 T126
+ EN VBP VBPC VCTRL_C VDDA VSS idac_coarse
Xfdac       F0 F1 F2 F3 F4 F5 F6 VREP VBPF VBPC VCTRL_F VDDA VSS idac_fine
Xbias       EN HOLD FAST TRIM0 TRIM1 TRIM2 VBP VBPC VBPF VDDA VSS bias
Vrl         RL_RET   0        0
Xcd         VCTRL RUN VDDA RL_RET vctrl_cap

Xout        CK OUT_EN OUTCLK VDDA VSS outbuf
Clane       OUTCLK   0        0.3p

* ------------------------------------------------------------------------------
* Start and run
* ------------------------------------------------------------------------------
.param tref={1/75e6}
.ic v(VCTRL)={vctrl0} v(PH_P)=0 v(PH_N)={vctrl0}
.ic v(xdco.d1_p)=0 v(xdco.d1_n)={vctrl0} v(PRE_P)={vctrl0} v(PRE_N)=0
.option method=trap
.options klu
* The run starts from the operating point, not uic, so VBP begins at its DC
* level instead of settling through the VBP filter.
.tran {tstep} {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata charge.dat ck sel ref_ck vctrl vbp vbpc vbpf i(vcoarse) i(vfine) i(vring) i(vrl)
.endc
