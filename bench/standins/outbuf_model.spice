* ------------------------------------------------------------------------------
* outbuf_model.spice    behavioural stand-in for the output buffer
* ------------------------------------------------------------------------------
.subckt outbuf_model CK OUT_EN OUTCLK VSUP VSS
Rsupply VSUP   supply 1
Bout    drive  VSS V = v(supply,VSS)*0.5*(1+tanh((v(CK,VSS)-0.9)/0.05))*0.5*(1+tanh((v(OUT_EN,VSS)-0.9)/0.05))
Rout    drive  OUTCLK 100
Cin     CK     VSS 5f
.ends outbuf_model
