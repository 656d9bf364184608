* ------------------------------------------------------------------------------
* bias_model.spice    behavioural stand-in for the DAC bias
* ------------------------------------------------------------------------------
* The behavioural DACs set their own currents, so these outputs only need
* plausible levels.
.subckt bias_model EN HOLD FAST TRIM0 TRIM1 TRIM2 VBP VBPC VBPF VSUP VSS
Rsupply VSUP   supply 1
Bvbp    VBP    VSS V = v(supply,VSS)-0.7
Bvbpc   VBPC   VSS V = v(supply,VSS)-1.0
Bvbpf   VBPF   VSS V = v(supply,VSS)-0.7
.ends bias_model
