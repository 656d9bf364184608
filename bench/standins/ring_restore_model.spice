* ------------------------------------------------------------------------------
* ring_restore_model.spice    behavioural stand-in for the swing restorer
* ------------------------------------------------------------------------------
.subckt ring_restore_model INP INN OUT OUTB VSUP VSS
Rsupply VSUP   supply 1
Bout    drive  VSS V = v(supply,VSS)*0.5*(1+tanh((v(INP,VSS)-v(INN,VSS))/0.05))
Rout    drive  OUT 1k
Cout    OUT    VSS 30f
Boutb   driveb VSS V = v(supply,VSS)*0.5*(1-tanh((v(INP,VSS)-v(INN,VSS))/0.05))
Routb   driveb OUTB 1k
Coutb   OUTB   VSS 30f
.ends ring_restore_model
