* ------------------------------------------------------------------------------
* div_select_model.spice    behavioural stand-in for the divide-by-8 counter
* ------------------------------------------------------------------------------
* Johnson counter of four flops; COUNT is high for the one state of eight in
* which q1 is low and q2 high.
.subckt div_select_model CK RSTB DIV16 COUNT VSUP VSS
Rsupply VSUP   supply 1
Ain     [CK RSTB] [d_ck d_rstb] div_select_model_adc
Arst    d_rstb d_rst div_select_model_inv
A0      d_q3b d_ck NULL d_rst d_q0 d_q0b div_select_model_dff
A1      d_q0  d_ck NULL d_rst d_q1 d_q1b div_select_model_dff
A2      d_q1  d_ck NULL d_rst d_q2 d_q2b div_select_model_dff
A3      d_q2  d_ck NULL d_rst d_q3 d_q3b div_select_model_dff
Acount  [d_q1b d_q2] d_count div_select_model_and
Aout    [d_count] [COUNT] div_select_model_dac
Cin     CK VSS 3f
.model div_select_model_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model div_select_model_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.model div_select_model_inv d_inverter(rise_delay=10p fall_delay=10p)
.model div_select_model_and d_and(rise_delay=20p fall_delay=20p)
.model div_select_model_dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p ic=0)
.ends div_select_model
