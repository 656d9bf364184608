* ------------------------------------------------------------------------------
* dco_ring.sp    free-running ring frequency against DAC current
* ------------------------------------------------------------------------------

.param iring=100u
.option method=trap

* ------------------------------------------------------------------------------
* supplies and static inputs
* ------------------------------------------------------------------------------
Vdd    VDD    0  {vdd}
Vsel   SEL    0  0
Vselb  SELB   0  {vdd}
Vrefp  REF_P  0  0
Vrefn  REF_N  0  {vdd}

* DAC stand-in
Iring  VDD    VCTRL  {iring}
Cd     VCTRL  0      1p

* ------------------------------------------------------------------------------
* ring and restorers
* ------------------------------------------------------------------------------
Xdco   VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VDD 0 dco
Xck    PH_P   PH_N   CK      VDD 0 ring_restore
Xpre   PRE_P  PRE_N  PRE_CK  VDD 0 ring_restore
Xrefr  REFR_P REFR_N REFR_CK VDD 0 ring_restore

* clock net loads
Cck    CK       0  20f
Cpre   PRE_CK   0  20f
Crefr  REFR_CK  0  20f

* The start node is pushed apart from its complement, so the ring leaves the
* balanced point at once instead of waiting for numerical noise. VCTRL starts
* near mid-range, so even the lowest current settles well before 15 ns.
.ic v(PH_P)=0 v(PH_N)=0.3 v(VCTRL)=1.0

* ------------------------------------------------------------------------------
* frequency over six cycles after settling
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 5p 40n uic
let vhalf = v(vdd)[0] / 2
meas tran t_first when v(ck)=vhalf rise=1 td=15n
meas tran t_last  when v(ck)=vhalf rise=7 td=15n
meas tran vctrl_avg avg v(vctrl) from=15n to=40n
let freq_mhz = 6 / (t_last - t_first) / 1e6
let vctrl_v = vctrl_avg
echo "freq_mhz = $&freq_mhz"
echo "vctrl_v = $&vctrl_v"
.endc
