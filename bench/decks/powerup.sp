* ------------------------------------------------------------------------------
* powerup.sp    power-up from reset through the detector offset search
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The analog blocks take VDDA and the logic's kit buffers VDDL, so that
* i(vdd) is the analog supply current alone. Neither net is called vdd,
* which ngspice would rename inside some subcircuit expansions.
Vdd         VDDA     0        {vdd}
Vlogic      VDDL     0        {vdd}
Vss         VSS      0        0

* ------------------------------------------------------------------------------
* START and RSTN
* ------------------------------------------------------------------------------
* The supply is up and the logic reset from time zero; START rises at
* tstart, a quarter reference period after a reference edge.
Vstart      start_s  0        PWL(0 0 {tstart} 0 {tstart+100p} {vdd})
Rstart      start_s  START    1k
Cstart      START    0        5f

Vrstn       rstn_s   0        {vdd}
Rrstn       rstn_s   RSTN     1k
Crstn       RSTN     0        5f

* ------------------------------------------------------------------------------
* Reference through 50 ohm, 100 ps edges
* ------------------------------------------------------------------------------
Vref        ref_s    0        PULSE(0 {vdd} {tref0} 100p 100p {tref/2-100p} {tref})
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
Xbbpd       PRE_CK REFR_CK DOFS0 DOFS1 DOFS2 DOFS3 DOFS4 DCAL EARLY VDDA VSS bbpd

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
* Logic
* ------------------------------------------------------------------------------
* mdll_logic runs in Icarus from powerup_logic.vvp in the run folder, from its
* own reset. The coarse code is 64 from reset to the end of the offset search.

* input bridges
Alogic_in   [START RSTN REF_SYNC REF_CK EARLY COUNT]
+           [logic_start_d logic_rstn_d logic_ref_sync_d logic_ref_ck_d logic_early_d logic_count_d]
+           logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic top, ports in the order of powerup_logic_cosim, vectors MSB first
* Lines whose reset level is high leave the logic inverted (_c) and are
* inverted back here, because d_cosim holds its outputs at zero through the
* operating point.
Alogic
+ [ logic_start_d logic_rstn_d logic_ref_sync_d logic_ref_ck_d logic_early_d logic_count_d ]
+ [ logic_off_c logic_en_d logic_run_d logic_hold_c logic_fast_c
+   logic_trim_c2 logic_trim_d1 logic_trim_d0
+   logic_fine_c6 logic_fine_d5 logic_fine_d4 logic_fine_d3 logic_fine_d2 logic_fine_d1 logic_fine_d0
+   logic_dofs_c4 logic_dofs_d3 logic_dofs_d2 logic_dofs_d1 logic_dofs_d0
+   logic_dcal_d logic_erl_en_d logic_rstb_d logic_div16_d logic_out_en_d logic_lock_d
+   logic_therm_c0 logic_therm_d126 ]
+ logic_vvp
.model logic_vvp d_cosim simulation="ivlng" sim_args=["powerup_logic.vvp"] delay=100p

Alogic_inv_off     logic_off_c      logic_off_d      logic_inv
Alogic_inv_hold    logic_hold_c     logic_hold_d     logic_inv
Alogic_inv_fast    logic_fast_c     logic_fast_d     logic_inv
Alogic_inv_trim2   logic_trim_c2    logic_trim_d2    logic_inv
Alogic_inv_fine6   logic_fine_c6    logic_fine_d6    logic_inv
Alogic_inv_dofs4   logic_dofs_c4    logic_dofs_d4    logic_inv
Alogic_inv_t0      logic_therm_c0   logic_therm_d0   logic_inv
.model logic_inv d_inverter rise_delay=1p fall_delay=1p

* output bridges
Alogic_out
+ [ logic_off_d logic_en_d logic_run_d logic_hold_d logic_fast_d
+   logic_trim_d2 logic_trim_d1 logic_trim_d0
+   logic_fine_d6 logic_fine_d5 logic_fine_d4 logic_fine_d3 logic_fine_d2 logic_fine_d1 logic_fine_d0
+   logic_dofs_d4 logic_dofs_d3 logic_dofs_d2 logic_dofs_d1 logic_dofs_d0
+   logic_dcal_d logic_erl_en_d logic_rstb_d logic_div16_d logic_out_en_d logic_lock_d
+   logic_therm_d0 logic_therm_d126 ]
+ [ logic_off_a logic_en_a logic_run_a logic_hold_a logic_fast_a
+   logic_trim_a2 logic_trim_a1 logic_trim_a0
+   logic_fine_a6 logic_fine_a5 logic_fine_a4 logic_fine_a3 logic_fine_a2 logic_fine_a1 logic_fine_a0
+   logic_dofs_a4 logic_dofs_a3 logic_dofs_a2 logic_dofs_a1 logic_dofs_a0
+   logic_dcal_a logic_erl_en_a logic_rstb_a logic_div16_a logic_out_en_a LOCK
+   logic_therm_a0 logic_therm_a126 ]
+ logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-12 t_rise=50p t_fall=50p

