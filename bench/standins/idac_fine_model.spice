* ------------------------------------------------------------------------------
* idac_fine_model.spice    behavioural stand-in for the fine DAC
* ------------------------------------------------------------------------------
* Written by bench/standins/make_idac_model.py. The B-sources hang on an inner supply
* node, because ngspice renames a B-source's node that is called like a deck
* parameter (the top-level VDD against the parameter vdd).
.subckt idac_fine_model F0 F1 F2 F3 F4 F5 F6 EN VBPF VBPC VCTRL VSUP VSS
Rsupply VSUP    supply 1
.param ilsb=34n
Bon     enable     VSS V = 0.5*(1+tanh((v(EN,VSS)-0.9)/0.05))
B0      supply  VCTRL I = ilsb*1*v(enable)*0.5*(1+tanh((v(F0,VSS)-0.9)/0.05))
B1      supply  VCTRL I = ilsb*2*v(enable)*0.5*(1+tanh((v(F1,VSS)-0.9)/0.05))
B2      supply  VCTRL I = ilsb*4*v(enable)*0.5*(1+tanh((v(F2,VSS)-0.9)/0.05))
B3      supply  VCTRL I = ilsb*8*v(enable)*0.5*(1+tanh((v(F3,VSS)-0.9)/0.05))
B4      supply  VCTRL I = ilsb*16*v(enable)*0.5*(1+tanh((v(F4,VSS)-0.9)/0.05))
B5      supply  VCTRL I = ilsb*32*v(enable)*0.5*(1+tanh((v(F5,VSS)-0.9)/0.05))
B6      supply  VCTRL I = ilsb*64*v(enable)*0.5*(1+tanh((v(F6,VSS)-0.9)/0.05))
.ends idac_fine_model
