* ------------------------------------------------------------------------------
* edge.sp    replaced edge against the ring at the detector balance
* ------------------------------------------------------------------------------
* The bench script drives this deck through ngspice's pipe and sets the fine
* code, DOFS, DCAL and ERL_EN with alter between runs.

* With the default reltol of 1e-3 the replaced-cycle error wandered by 5 to
* 10 ps from one reference cycle to the next at a fixed code.
.option method=trap reltol=1e-4
.options klu
.param tref    = {1/75e6}
.param units   = 164
.param vctrl0  = 1.08
.param tref0   = {15/600e6}
.param trelease = {6.5/600e6}

* ------------------------------------------------------------------------------
* supplies and static controls
* ------------------------------------------------------------------------------
Vdd      VDDA     0        {vdd}
Voff     OFF      0        0
Vdiv16   DIV16    0        0
Vhold    HOLD     0        0
Vtrim0   TRIM0    0        0
Vtrim1   TRIM1    0        0
Vtrim2   TRIM2    0        {vdd}
Vdofs0   DOFS0    0        0
Vdofs1   DOFS1    0        0
Vdofs2   DOFS2    0        0
Vdofs3   DOFS3    0        0
Vdofs4   DOFS4    0        0
Vdcal    DCAL     0        0
Vf0      F0       0        0
Vf1      F1       0        0
Vf2      F2       0        0
Vf3      F3       0        0
Vf4      F4       0        0
Vf5      F5       0        0
Vf6      F6       0        0

* erl and div_select leave reset half a ring period before the seventh edge,
* so the fifteenth edge is the first replaced one
Vrstb    rstb_s   0        PULSE(0 {vdd} {trelease} 100p 100p 1 2)
Verl     erl_s    0        PULSE(0 {vdd} {trelease} 100p 100p 1 2)
Rrstb    rstb_s   RSTB     1k
Ren      erl_s    ERL_EN   1k
Crstb    RSTB     0        5f
Cen      ERL_EN   0        5f

* ------------------------------------------------------------------------------
* ring supply
* ------------------------------------------------------------------------------
* The held coarse code is one copy of the coarse unit, which is exact for the
* schematic, and the fine DAC is the real one. Vcoarse and Vfine read the DAC
* currents for the operating-point runs.
Xbias    VDDA HOLD VDDA TRIM0 TRIM1 TRIM2 VBP VBPC VBPF VDDA 0 bias
Xcoarse  VDDA VBP VBPC coarse_out VDDA 0 idac_coarse_unit units={units}
Xfine    F0 F1 F2 F3 F4 F5 F6 VREP VBPF VBPC fine_out VDDA 0 idac_fine
Vcoarse  coarse_out VCTRL  0
Vfine    fine_out   VCTRL  0
Xcd      VCTRL VDDA VDDA 0 vctrl_cap

* VCTRL is pinned until the first replaced edge, so that the ring's start and
* its first wait for the reference leave no charge on it. The script sets the
* level from the earlier runs and opens Rpin once that edge has passed.
Vpin     pin      0        {vctrl0}
Rpin     pin      VCTRL    1e12

* ------------------------------------------------------------------------------
* reference through 50 ohm, 100 ps edges
* ------------------------------------------------------------------------------
Vref     ref_s    0        PULSE(0 {vdd} {tref0} 100p 100p {tref/2-100p} {tref})
Rref     ref_s    REF      50
Cpad     REF      0        50f

* ------------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------------
Xrefbuf  REF OFF REF_CK REF_P REF_N REF_SYNC VDDA 0 refbuf
Csync    REF_SYNC 0        10f
Cref_ck  REF_CK   0        50f

Xdco     VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VREP VDDA 0 dco
Xrck     PH_P   PH_N   CK      CKB      VDDA 0 ring_restore
Xrpre    PRE_P  PRE_N  PRE_CK  PRE_CKB  VDDA 0 ring_restore
Xrref    REFR_P REFR_N REFR_CK REFR_CKB VDDA 0 ring_restore

Xdiv     CK RSTB DIV16 COUNT VDDA 0 div_select
Xerl     COUNT CKB PRE_CK PRE_CKB REFR_CK REFR_CKB ERL_EN OFF SEL SELB VDDA 0 erl
Xbbpd    PRE_CK REFR_CK DOFS0 DOFS1 DOFS2 DOFS3 DOFS4 DCAL EARLY VDDA 0 bbpd
Cearly   EARLY    0        5f
Xout     CK VDDA OUTCLK VDDA 0 outbuf
Clane    OUTCLK   0        0.3p

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* Every ring node starts at a rail, one stage out of step, as in the loop deck.
.ic v(VCTRL)={vctrl0} v(PH_P)=0 v(PH_N)={vctrl0}
.ic v(xdco.d1_p)=0 v(xdco.d1_n)={vctrl0} v(PRE_P)={vctrl0} v(PRE_N)=0
