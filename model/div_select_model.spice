* ------------------------------------------------------------------------------
* div_select_model.spice    behavioural stand-in for the divide-by-8 counter
* ------------------------------------------------------------------------------
* Johnson counter of four flops; COUNT is high for the one state of eight in
* which q0 is low and q3 high.
.subckt div_select_model CK RSTB DIV16 COUNT VSUP VSS
Rsupply VSUP   supply 1
Ain     [CK RSTB] [ck rstb] div_select_model_adc
Arst    rstb rst div_select_model_inv
A0      q3b ck NULL rst q0 q0b div_select_model_dff
A1      q0  ck NULL rst q1 q1b div_select_model_dff
A2      q1  ck NULL rst q2 q2b div_select_model_dff
A3      q2  ck NULL rst q3 q3b div_select_model_dff
Acount  [q0b q3] count div_select_model_and
Aout    [count] [COUNT] div_select_model_dac
Cin     CK VSS 3f
.model div_select_model_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model div_select_model_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.model div_select_model_inv d_inverter(rise_delay=10p fall_delay=10p)
.model div_select_model_and d_and(rise_delay=20p fall_delay=20p)
.model div_select_model_dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p ic=0)
.ends div_select_model
