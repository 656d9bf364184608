* ------------------------------------------------------------------------------
* erl_model.spice    behavioural stand-in for the edge replacement logic
* ------------------------------------------------------------------------------
* COUNT is retimed on one falling CK edge, and SEL is armed on the next one
* and stays armed.
* The first rising REFR_CK edge after arming is remembered, and SEL is cleared
* once PRE_CK is also high.
* STOP sets SEL, holds it, and clears the retimed COUNT, so the ring waits
* for the reference.
.subckt erl_model COUNT CKB PRE_CK PRE_CKB REFR_CK REFR_CKB ERL_EN STOP SEL SELB VSUP VSS
Rsupply VSUP   supply 1
Ain     [COUNT CKB PRE_CK REFR_CK ERL_EN STOP] [d_count d_ckb d_pre d_refr d_en d_stop] erl_model_adc
Aretime d_count d_ckb NULL d_stop d_count_r d_count_rb erl_model_dff
Aarm_in [d_count_r d_en] d_arm_req erl_model_and
Ahold   [d_arm_req d_armed] d_arm_d erl_model_or
Aarm    d_arm_d d_ckb d_stop d_clear d_armed d_armedb erl_model_dff
Aseen   d_armed d_refr NULL d_armedb d_seen d_seenb erl_model_dff
Aclr    [d_seen d_pre] d_clear_ref erl_model_and
Aoff    d_en_stop d_enb erl_model_inv
Aenst   [d_en d_stop] d_en_stop erl_model_or
Astopb  d_stop d_stopb erl_model_inv
Aclear  [d_clear_ref d_enb] d_clear_raw erl_model_or
Aclrok  [d_clear_raw d_stopb] d_clear erl_model_and
Aout    [d_armed d_armedb] [SEL SELB] erl_model_dac
Cin1    CKB VSS 3f
Cin4    PRE_CKB VSS 3f
Cin5    REFR_CKB VSS 3f
Cin2    PRE_CK VSS 3f
Cin3    REFR_CK VSS 3f
Cin6    STOP VSS 3f
.model erl_model_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model erl_model_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.model erl_model_inv d_inverter(rise_delay=10p fall_delay=10p)
.model erl_model_and d_and(rise_delay=20p fall_delay=20p)
.model erl_model_or d_or(rise_delay=20p fall_delay=20p)
.model erl_model_dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p ic=0)
.ends erl_model
