* ------------------------------------------------------------------------------
* vctrl_cap_model.spice    behavioural stand-in for C_D and the pull-up
* ------------------------------------------------------------------------------
.subckt vctrl_cap_model VCTRL RUN VSUP VSS
Rsupply VSUP   supply 1
Cd      VCTRL  VSS 2p
Bpull   supply    VCTRL I = 1e-3*(v(supply,VSS)-v(VCTRL,VSS))*0.5*(1-tanh((v(RUN,VSS)-0.9)/0.05))
.ends vctrl_cap_model
