* ------------------------------------------------------------------------------
* dco_driven.sp    ring driven by the DACs at a held code
* ------------------------------------------------------------------------------

.param tref={1/75e6}

* ------------------------------------------------------------------------------
* Supplies and held levels
* ------------------------------------------------------------------------------
Vdd     VDDA     0  {vdd}
Vss     VSS      0  0
Vsel    SEL      0  0
Vselb   SELB     0  {vdd}
Voff    OFF      0  0

Ven     en_l     0  {vdd}
Ren     en_l     EN       100
Vhold   hold_l   0  0
Rhold   hold_l   HOLD     100
Vfast   fast_l   0  {vdd}
Rfast   fast_l   FAST     100
Vrun    run_l    0  {vdd}
Rrun    run_l    RUN      100

Vtrim0  trim0_l  0  {vdd*trim0}
Vtrim1  trim1_l  0  {vdd*trim1}
Vtrim2  trim2_l  0  {vdd*trim2}
Rtrim0  trim0_l  TRIM0    100
Rtrim1  trim1_l  TRIM1    100
Rtrim2  trim2_l  TRIM2    100

Vfine0  fine0_l  0  {vdd*fbit0}
Vfine1  fine1_l  0  {vdd*fbit1}
Vfine2  fine2_l  0  {vdd*fbit2}
Vfine3  fine3_l  0  {vdd*fbit3}
Vfine4  fine4_l  0  {vdd*fbit4}
Vfine5  fine5_l  0  {vdd*fbit5}
Vfine6  fine6_l  0  {vdd*fbit6}
Rfine0  fine0_l  F0       100
Rfine1  fine1_l  F1       100
Rfine2  fine2_l  F2       100
Rfine3  fine3_l  F3       100
Rfine4  fine4_l  F4       100
Rfine5  fine5_l  F5       100
Rfine6  fine6_l  F6       100

* The netlist merges the coarse units into one group on T0 and one on T126.
* Each group takes its own level, so codes 0 and 127 come from the merge at
* codes 1 and 126 with both groups low or both high.
Vtfirst tfirst_l 0  {vdd*tfirst}
Rtfirst tfirst_l T0       100
Vtlast  tlast_l  0  {vdd*tlast}
Rtlast  tlast_l  T126     100

* ------------------------------------------------------------------------------
* Reference through 50 ohm, SEL low
* ------------------------------------------------------------------------------
* The reference runs with SEL low, so the input stage and replicas draw their
* share of the VCTRL current as they do in the closed loop.
Vref    ref_s    0  PULSE(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
Rref    ref_s    REF      50
Xrefbuf REF OFF REF_CK REF_P REF_N REF_SYNC VDDA VSS refbuf
Cref_ck REF_CK   0  50f
Csync   REF_SYNC 0  10f

* ------------------------------------------------------------------------------
* Bias, DACs and VCTRL load
* ------------------------------------------------------------------------------
Xbias   EN HOLD FAST TRIM0 TRIM1 TRIM2 VBP VBPC VBPF VDDA VSS bias
Xcdac
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
+ T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49
+ T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73
+ T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97
+ T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116
+ T117 T118 T119 T120 T121 T122 T123 T124 T125 T126
+ EN VBP VBPC VCTRL VDDA VSS idac_coarse
Xfdac   F0 F1 F2 F3 F4 F5 F6 VREP VBPF VBPC VCTRL VDDA VSS idac_fine

* vctrl_cap returns to its own 0 V source, so the bench reads the R_L current.
Vrl     RL_RET   0  0
Xcd     VCTRL RUN VDDA RL_RET vctrl_cap

* ------------------------------------------------------------------------------
* Ring and restorers
* ------------------------------------------------------------------------------
Xdco    VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VREP VDDA VSS dco
Xck     PH_P   PH_N   CK      CKB      VDDA VSS ring_restore
Xpre    PRE_P  PRE_N  PRE_CK  PRE_CKB  VDDA VSS ring_restore
Xrefr   REFR_P REFR_N REFR_CK REFR_CKB VDDA VSS ring_restore

Cck     CK       0  20f
Cpre    PRE_CK   0  20f
Crefr   REFR_CK  0  20f

* ------------------------------------------------------------------------------
* Start and run
* ------------------------------------------------------------------------------
* VCTRL is held at the table's operating point for the operating point only
* and is free from the first time step on. The start node is pushed apart
* from its complement, so the ring leaves the balanced point at once.
.ic v(VCTRL)={vctrl0} v(PH_P)=0 v(PH_N)=0.3
.option method=trap
.options klu
.tran {tstep} {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata dco_driven.dat ck ref_ck vctrl i(vrl)
.endc
