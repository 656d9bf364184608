* -----------------------------------------------------------------------------
* logic_cosim.sp    loop logic co-simulation and kit output buffers
* -----------------------------------------------------------------------------
*
* The including deck must define .param coarse_code, fine_code and ki_code
* and a supply net VDDA, and must run in a folder that holds loop_logic.vvp,
* compiled with
*   iverilog -g2012 -s loop_logic_cosim -o loop_logic.vvp \
*     rtl/loop_logic.sv rtl/fine_filter.sv rtl/coarse_decoder.sv
* Node names are case-insensitive, so an internal net must never reuse
* the name of an output (logic_fine_d0 rather than f0).

* -----------------------------------------------------------------------------
* Input bridges
* -----------------------------------------------------------------------------

Alogic_in [REF_CK RSTN EARLY] [logic_ref_ck logic_rst_n logic_early] logic_adc
.model logic_adc adc_bridge in_low=0.9 in_high=0.9
+ rise_delay=10p fall_delay=10p

* -----------------------------------------------------------------------------
* Preset codes
* -----------------------------------------------------------------------------

* d_cosim inputs must be digital nodes, so each preset bit is a DC level
* taken from the .param code and sampled by its own adc_bridge.

Vlogic_coarse6   logic_coarse_a6   0  {1.8*(floor(coarse_code/64)-2*floor(coarse_code/128))}
Vlogic_coarse5   logic_coarse_a5   0  {1.8*(floor(coarse_code/32)-2*floor(coarse_code/64))}
Vlogic_coarse4   logic_coarse_a4   0  {1.8*(floor(coarse_code/16)-2*floor(coarse_code/32))}
Vlogic_coarse3   logic_coarse_a3   0  {1.8*(floor(coarse_code/8)-2*floor(coarse_code/16))}
Vlogic_coarse2   logic_coarse_a2   0  {1.8*(floor(coarse_code/4)-2*floor(coarse_code/8))}
Vlogic_coarse1   logic_coarse_a1   0  {1.8*(floor(coarse_code/2)-2*floor(coarse_code/4))}
Vlogic_coarse0   logic_coarse_a0   0  {1.8*(floor(coarse_code/1)-2*floor(coarse_code/2))}

Vlogic_fine_preset6   logic_fine_preset_a6   0  {1.8*(floor(fine_code/64)-2*floor(fine_code/128))}
Vlogic_fine_preset5   logic_fine_preset_a5   0  {1.8*(floor(fine_code/32)-2*floor(fine_code/64))}
Vlogic_fine_preset4   logic_fine_preset_a4   0  {1.8*(floor(fine_code/16)-2*floor(fine_code/32))}
Vlogic_fine_preset3   logic_fine_preset_a3   0  {1.8*(floor(fine_code/8)-2*floor(fine_code/16))}
Vlogic_fine_preset2   logic_fine_preset_a2   0  {1.8*(floor(fine_code/4)-2*floor(fine_code/8))}
Vlogic_fine_preset1   logic_fine_preset_a1   0  {1.8*(floor(fine_code/2)-2*floor(fine_code/4))}
Vlogic_fine_preset0   logic_fine_preset_a0   0  {1.8*(floor(fine_code/1)-2*floor(fine_code/2))}

Vlogic_ki3   logic_ki_a3   0  {1.8*(floor(ki_code/8)-2*floor(ki_code/16))}
Vlogic_ki2   logic_ki_a2   0  {1.8*(floor(ki_code/4)-2*floor(ki_code/8))}
Vlogic_ki1   logic_ki_a1   0  {1.8*(floor(ki_code/2)-2*floor(ki_code/4))}
Vlogic_ki0   logic_ki_a0   0  {1.8*(floor(ki_code/1)-2*floor(ki_code/2))}

Alogic_preset
+ [ logic_coarse_a6 logic_coarse_a5 logic_coarse_a4 logic_coarse_a3
+ logic_coarse_a2 logic_coarse_a1 logic_coarse_a0 logic_fine_preset_a6
+ logic_fine_preset_a5 logic_fine_preset_a4 logic_fine_preset_a3
+ logic_fine_preset_a2 logic_fine_preset_a1 logic_fine_preset_a0 logic_ki_a3
+ logic_ki_a2 logic_ki_a1 logic_ki_a0 ]
+ [ logic_coarse_d6 logic_coarse_d5 logic_coarse_d4 logic_coarse_d3
+ logic_coarse_d2 logic_coarse_d1 logic_coarse_d0 logic_fine_preset_d6
+ logic_fine_preset_d5 logic_fine_preset_d4 logic_fine_preset_d3
+ logic_fine_preset_d2 logic_fine_preset_d1 logic_fine_preset_d0 logic_ki_d3
+ logic_ki_d2 logic_ki_d1 logic_ki_d0 ] logic_adc

