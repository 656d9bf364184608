* ------------------------------------------------------------------------------
* bbpd_model.spice    behavioural stand-in for the bang-bang detector
* ------------------------------------------------------------------------------
* An ideal flop: no offset, no metastability, DOFS and DCAL ignored.
.subckt bbpd_model PRE_CK REFR_CK DOFS0 DOFS1 DOFS2 DOFS3 DOFS4 DCAL EARLY VSUP VSS
Rsupply VSUP   supply 1
Ain     [PRE_CK REFR_CK] [d_pre d_refr] bbpd_model_adc
Aff     d_pre d_refr NULL NULL d_early d_earlyb bbpd_model_dff
Aout    [d_early] [EARLY] bbpd_model_dac
Cin1    PRE_CK VSS 3f
Cin2    REFR_CK VSS 3f
.model bbpd_model_adc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model bbpd_model_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.model bbpd_model_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p ic=0)
.ends bbpd_model
