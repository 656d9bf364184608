* ------------------------------------------------------------------------------
* noise_ring.sp    running ring at forced VCTRL, kicks from an include
* ------------------------------------------------------------------------------

.param vring = 1.08
.param tref  = 3n
.param tstop = 40n
.param tstep = 8p
.option method=trap

* ------------------------------------------------------------------------------
* supplies and static inputs
* ------------------------------------------------------------------------------
Vdd    VDD    0  {vdd}
Vsel   SEL    0  0
Vselb  SELB   0  {vdd}
Voff   OFF    0  0

* The reference runs faster than 75 MHz here, only to give the replica path
* more edges to kick in one run. Each edge settles long before the next.
Vref   ref_s  0  PULSE(0 {vdd} 1n 100p 100p {tref/2-100p} {tref})
Rref   ref_s  REF 50
Xrefbuf REF OFF REF_CK REF_P REF_N REF_SYNC VDD 0 refbuf
Cref_ck REF_CK   0 50f
Csync   REF_SYNC 0 10f

* VCTRL held at the locked value, R_L returned through its own 0 V source
Vvc    VCTRL  0      {vring}
Vrun   RUN    0      {vdd}
Vrl    RL_RET 0      0
Xcd    VCTRL  RUN    VDD RL_RET vctrl_cap

* ------------------------------------------------------------------------------
* ring, restorers and detector load
* ------------------------------------------------------------------------------
Xdco   VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VREP VDD 0 dco
Xck    PH_P   PH_N   CK      CKB      VDD 0 ring_restore
Xpre   PRE_P  PRE_N  PRE_CK  PRE_CKB  VDD 0 ring_restore
Xrefr  REFR_P REFR_N REFR_CK REFR_CKB VDD 0 ring_restore
Cck    CK       0  20f

* detector at its mid trim code, for the slope at its comparator inputs
Vd0    DOFS0  0  {vdd}
Vd1    DOFS1  0  {vdd}
Vd2    DOFS2  0  {vdd}
Vd3    DOFS3  0  {vdd}
Vd4    DOFS4  0  0
Xbbpd  PRE_CK REFR_CK DOFS0 DOFS1 DOFS2 DOFS3 DOFS4 0 EARLY VDD 0 bbpd
Cearly EARLY  0  8f

.ic v(PH_P)=0 v(PH_N)=0.3
.tran {tstep} {tstop} 0 {tstep} uic

* ------------------------------------------------------------------------------
* waveforms for the noise budget
* ------------------------------------------------------------------------------
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata noise_ring.dat ck ref_ck vctrl pre_ck refr_ck pre_p pre_n ph_p ph_n xdco.d1_p xdco.d1_n refr_p refr_n xdco.r1_p xdco.r1_n ref_p xrefbuf.p_b xbbpd.data xbbpd.data_n i(vvc) i(vrl)
.endc