* -----------------------------------------------------------------------------
* Loop logic
* -----------------------------------------------------------------------------

* Connections follow the port order of loop_logic_cosim, every vector
* MSB first.
Alogic
+ [ logic_ref_ck logic_rst_n logic_early logic_coarse_d6 logic_coarse_d5
+ logic_coarse_d4 logic_coarse_d3 logic_coarse_d2 logic_coarse_d1
+ logic_coarse_d0 logic_fine_preset_d6 logic_fine_preset_d5
+ logic_fine_preset_d4 logic_fine_preset_d3 logic_fine_preset_d2
+ logic_fine_preset_d1 logic_fine_preset_d0 logic_ki_d3 logic_ki_d2
+ logic_ki_d1 logic_ki_d0 ]
+ [ logic_fine_d6 logic_fine_d5 logic_fine_d4 logic_fine_d3 logic_fine_d2
+ logic_fine_d1 logic_fine_d0 logic_therm_d126 logic_therm_d125
+ logic_therm_d124 logic_therm_d123 logic_therm_d122 logic_therm_d121
+ logic_therm_d120 logic_therm_d119 logic_therm_d118 logic_therm_d117
+ logic_therm_d116 logic_therm_d115 logic_therm_d114 logic_therm_d113
+ logic_therm_d112 logic_therm_d111 logic_therm_d110 logic_therm_d109
+ logic_therm_d108 logic_therm_d107 logic_therm_d106 logic_therm_d105
+ logic_therm_d104 logic_therm_d103 logic_therm_d102 logic_therm_d101
+ logic_therm_d100 logic_therm_d99 logic_therm_d98 logic_therm_d97
+ logic_therm_d96 logic_therm_d95 logic_therm_d94 logic_therm_d93
+ logic_therm_d92 logic_therm_d91 logic_therm_d90 logic_therm_d89
+ logic_therm_d88 logic_therm_d87 logic_therm_d86 logic_therm_d85
+ logic_therm_d84 logic_therm_d83 logic_therm_d82 logic_therm_d81
+ logic_therm_d80 logic_therm_d79 logic_therm_d78 logic_therm_d77
+ logic_therm_d76 logic_therm_d75 logic_therm_d74 logic_therm_d73
+ logic_therm_d72 logic_therm_d71 logic_therm_d70 logic_therm_d69
+ logic_therm_d68 logic_therm_d67 logic_therm_d66 logic_therm_d65
+ logic_therm_d64 logic_therm_d63 logic_therm_d62 logic_therm_d61
+ logic_therm_d60 logic_therm_d59 logic_therm_d58 logic_therm_d57
+ logic_therm_d56 logic_therm_d55 logic_therm_d54 logic_therm_d53
+ logic_therm_d52 logic_therm_d51 logic_therm_d50 logic_therm_d49
+ logic_therm_d48 logic_therm_d47 logic_therm_d46 logic_therm_d45
+ logic_therm_d44 logic_therm_d43 logic_therm_d42 logic_therm_d41
+ logic_therm_d40 logic_therm_d39 logic_therm_d38 logic_therm_d37
+ logic_therm_d36 logic_therm_d35 logic_therm_d34 logic_therm_d33
+ logic_therm_d32 logic_therm_d31 logic_therm_d30 logic_therm_d29
+ logic_therm_d28 logic_therm_d27 logic_therm_d26 logic_therm_d25
+ logic_therm_d24 logic_therm_d23 logic_therm_d22 logic_therm_d21
+ logic_therm_d20 logic_therm_d19 logic_therm_d18 logic_therm_d17
+ logic_therm_d16 logic_therm_d15 logic_therm_d14 logic_therm_d13
+ logic_therm_d12 logic_therm_d11 logic_therm_d10 logic_therm_d9
+ logic_therm_d8 logic_therm_d7 logic_therm_d6 logic_therm_d5 logic_therm_d4
+ logic_therm_d3 logic_therm_d2 logic_therm_d1 logic_therm_d0 ] logic_vvp
.model logic_vvp d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"]
+ delay=100p

