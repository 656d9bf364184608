* ------------------------------------------------------------------------------
* dco_model.spice    behavioural stand-in for the ring and edge mux
* ------------------------------------------------------------------------------
* Each stage pulls its node toward VCTRL or VSS through a conductance that
* grows with VCTRL, and draws its charging current from VCTRL, so the DACs
* see a ring-like load. Each stage stands for one stage of both halves, so
* its capacitance is doubled. Bring-up and two-run settling only, never in the IP.

.subckt dco_model_stage IN OUT VCTRL VSS sense=-1
.param cstage=16f vthr=0.35 gain=3.95e-5
Btarget target VSS V = v(VCTRL,VSS)*(0.5+0.5*sense*tanh((v(IN,VSS)-0.5*v(VCTRL,VSS))/0.04))
Bup     VCTRL  OUT I = gain*pow(max(v(VCTRL,VSS)-vthr,0.01),1.5)*max(v(target,VSS)-v(OUT,VSS),0)
Bdown   OUT    VSS I = gain*pow(max(v(VCTRL,VSS)-vthr,0.01),1.5)*max(v(OUT,VSS)-v(target,VSS),0)
Cnode   OUT    VSS {cstage}
Rhold   OUT    target 10meg
.ends dco_model_stage

.subckt dco_model VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VSUP VSS
Rsupply VSUP   supply 1

* The model is single-ended on the P side, and the N side is its complement.
* edge mux
Bsel    mux    VSS V = v(REFR_P,VSS)*0.5*(1+tanh((v(SEL,VSS)-0.9)/0.05)) + v(PRE_P,VSS)*0.5*(1-tanh((v(SEL,VSS)-0.9)/0.05))
Xmux    mux    PH_P  VCTRL VSS dco_model_stage sense=1

* delay stages
X1      PH_P   q     VCTRL VSS dco_model_stage
X2      q      PRE_P VCTRL VSS dco_model_stage sense=1

* reference input stage and replicas
Bin     in     VSS V = v(VCTRL,VSS)*0.5*(1+tanh((v(REF_P,VSS)-v(REF_N,VSS))/0.05))
Xin     in     i     VCTRL VSS dco_model_stage sense=1
Xr1     i      r1    VCTRL VSS dco_model_stage sense=1
Xr2     r1     REFR_P VCTRL VSS dco_model_stage sense=1

* complements
Bph_n   PH_N   VSS V = v(VCTRL,VSS)-v(PH_P,VSS)
Bpre_n  PRE_N  VSS V = v(VCTRL,VSS)-v(PRE_P,VSS)
Brefr_n REFR_N VSS V = v(VCTRL,VSS)-v(REFR_P,VSS)

* crowbar and latch current of the cross-coupled stages
Bstatic VCTRL  VSS I = 8e-5*pow(max(v(VCTRL,VSS)-0.3,0),1.5)
.ends dco_model
