* ------------------------------------------------------------------------------
* closing.sp    loop closed by mdll_logic, then off and wake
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
Vstart      start_s  0        PWL(0 {vdd} {tstart_off} {vdd} {tstart_off+100p} 0
+                                 {tstart_on} 0 {tstart_on+100p} {vdd})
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
* mdll_logic runs in Icarus from closing_logic.vvp in the run folder, which
* reads the calibrated codes from closing_codes.txt there. The deck takes the
* same codes as .param coarse_code, fine_code, trim_code and dofs_code.

* input bridges
Alogic_in   [START RSTN REF_SYNC REF_CK EARLY COUNT]
+           [logic_start_d logic_rstn_d logic_ref_sync_d logic_ref_ck_d logic_early_d logic_count_d]
+           logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic top, ports in the order of closing_logic_cosim, vectors MSB first
Alogic
+ [ logic_start_d logic_rstn_d logic_ref_sync_d logic_ref_ck_d logic_early_d logic_count_d ]
+ [ logic_off_d logic_en_c logic_run_c logic_hold_d logic_fast_c
+   logic_trim_c2 logic_trim_c1 logic_trim_c0
+   logic_fine_c6 logic_fine_c5 logic_fine_c4 logic_fine_c3 logic_fine_c2 logic_fine_c1 logic_fine_c0
+   logic_dofs_c4 logic_dofs_c3 logic_dofs_c2 logic_dofs_c1 logic_dofs_c0
+   logic_dcal_d logic_erl_en_d logic_rstb_c logic_div16_d logic_out_en_d logic_lock_d
+   logic_therm_c0 logic_therm_d126 ]
+ logic_vvp
.model logic_vvp d_cosim simulation="ivlng" sim_args=["closing_logic.vvp"] delay=100p

