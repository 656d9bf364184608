* ------------------------------------------------------------------------------
* refbuf_model.spice    behavioural stand-in for the reference buffer
* ------------------------------------------------------------------------------
.subckt refbuf_model REF OFF REF_CK REF_P REF_N REF_SYNC VSUP VSS
Rsupply VSUP   supply 1
Bon     enable     VSS V = 0.5*(1-tanh((v(OFF,VSS)-0.9)/0.05))
Bin     level  VSS V = 0.5*(1+tanh((v(REF,VSS)-0.9)/0.05))
Bck     ck_d   VSS V = v(supply,VSS)*v(level)*v(enable)
Bp      p_d    VSS V = v(supply,VSS)*v(level)*v(enable)
Bn      n_d    VSS V = v(supply,VSS)*(1-v(level)*v(enable))
Bsync   sync_d VSS V = v(supply,VSS)*v(level)
Rck     ck_d   REF_CK   1k
Rp      p_d    REF_P    1k
Rn      n_d    REF_N    1k
Rsync   sync_d REF_SYNC 1k
Cck     REF_CK   VSS 20f
Cp      REF_P    VSS 20f
Cn      REF_N    VSS 20f
Csync   REF_SYNC VSS 20f
Cin     REF      VSS 5f
.ends refbuf_model
