* ------------------------------------------------------------------------------
* dco_ring.sp    ring frequency against DAC current, reference running
* ------------------------------------------------------------------------------

.param iring=100u
.option method=trap

* ------------------------------------------------------------------------------
* supplies and static inputs
* ------------------------------------------------------------------------------
Vdd    VDD    0  {vdd}
Vsel   SEL    0  0
Vselb  SELB   0  {vdd}
Voff   OFF    0  0

* The reference runs with SEL low, so the input stage and replicas draw their
* share of the VCTRL current as they do in the closed loop.
.param tref={1/75e6}
Vref   ref_s  0  PULSE(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
Rref   ref_s  REF 50
Xrefbuf REF OFF REF_CK REF_P REF_N REF_SYNC VDD 0 refbuf
Cref_ck REF_CK   0 50f
Csync   REF_SYNC 0 10f

* DAC stand-in and the VCTRL load as in the loop
* vctrl_cap returns to its own 0 V source, so the bench reads the R_L current.
Iring  VDD    VCTRL  {iring}
Vrun   RUN    0      {vdd}
Vrl    RL_RET 0      0
Xcd    VCTRL  RUN    VDD RL_RET vctrl_cap

* ------------------------------------------------------------------------------
* ring and restorers
* ------------------------------------------------------------------------------
Xdco   VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VREP VDD 0 dco
Xck    PH_P   PH_N   CK      CKB      VDD 0 ring_restore
Xpre   PRE_P  PRE_N  PRE_CK  PRE_CKB  VDD 0 ring_restore
Xrefr  REFR_P REFR_N REFR_CK REFR_CKB VDD 0 ring_restore

* clock net loads
Cck    CK       0  20f
Cpre   PRE_CK   0  20f
Crefr  REFR_CK  0  20f

* The start node is pushed apart from its complement, so the ring leaves the
* balanced point at once instead of waiting for numerical noise. VCTRL starts
* near mid-range, so even the lowest current settles well before 15 ns.
.ic v(PH_P)=0 v(PH_N)=0.3 v(VCTRL)=1.0

* ------------------------------------------------------------------------------
* waveforms for the bench script
* ------------------------------------------------------------------------------
* The bench script counts ring edges over whole reference periods after
* 15 ns, because every reference edge stretches the ring period around it.
.control
set num_threads=1
tran 5p 52n uic
set wr_singlescale
set wr_vecnames
wrdata dco_ring.dat ck ref_ck vctrl i(vrl)
.endc