* start levels
* Every output leaves the logic XORed with its start level, because d_cosim
* holds its outputs at zero through the operating point. Inverting or XORing
* them back here gives the blocks their start levels at the operating point.
Vlogic_trim_s2   logic_trim_s2   0  {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vlogic_trim_s1   logic_trim_s1   0  {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vlogic_trim_s0   logic_trim_s0   0  {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
Vlogic_fine_s6   logic_fine_s6   0  {vdd*(floor(fine_code/64)-2*floor(fine_code/128))}
Vlogic_fine_s5   logic_fine_s5   0  {vdd*(floor(fine_code/32)-2*floor(fine_code/64))}
Vlogic_fine_s4   logic_fine_s4   0  {vdd*(floor(fine_code/16)-2*floor(fine_code/32))}
Vlogic_fine_s3   logic_fine_s3   0  {vdd*(floor(fine_code/8)-2*floor(fine_code/16))}
Vlogic_fine_s2   logic_fine_s2   0  {vdd*(floor(fine_code/4)-2*floor(fine_code/8))}
Vlogic_fine_s1   logic_fine_s1   0  {vdd*(floor(fine_code/2)-2*floor(fine_code/4))}
Vlogic_fine_s0   logic_fine_s0   0  {vdd*(floor(fine_code/1)-2*floor(fine_code/2))}
Vlogic_dofs_s4   logic_dofs_s4   0  {vdd*(floor(dofs_code/16)-2*floor(dofs_code/32))}
Vlogic_dofs_s3   logic_dofs_s3   0  {vdd*(floor(dofs_code/8)-2*floor(dofs_code/16))}
Vlogic_dofs_s2   logic_dofs_s2   0  {vdd*(floor(dofs_code/4)-2*floor(dofs_code/8))}
Vlogic_dofs_s1   logic_dofs_s1   0  {vdd*(floor(dofs_code/2)-2*floor(dofs_code/4))}
Vlogic_dofs_s0   logic_dofs_s0   0  {vdd*(floor(dofs_code/1)-2*floor(dofs_code/2))}

Alogic_start
+ [ logic_trim_s2 logic_trim_s1 logic_trim_s0
+   logic_fine_s6 logic_fine_s5 logic_fine_s4 logic_fine_s3 logic_fine_s2 logic_fine_s1 logic_fine_s0
+   logic_dofs_s4 logic_dofs_s3 logic_dofs_s2 logic_dofs_s1 logic_dofs_s0 ]
+ [ logic_trim_l2 logic_trim_l1 logic_trim_l0
+   logic_fine_l6 logic_fine_l5 logic_fine_l4 logic_fine_l3 logic_fine_l2 logic_fine_l1 logic_fine_l0
+   logic_dofs_l4 logic_dofs_l3 logic_dofs_l2 logic_dofs_l1 logic_dofs_l0 ]
+ logic_adc

Alogic_inv_en      logic_en_c       logic_en_d       logic_inv
Alogic_inv_run     logic_run_c      logic_run_d      logic_inv
Alogic_inv_fast    logic_fast_c     logic_fast_d     logic_inv
Alogic_inv_rstb    logic_rstb_c     logic_rstb_d     logic_inv
Alogic_inv_t0      logic_therm_c0   logic_therm_d0   logic_inv
Alogic_xor_trim2   [logic_trim_c2 logic_trim_l2]   logic_trim_d2   logic_xor
Alogic_xor_trim1   [logic_trim_c1 logic_trim_l1]   logic_trim_d1   logic_xor
Alogic_xor_trim0   [logic_trim_c0 logic_trim_l0]   logic_trim_d0   logic_xor
Alogic_xor_fine6   [logic_fine_c6 logic_fine_l6]   logic_fine_d6   logic_xor
Alogic_xor_fine5   [logic_fine_c5 logic_fine_l5]   logic_fine_d5   logic_xor
Alogic_xor_fine4   [logic_fine_c4 logic_fine_l4]   logic_fine_d4   logic_xor
Alogic_xor_fine3   [logic_fine_c3 logic_fine_l3]   logic_fine_d3   logic_xor
Alogic_xor_fine2   [logic_fine_c2 logic_fine_l2]   logic_fine_d2   logic_xor
Alogic_xor_fine1   [logic_fine_c1 logic_fine_l1]   logic_fine_d1   logic_xor
Alogic_xor_fine0   [logic_fine_c0 logic_fine_l0]   logic_fine_d0   logic_xor
Alogic_xor_dofs4   [logic_dofs_c4 logic_dofs_l4]   logic_dofs_d4   logic_xor
Alogic_xor_dofs3   [logic_dofs_c3 logic_dofs_l3]   logic_dofs_d3   logic_xor
Alogic_xor_dofs2   [logic_dofs_c2 logic_dofs_l2]   logic_dofs_d2   logic_xor
Alogic_xor_dofs1   [logic_dofs_c1 logic_dofs_l1]   logic_dofs_d1   logic_xor
Alogic_xor_dofs0   [logic_dofs_c0 logic_dofs_l0]   logic_dofs_d0   logic_xor
.model logic_inv d_inverter rise_delay=1p fall_delay=1p
.model logic_xor d_xor rise_delay=1p fall_delay=1p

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
* The coarse register was loaded long before the run, so the merged drivers
* of the lines on (T0) and off (T126) take the held level through 1 kohm from
* the operating point on, as in the loop bench. The logic's own T0 and T126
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
* Every ring node starts at a rail, one stage out of step, so the ring starts
* at once from a defined state rather than from the mid-rail operating point.
.ic v(VCTRL)={vctrl0} v(PH_P)=0 v(PH_N)={vctrl0}
.ic v(xdco.d1_p)=0 v(xdco.d1_n)={vctrl0} v(PRE_P)={vctrl0} v(PRE_N)=0
.option method=trap
.tran {tstep} {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata closing.dat ck ref ref_ck off start en erl_en rstb sel early lock outclk vctrl vrep vbp vbpc f0 f1 f2 f3 f4 f5 f6 i(vdd) logic_therm_a0 logic_therm_a126
.endc
