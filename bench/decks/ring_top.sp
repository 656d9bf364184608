* ------------------------------------------------------------------------------
* ring_top.sp    top of the ring at the DAC headroom limit
* ------------------------------------------------------------------------------

.param vsource=4.5
.option method=trap

* ------------------------------------------------------------------------------
* supplies and select
* ------------------------------------------------------------------------------
Vdd    VDD    0  {vdd}
Vsel   SEL    0  0
Vselb  SELB   0  {vdd}

* VCTRL source
* The loop feeds VCTRL from the DAC's current into R_L and 2 pF. Its Thevenin
* form is a source behind R_L, drawn here with the kit's resistor and MIM, so
* the ring's supply ripple meets the loop's own impedance.
Vsrc   SRC    0      {vsource}
Vrl    SRC    SRCI   0
XRs    SRCI   VCTRL  0  sky130_fd_pr__res_high_po w=2.85 l=18 $ R_L of vctrl_cap
XCd    VCTRL  0      sky130_fd_pr__cap_mim_m3_1 w=31 l=31      $ 2.0 pF, as vctrl_cap

* ------------------------------------------------------------------------------
* reference, 75 MHz through 50 ohm
* ------------------------------------------------------------------------------
* With SEL low the reference only drives the replica path, which loads VREP
* as it does in lock.
Vrefp  REF_CK  0  pulse(0 {vdd} 2n 100p 100p 6.567n 13.333n)
Vrefn  REFS_N  0  pulse({vdd} 0 2n 100p 100p 6.567n 13.333n)
Rrefp  REF_CK  REF_P  50
Rrefn  REFS_N  REF_N  50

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

* The operating point is solved with these nodes held, so the regulator
* starts settled at the target and the ring leaves its balanced point at once.
.ic v(PH_P)=0 v(PH_N)=0.3 v(VCTRL)=1.30 v(VREP)=1.30

.control
set num_threads=1
tran 5p 84n
set wr_singlescale
set wr_vecnames
wrdata ring_top.dat ck ref_ck vctrl i(vrl)
.endc