* -----------------------------------------------------------------------------
* Output bridges
* -----------------------------------------------------------------------------

Alogic_out
+ [ logic_fine_d6 logic_fine_d5 logic_fine_d4 logic_fine_d3 logic_fine_d2
+ logic_fine_d1 logic_fine_d0 logic_therm_d126 logic_therm_d125
+ logic_therm_d124 logic_therm_d123 logic_therm_d122 logic_therm_d121
+ logic_therm_d120 logic_therm_d119 logic_therm_d118 logic_therm_d117
+ logic_therm_d116 logic_therm_d115 logic_therm_d114 logic_therm_d113
+ logic_therm_d112 logic_therm_d111 logic_therm_d110 logic_therm_d109
+ logic_therm_d108 logic_therm_d107 logic_therm_d106 logic_therm_d105
+ logic_therm_d104 logic_therm_d103 logic_therm_d102 logic_therm_d101
+ logic_therm_d100 logic_therm_d99 logic_therm_d98 logic_therm_d97
+ logic_therm_d96 logic_therm_d95 logic_therm_d94 logic_therm_d93
+ logic_therm_d92 logic_therm_d91 logic_therm_d90 logic_therm_d89
+ logic_therm_d88 logic_therm_d87 logic_therm_d86 logic_therm_d85
+ logic_therm_d84 logic_therm_d83 logic_therm_d82 logic_therm_d81
+ logic_therm_d80 logic_therm_d79 logic_therm_d78 logic_therm_d77
+ logic_therm_d76 logic_therm_d75 logic_therm_d74 logic_therm_d73
+ logic_therm_d72 logic_therm_d71 logic_therm_d70 logic_therm_d69
+ logic_therm_d68 logic_therm_d67 logic_therm_d66 logic_therm_d65
+ logic_therm_d64 logic_therm_d63 logic_therm_d62 logic_therm_d61
+ logic_therm_d60 logic_therm_d59 logic_therm_d58 logic_therm_d57
+ logic_therm_d56 logic_therm_d55 logic_therm_d54 logic_therm_d53
+ logic_therm_d52 logic_therm_d51 logic_therm_d50 logic_therm_d49
+ logic_therm_d48 logic_therm_d47 logic_therm_d46 logic_therm_d45
+ logic_therm_d44 logic_therm_d43 logic_therm_d42 logic_therm_d41
+ logic_therm_d40 logic_therm_d39 logic_therm_d38 logic_therm_d37
+ logic_therm_d36 logic_therm_d35 logic_therm_d34 logic_therm_d33
+ logic_therm_d32 logic_therm_d31 logic_therm_d30 logic_therm_d29
+ logic_therm_d28 logic_therm_d27 logic_therm_d26 logic_therm_d25
+ logic_therm_d24 logic_therm_d23 logic_therm_d22 logic_therm_d21
+ logic_therm_d20 logic_therm_d19 logic_therm_d18 logic_therm_d17
+ logic_therm_d16 logic_therm_d15 logic_therm_d14 logic_therm_d13
+ logic_therm_d12 logic_therm_d11 logic_therm_d10 logic_therm_d9
+ logic_therm_d8 logic_therm_d7 logic_therm_d6 logic_therm_d5 logic_therm_d4
+ logic_therm_d3 logic_therm_d2 logic_therm_d1 logic_therm_d0 ]
+ [ logic_fine_a6 logic_fine_a5 logic_fine_a4 logic_fine_a3 logic_fine_a2
+ logic_fine_a1 logic_fine_a0 logic_therm_a126 logic_therm_a125
+ logic_therm_a124 logic_therm_a123 logic_therm_a122 logic_therm_a121
+ logic_therm_a120 logic_therm_a119 logic_therm_a118 logic_therm_a117
+ logic_therm_a116 logic_therm_a115 logic_therm_a114 logic_therm_a113
+ logic_therm_a112 logic_therm_a111 logic_therm_a110 logic_therm_a109
+ logic_therm_a108 logic_therm_a107 logic_therm_a106 logic_therm_a105
+ logic_therm_a104 logic_therm_a103 logic_therm_a102 logic_therm_a101
+ logic_therm_a100 logic_therm_a99 logic_therm_a98 logic_therm_a97
+ logic_therm_a96 logic_therm_a95 logic_therm_a94 logic_therm_a93
+ logic_therm_a92 logic_therm_a91 logic_therm_a90 logic_therm_a89
+ logic_therm_a88 logic_therm_a87 logic_therm_a86 logic_therm_a85
+ logic_therm_a84 logic_therm_a83 logic_therm_a82 logic_therm_a81
+ logic_therm_a80 logic_therm_a79 logic_therm_a78 logic_therm_a77
+ logic_therm_a76 logic_therm_a75 logic_therm_a74 logic_therm_a73
+ logic_therm_a72 logic_therm_a71 logic_therm_a70 logic_therm_a69
+ logic_therm_a68 logic_therm_a67 logic_therm_a66 logic_therm_a65
+ logic_therm_a64 logic_therm_a63 logic_therm_a62 logic_therm_a61
+ logic_therm_a60 logic_therm_a59 logic_therm_a58 logic_therm_a57
+ logic_therm_a56 logic_therm_a55 logic_therm_a54 logic_therm_a53
+ logic_therm_a52 logic_therm_a51 logic_therm_a50 logic_therm_a49
+ logic_therm_a48 logic_therm_a47 logic_therm_a46 logic_therm_a45
+ logic_therm_a44 logic_therm_a43 logic_therm_a42 logic_therm_a41
+ logic_therm_a40 logic_therm_a39 logic_therm_a38 logic_therm_a37
+ logic_therm_a36 logic_therm_a35 logic_therm_a34 logic_therm_a33
+ logic_therm_a32 logic_therm_a31 logic_therm_a30 logic_therm_a29
+ logic_therm_a28 logic_therm_a27 logic_therm_a26 logic_therm_a25
+ logic_therm_a24 logic_therm_a23 logic_therm_a22 logic_therm_a21
+ logic_therm_a20 logic_therm_a19 logic_therm_a18 logic_therm_a17
+ logic_therm_a16 logic_therm_a15 logic_therm_a14 logic_therm_a13
+ logic_therm_a12 logic_therm_a11 logic_therm_a10 logic_therm_a9
+ logic_therm_a8 logic_therm_a7 logic_therm_a6 logic_therm_a5 logic_therm_a4
+ logic_therm_a3 logic_therm_a2 logic_therm_a1 logic_therm_a0 ] logic_dac
.model logic_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9
+ input_load=1e-12 t_rise=50p t_fall=50p

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------