* kit output buffers
Xlogic_buf_off     logic_off_a     VSS VSS VDDL VDDL OFF     sky130_fd_sc_hd__buf_1
Xlogic_buf_en      logic_en_a      VSS VSS VDDL VDDL EN      sky130_fd_sc_hd__buf_1
Xlogic_buf_run     logic_run_a     VSS VSS VDDL VDDL RUN     sky130_fd_sc_hd__buf_1
Xlogic_buf_hold    logic_hold_a    VSS VSS VDDL VDDL HOLD    sky130_fd_sc_hd__buf_1
Xlogic_buf_fast    logic_fast_a    VSS VSS VDDL VDDL FAST    sky130_fd_sc_hd__buf_1
Xlogic_buf_trim2   logic_trim_a2   VSS VSS VDDL VDDL TRIM2   sky130_fd_sc_hd__buf_1
Xlogic_buf_trim1   logic_trim_a1   VSS VSS VDDL VDDL TRIM1   sky130_fd_sc_hd__buf_1
Xlogic_buf_trim0   logic_trim_a0   VSS VSS VDDL VDDL TRIM0   sky130_fd_sc_hd__buf_1
Xlogic_buf_f6      logic_fine_a6   VSS VSS VDDL VDDL F6      sky130_fd_sc_hd__buf_1
Xlogic_buf_f5      logic_fine_a5   VSS VSS VDDL VDDL F5      sky130_fd_sc_hd__buf_1
Xlogic_buf_f4      logic_fine_a4   VSS VSS VDDL VDDL F4      sky130_fd_sc_hd__buf_1
Xlogic_buf_f3      logic_fine_a3   VSS VSS VDDL VDDL F3      sky130_fd_sc_hd__buf_1
Xlogic_buf_f2      logic_fine_a2   VSS VSS VDDL VDDL F2      sky130_fd_sc_hd__buf_1
Xlogic_buf_f1      logic_fine_a1   VSS VSS VDDL VDDL F1      sky130_fd_sc_hd__buf_1
Xlogic_buf_f0      logic_fine_a0   VSS VSS VDDL VDDL F0      sky130_fd_sc_hd__buf_1
Xlogic_buf_dofs4   logic_dofs_a4   VSS VSS VDDL VDDL DOFS4   sky130_fd_sc_hd__buf_1
Xlogic_buf_dofs3   logic_dofs_a3   VSS VSS VDDL VDDL DOFS3   sky130_fd_sc_hd__buf_1
Xlogic_buf_dofs2   logic_dofs_a2   VSS VSS VDDL VDDL DOFS2   sky130_fd_sc_hd__buf_1
Xlogic_buf_dofs1   logic_dofs_a1   VSS VSS VDDL VDDL DOFS1   sky130_fd_sc_hd__buf_1
Xlogic_buf_dofs0   logic_dofs_a0   VSS VSS VDDL VDDL DOFS0   sky130_fd_sc_hd__buf_1
Xlogic_buf_dcal    logic_dcal_a    VSS VSS VDDL VDDL DCAL    sky130_fd_sc_hd__buf_1
Xlogic_buf_erl_en  logic_erl_en_a  VSS VSS VDDL VDDL ERL_EN  sky130_fd_sc_hd__buf_1
Xlogic_buf_rstb    logic_rstb_a    VSS VSS VDDL VDDL RSTB    sky130_fd_sc_hd__buf_1
Xlogic_buf_div16   logic_div16_a   VSS VSS VDDL VDDL DIV16   sky130_fd_sc_hd__buf_1
Xlogic_buf_out_en  logic_out_en_a  VSS VSS VDDL VDDL OUT_EN  sky130_fd_sc_hd__buf_1

* merged coarse drivers
* The coarse register holds 64 from reset to the end of the offset search, so
* the merged drivers of the lines on (T0) and off (T126) take that level
* through 1 kohm from the operating point on, as in the loop bench. The logic's own T0 and T126
* are recorded, so the bench can check its decode against the held code.
Vlogic_t0_level    t0_held_level    0        {vdd}
Rlogic_t0_level    t0_held_level    t0_held  1k
Xlogic_buf_t0      t0_held   VSS VSS VDDL VDDL T0    sky130_fd_sc_hd__buf_1_held copies={coarse_code}
Vlogic_t126_level  t126_held_level  0        0
Rlogic_t126_level  t126_held_level  t126_held 1k
Xlogic_buf_t126    t126_held VSS VSS VDDL VDDL T126  sky130_fd_sc_hd__buf_1_held copies={127-coarse_code}

* ------------------------------------------------------------------------------
* Start and run
* ------------------------------------------------------------------------------
.param tref={1/75e6}
* The held bias nodes start at VDD, where the supply ramp leaves them: their
* MIMs and the DAC gates are referred to VDD and the hold switches are open
* from reset. OFF stops the ring from the operating point on, with its
* nodes at the rails, one stage out of step, rather than at mid-rail.
.ic v(VBP)={vdd} v(VBPC)={vdd} v(VBPF)={vdd}
.ic v(PH_P)=0 v(PH_N)={vdd} v(xdco.d1_p)=0 v(xdco.d1_n)={vdd} v(PRE_P)={vdd} v(PRE_N)=0
* Only the written vectors are kept, so the run of several microseconds with
* the extracted dco stays within a few hundred megabytes.
.save ck ref ref_ck refr_ck early dcal off en hold start vctrl vrep vbp vbpc vbpf
.save dofs0 dofs1 dofs2 dofs3 dofs4 i(vdd) logic_therm_a0 logic_therm_a126
.option method=trap
.tran {tstep} {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata powerup.dat ck ref ref_ck refr_ck early dcal off en hold start vctrl vrep vbp vbpc vbpf dofs0 dofs1 dofs2 dofs3 dofs4 i(vdd) logic_therm_a0 logic_therm_a126
.endc
