* ------------------------------------------------------------------------------
* erl_timing.sp    edge replacement on the real ring
* ------------------------------------------------------------------------------
* The bench script sets the ring's lateness by the time of the first reference
* edge (tref0). With rset at 1 ohm VCTRL is forced to vctrl0 for the ring's
* f(V) and I(V), and with rset open the bench current iring feeds VCTRL.

.option method=trap
.param tref    = {1/75e6}
.param iring   = 100u
.param vctrl0  = 1.1
.param rset    = 1e12
.param tref0   = 10n
.param t_en    = 3n
.param tstep   = 26p
.param tstop   = 40n

* ------------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------------
Vdd      VDDA     0        {vdd}
Vdiv     VDD_DIV  0        {vdd}
Verl     VDD_ERL  0        {vdd}
Voff     OFF      0        0
Vdiv16   DIV16    0        0
Vdofs    dofs_hi  0        {vdd}

* RSTB and ERL_EN rise together while the ring runs free
Ven      en_s     0        PWL(0 0 {t_en} 0 {t_en+100p} {vdd})
Rrstb    en_s     RSTB     1k
Ren      en_s     ERL_EN   1k
Crstb    RSTB     0        5f
Cen      ERL_EN   0        5f

* ------------------------------------------------------------------------------
* VCTRL
* ------------------------------------------------------------------------------
* Cd stands for the loop's C_V. It is made large so that a held reference
* period moves VCTRL by tens of mV only.
Iring    VDDA     VCTRL    {iring}
Vset     vset     0        {vctrl0}
Rset     vset     VCTRL    {rset}
Cd       VCTRL    0        20p

* ------------------------------------------------------------------------------
* reference through 50 ohm, 100 ps edges, low until tref0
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

Xdiv     CK RSTB DIV16 COUNT VDD_DIV 0 div_select
Xerl     COUNT CKB PRE_CK PRE_CKB REFR_CK REFR_CKB ERL_EN OFF SEL SELB VDD_ERL 0 erl
Xbbpd    PRE_CK REFR_CK 0 0 0 0 dofs_hi 0 EARLY VDDA 0 bbpd
Cearly   EARLY    0        5f

* outbuf input and the CK run
Cck      CK       0        10f

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.ic v(VCTRL)={vctrl0} v(PH_P)=0
.tran {tstep} {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata erl_timing.dat ck pre_ck refr_ck sel selb count pre_p refr_p ph_p vctrl ref_ck i(vset) i(vdiv) i(verl)
.endc