Xlogic_buf_f0   logic_fine_a0    VSS VSS VDDA VDDA F0   sky130_fd_sc_hd__buf_1
Xlogic_buf_f1   logic_fine_a1    VSS VSS VDDA VDDA F1   sky130_fd_sc_hd__buf_1
Xlogic_buf_f2   logic_fine_a2    VSS VSS VDDA VDDA F2   sky130_fd_sc_hd__buf_1
Xlogic_buf_f3   logic_fine_a3    VSS VSS VDDA VDDA F3   sky130_fd_sc_hd__buf_1
Xlogic_buf_f4   logic_fine_a4    VSS VSS VDDA VDDA F4   sky130_fd_sc_hd__buf_1
Xlogic_buf_f5   logic_fine_a5    VSS VSS VDDA VDDA F5   sky130_fd_sc_hd__buf_1
Xlogic_buf_f6   logic_fine_a6    VSS VSS VDDA VDDA F6   sky130_fd_sc_hd__buf_1

Xlogic_buf_t0   logic_therm_a0   VSS VSS VDDA VDDA T0   sky130_fd_sc_hd__buf_1
Xlogic_buf_t1   logic_therm_a1   VSS VSS VDDA VDDA T1   sky130_fd_sc_hd__buf_1
Xlogic_buf_t2   logic_therm_a2   VSS VSS VDDA VDDA T2   sky130_fd_sc_hd__buf_1
Xlogic_buf_t3   logic_therm_a3   VSS VSS VDDA VDDA T3   sky130_fd_sc_hd__buf_1
Xlogic_buf_t4   logic_therm_a4   VSS VSS VDDA VDDA T4   sky130_fd_sc_hd__buf_1
Xlogic_buf_t5   logic_therm_a5   VSS VSS VDDA VDDA T5   sky130_fd_sc_hd__buf_1
Xlogic_buf_t6   logic_therm_a6   VSS VSS VDDA VDDA T6   sky130_fd_sc_hd__buf_1
Xlogic_buf_t7   logic_therm_a7   VSS VSS VDDA VDDA T7   sky130_fd_sc_hd__buf_1
Xlogic_buf_t8   logic_therm_a8   VSS VSS VDDA VDDA T8   sky130_fd_sc_hd__buf_1
Xlogic_buf_t9   logic_therm_a9   VSS VSS VDDA VDDA T9   sky130_fd_sc_hd__buf_1
Xlogic_buf_t10  logic_therm_a10  VSS VSS VDDA VDDA T10  sky130_fd_sc_hd__buf_1
Xlogic_buf_t11  logic_therm_a11  VSS VSS VDDA VDDA T11  sky130_fd_sc_hd__buf_1
Xlogic_buf_t12  logic_therm_a12  VSS VSS VDDA VDDA T12  sky130_fd_sc_hd__buf_1
Xlogic_buf_t13  logic_therm_a13  VSS VSS VDDA VDDA T13  sky130_fd_sc_hd__buf_1
Xlogic_buf_t14  logic_therm_a14  VSS VSS VDDA VDDA T14  sky130_fd_sc_hd__buf_1
Xlogic_buf_t15  logic_therm_a15  VSS VSS VDDA VDDA T15  sky130_fd_sc_hd__buf_1
Xlogic_buf_t16  logic_therm_a16  VSS VSS VDDA VDDA T16  sky130_fd_sc_hd__buf_1
Xlogic_buf_t17  logic_therm_a17  VSS VSS VDDA VDDA T17  sky130_fd_sc_hd__buf_1
Xlogic_buf_t18  logic_therm_a18  VSS VSS VDDA VDDA T18  sky130_fd_sc_hd__buf_1
Xlogic_buf_t19  logic_therm_a19  VSS VSS VDDA VDDA T19  sky130_fd_sc_hd__buf_1
Xlogic_buf_t20  logic_therm_a20  VSS VSS VDDA VDDA T20  sky130_fd_sc_hd__buf_1
Xlogic_buf_t21  logic_therm_a21  VSS VSS VDDA VDDA T21  sky130_fd_sc_hd__buf_1
Xlogic_buf_t22  logic_therm_a22  VSS VSS VDDA VDDA T22  sky130_fd_sc_hd__buf_1
Xlogic_buf_t23  logic_therm_a23  VSS VSS VDDA VDDA T23  sky130_fd_sc_hd__buf_1
Xlogic_buf_t24  logic_therm_a24  VSS VSS VDDA VDDA T24  sky130_fd_sc_hd__buf_1
Xlogic_buf_t25  logic_therm_a25  VSS VSS VDDA VDDA T25  sky130_fd_sc_hd__buf_1
Xlogic_buf_t26  logic_therm_a26  VSS VSS VDDA VDDA T26  sky130_fd_sc_hd__buf_1
Xlogic_buf_t27  logic_therm_a27  VSS VSS VDDA VDDA T27  sky130_fd_sc_hd__buf_1
Xlogic_buf_t28  logic_therm_a28  VSS VSS VDDA VDDA T28  sky130_fd_sc_hd__buf_1
Xlogic_buf_t29  logic_therm_a29  VSS VSS VDDA VDDA T29  sky130_fd_sc_hd__buf_1
Xlogic_buf_t30  logic_therm_a30  VSS VSS VDDA VDDA T30  sky130_fd_sc_hd__buf_1
Xlogic_buf_t31  logic_therm_a31  VSS VSS VDDA VDDA T31  sky130_fd_sc_hd__buf_1
Xlogic_buf_t32  logic_therm_a32  VSS VSS VDDA VDDA T32  sky130_fd_sc_hd__buf_1
Xlogic_buf_t33  logic_therm_a33  VSS VSS VDDA VDDA T33  sky130_fd_sc_hd__buf_1
Xlogic_buf_t34  logic_therm_a34  VSS VSS VDDA VDDA T34  sky130_fd_sc_hd__buf_1
Xlogic_buf_t35  logic_therm_a35  VSS VSS VDDA VDDA T35  sky130_fd_sc_hd__buf_1
Xlogic_buf_t36  logic_therm_a36  VSS VSS VDDA VDDA T36  sky130_fd_sc_hd__buf_1
Xlogic_buf_t37  logic_therm_a37  VSS VSS VDDA VDDA T37  sky130_fd_sc_hd__buf_1
Xlogic_buf_t38  logic_therm_a38  VSS VSS VDDA VDDA T38  sky130_fd_sc_hd__buf_1
Xlogic_buf_t39  logic_therm_a39  VSS VSS VDDA VDDA T39  sky130_fd_sc_hd__buf_1
Xlogic_buf_t40  logic_therm_a40  VSS VSS VDDA VDDA T40  sky130_fd_sc_hd__buf_1
Xlogic_buf_t41  logic_therm_a41  VSS VSS VDDA VDDA T41  sky130_fd_sc_hd__buf_1
Xlogic_buf_t42  logic_therm_a42  VSS VSS VDDA VDDA T42  sky130_fd_sc_hd__buf_1
Xlogic_buf_t43  logic_therm_a43  VSS VSS VDDA VDDA T43  sky130_fd_sc_hd__buf_1
Xlogic_buf_t44  logic_therm_a44  VSS VSS VDDA VDDA T44  sky130_fd_sc_hd__buf_1
Xlogic_buf_t45  logic_therm_a45  VSS VSS VDDA VDDA T45  sky130_fd_sc_hd__buf_1
Xlogic_buf_t46  logic_therm_a46  VSS VSS VDDA VDDA T46  sky130_fd_sc_hd__buf_1
Xlogic_buf_t47  logic_therm_a47  VSS VSS VDDA VDDA T47  sky130_fd_sc_hd__buf_1
Xlogic_buf_t48  logic_therm_a48  VSS VSS VDDA VDDA T48  sky130_fd_sc_hd__buf_1
Xlogic_buf_t49  logic_therm_a49  VSS VSS VDDA VDDA T49  sky130_fd_sc_hd__buf_1
Xlogic_buf_t50  logic_therm_a50  VSS VSS VDDA VDDA T50  sky130_fd_sc_hd__buf_1
Xlogic_buf_t51  logic_therm_a51  VSS VSS VDDA VDDA T51  sky130_fd_sc_hd__buf_1
Xlogic_buf_t52  logic_therm_a52  VSS VSS VDDA VDDA T52  sky130_fd_sc_hd__buf_1
Xlogic_buf_t53  logic_therm_a53  VSS VSS VDDA VDDA T53  sky130_fd_sc_hd__buf_1
Xlogic_buf_t54  logic_therm_a54  VSS VSS VDDA VDDA T54  sky130_fd_sc_hd__buf_1
Xlogic_buf_t55  logic_therm_a55  VSS VSS VDDA VDDA T55  sky130_fd_sc_hd__buf_1
Xlogic_buf_t56  logic_therm_a56  VSS VSS VDDA VDDA T56  sky130_fd_sc_hd__buf_1
Xlogic_buf_t57  logic_therm_a57  VSS VSS VDDA VDDA T57  sky130_fd_sc_hd__buf_1
Xlogic_buf_t58  logic_therm_a58  VSS VSS VDDA VDDA T58  sky130_fd_sc_hd__buf_1
Xlogic_buf_t59  logic_therm_a59  VSS VSS VDDA VDDA T59  sky130_fd_sc_hd__buf_1
Xlogic_buf_t60  logic_therm_a60  VSS VSS VDDA VDDA T60  sky130_fd_sc_hd__buf_1
Xlogic_buf_t61  logic_therm_a61  VSS VSS VDDA VDDA T61  sky130_fd_sc_hd__buf_1
Xlogic_buf_t62  logic_therm_a62  VSS VSS VDDA VDDA T62  sky130_fd_sc_hd__buf_1
Xlogic_buf_t63  logic_therm_a63  VSS VSS VDDA VDDA T63  sky130_fd_sc_hd__buf_1
Xlogic_buf_t64  logic_therm_a64  VSS VSS VDDA VDDA T64  sky130_fd_sc_hd__buf_1
Xlogic_buf_t65  logic_therm_a65  VSS VSS VDDA VDDA T65  sky130_fd_sc_hd__buf_1
Xlogic_buf_t66  logic_therm_a66  VSS VSS VDDA VDDA T66  sky130_fd_sc_hd__buf_1
Xlogic_buf_t67  logic_therm_a67  VSS VSS VDDA VDDA T67  sky130_fd_sc_hd__buf_1
Xlogic_buf_t68  logic_therm_a68  VSS VSS VDDA VDDA T68  sky130_fd_sc_hd__buf_1
Xlogic_buf_t69  logic_therm_a69  VSS VSS VDDA VDDA T69  sky130_fd_sc_hd__buf_1
Xlogic_buf_t70  logic_therm_a70  VSS VSS VDDA VDDA T70  sky130_fd_sc_hd__buf_1
Xlogic_buf_t71  logic_therm_a71  VSS VSS VDDA VDDA T71  sky130_fd_sc_hd__buf_1
Xlogic_buf_t72  logic_therm_a72  VSS VSS VDDA VDDA T72  sky130_fd_sc_hd__buf_1
Xlogic_buf_t73  logic_therm_a73  VSS VSS VDDA VDDA T73  sky130_fd_sc_hd__buf_1
Xlogic_buf_t74  logic_therm_a74  VSS VSS VDDA VDDA T74  sky130_fd_sc_hd__buf_1
Xlogic_buf_t75  logic_therm_a75  VSS VSS VDDA VDDA T75  sky130_fd_sc_hd__buf_1
Xlogic_buf_t76  logic_therm_a76  VSS VSS VDDA VDDA T76  sky130_fd_sc_hd__buf_1
Xlogic_buf_t77  logic_therm_a77  VSS VSS VDDA VDDA T77  sky130_fd_sc_hd__buf_1
Xlogic_buf_t78  logic_therm_a78  VSS VSS VDDA VDDA T78  sky130_fd_sc_hd__buf_1
Xlogic_buf_t79  logic_therm_a79  VSS VSS VDDA VDDA T79  sky130_fd_sc_hd__buf_1
Xlogic_buf_t80  logic_therm_a80  VSS VSS VDDA VDDA T80  sky130_fd_sc_hd__buf_1
Xlogic_buf_t81  logic_therm_a81  VSS VSS VDDA VDDA T81  sky130_fd_sc_hd__buf_1
Xlogic_buf_t82  logic_therm_a82  VSS VSS VDDA VDDA T82  sky130_fd_sc_hd__buf_1
Xlogic_buf_t83  logic_therm_a83  VSS VSS VDDA VDDA T83  sky130_fd_sc_hd__buf_1
Xlogic_buf_t84  logic_therm_a84  VSS VSS VDDA VDDA T84  sky130_fd_sc_hd__buf_1
Xlogic_buf_t85  logic_therm_a85  VSS VSS VDDA VDDA T85  sky130_fd_sc_hd__buf_1
Xlogic_buf_t86  logic_therm_a86  VSS VSS VDDA VDDA T86  sky130_fd_sc_hd__buf_1
Xlogic_buf_t87  logic_therm_a87  VSS VSS VDDA VDDA T87  sky130_fd_sc_hd__buf_1
Xlogic_buf_t88  logic_therm_a88  VSS VSS VDDA VDDA T88  sky130_fd_sc_hd__buf_1
Xlogic_buf_t89  logic_therm_a89  VSS VSS VDDA VDDA T89  sky130_fd_sc_hd__buf_1
Xlogic_buf_t90  logic_therm_a90  VSS VSS VDDA VDDA T90  sky130_fd_sc_hd__buf_1
Xlogic_buf_t91  logic_therm_a91  VSS VSS VDDA VDDA T91  sky130_fd_sc_hd__buf_1
Xlogic_buf_t92  logic_therm_a92  VSS VSS VDDA VDDA T92  sky130_fd_sc_hd__buf_1
Xlogic_buf_t93  logic_therm_a93  VSS VSS VDDA VDDA T93  sky130_fd_sc_hd__buf_1
Xlogic_buf_t94  logic_therm_a94  VSS VSS VDDA VDDA T94  sky130_fd_sc_hd__buf_1
Xlogic_buf_t95  logic_therm_a95  VSS VSS VDDA VDDA T95  sky130_fd_sc_hd__buf_1
Xlogic_buf_t96  logic_therm_a96  VSS VSS VDDA VDDA T96  sky130_fd_sc_hd__buf_1
Xlogic_buf_t97  logic_therm_a97  VSS VSS VDDA VDDA T97  sky130_fd_sc_hd__buf_1
Xlogic_buf_t98  logic_therm_a98  VSS VSS VDDA VDDA T98  sky130_fd_sc_hd__buf_1
Xlogic_buf_t99  logic_therm_a99  VSS VSS VDDA VDDA T99  sky130_fd_sc_hd__buf_1
Xlogic_buf_t100 logic_therm_a100 VSS VSS VDDA VDDA T100 sky130_fd_sc_hd__buf_1
Xlogic_buf_t101 logic_therm_a101 VSS VSS VDDA VDDA T101 sky130_fd_sc_hd__buf_1
Xlogic_buf_t102 logic_therm_a102 VSS VSS VDDA VDDA T102 sky130_fd_sc_hd__buf_1
Xlogic_buf_t103 logic_therm_a103 VSS VSS VDDA VDDA T103 sky130_fd_sc_hd__buf_1
Xlogic_buf_t104 logic_therm_a104 VSS VSS VDDA VDDA T104 sky130_fd_sc_hd__buf_1
Xlogic_buf_t105 logic_therm_a105 VSS VSS VDDA VDDA T105 sky130_fd_sc_hd__buf_1
Xlogic_buf_t106 logic_therm_a106 VSS VSS VDDA VDDA T106 sky130_fd_sc_hd__buf_1
Xlogic_buf_t107 logic_therm_a107 VSS VSS VDDA VDDA T107 sky130_fd_sc_hd__buf_1
Xlogic_buf_t108 logic_therm_a108 VSS VSS VDDA VDDA T108 sky130_fd_sc_hd__buf_1
Xlogic_buf_t109 logic_therm_a109 VSS VSS VDDA VDDA T109 sky130_fd_sc_hd__buf_1
Xlogic_buf_t110 logic_therm_a110 VSS VSS VDDA VDDA T110 sky130_fd_sc_hd__buf_1
Xlogic_buf_t111 logic_therm_a111 VSS VSS VDDA VDDA T111 sky130_fd_sc_hd__buf_1
Xlogic_buf_t112 logic_therm_a112 VSS VSS VDDA VDDA T112 sky130_fd_sc_hd__buf_1
Xlogic_buf_t113 logic_therm_a113 VSS VSS VDDA VDDA T113 sky130_fd_sc_hd__buf_1
Xlogic_buf_t114 logic_therm_a114 VSS VSS VDDA VDDA T114 sky130_fd_sc_hd__buf_1
Xlogic_buf_t115 logic_therm_a115 VSS VSS VDDA VDDA T115 sky130_fd_sc_hd__buf_1
Xlogic_buf_t116 logic_therm_a116 VSS VSS VDDA VDDA T116 sky130_fd_sc_hd__buf_1
Xlogic_buf_t117 logic_therm_a117 VSS VSS VDDA VDDA T117 sky130_fd_sc_hd__buf_1
Xlogic_buf_t118 logic_therm_a118 VSS VSS VDDA VDDA T118 sky130_fd_sc_hd__buf_1
Xlogic_buf_t119 logic_therm_a119 VSS VSS VDDA VDDA T119 sky130_fd_sc_hd__buf_1
Xlogic_buf_t120 logic_therm_a120 VSS VSS VDDA VDDA T120 sky130_fd_sc_hd__buf_1
Xlogic_buf_t121 logic_therm_a121 VSS VSS VDDA VDDA T121 sky130_fd_sc_hd__buf_1
Xlogic_buf_t122 logic_therm_a122 VSS VSS VDDA VDDA T122 sky130_fd_sc_hd__buf_1
Xlogic_buf_t123 logic_therm_a123 VSS VSS VDDA VDDA T123 sky130_fd_sc_hd__buf_1
Xlogic_buf_t124 logic_therm_a124 VSS VSS VDDA VDDA T124 sky130_fd_sc_hd__buf_1
Xlogic_buf_t125 logic_therm_a125 VSS VSS VDDA VDDA T125 sky130_fd_sc_hd__buf_1
Xlogic_buf_t126 logic_therm_a126 VSS VSS VDDA VDDA T126 sky130_fd_sc_hd__buf_1
