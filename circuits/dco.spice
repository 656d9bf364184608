* ------------------------------------------------------------------------------
* dco.spice        ring oscillator with edge mux on VCTRL
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* delay inverter
* ------------------------------------------------------------------------------
.subckt dco_inv IN OUT VCTRL VSS
XMP     OUT    IN     VCTRL  VCTRL  sky130_fd_pr__pfet_01v8_lvt w=3.36  l=0.35  ad=0.9744  as=0.9744  pd=7.3     ps=7.3     $ LVT at its minimum length, twice the n width
XMN     OUT    IN     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94    $ twice the first cut, so the drawn ring clears 675 MHz at ss_hot
.ends dco_inv

* ------------------------------------------------------------------------------
* keeper latch
* ------------------------------------------------------------------------------
.subckt dco_latch A B VCTRL VSS
XMPA    A      B      VCTRL  VCTRL  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35  ad=0.4872  as=0.4872  pd=3.94    ps=3.94    $ half the delay inverter, keeps the rails apart
XMNA    A      B      VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMPB    B      A      VCTRL  VCTRL  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35  ad=0.4872  as=0.4872  pd=3.94    ps=3.94
XMNB    B      A      VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
.ends dco_latch

* ------------------------------------------------------------------------------
* clocked inverter
* ------------------------------------------------------------------------------
* Enable devices sit next to the output, so the output sees the same two enable
* drains whether the half is on or off, and the data devices' inner nodes stay
* behind the enables when the half is off. Each inner node is also driven to
* the output level that IN calls for, so a half that is enabled shares no
* charge with the output. Left floating at the other rail, they pulled the
* output towards the next edge for about 0.5 ns after SEL switched, and the
* replaced edge came 36 ps early at ss_hot with SEL 0.1 ns ahead.
.subckt dco_cinv IN OUT EN ENB VCTRL VSS
XMPD    PM     IN     VCTRL  VCTRL  sky130_fd_pr__pfet_01v8_lvt w=3.36  l=0.35  ad=0.9744  as=0.9744  pd=7.3     ps=7.3     $ same as the delay inverter, equal input load
XMPE    OUT    ENB    PM     VCTRL  sky130_fd_pr__pfet_01v8_lvt w=6.72  l=0.35  ad=1.9488  as=1.9488  pd=14.02   ps=14.02   $ twice the data device to offset the stack
XMNE    OUT    EN     NM     VSS    sky130_fd_pr__nfet_01v8_lvt w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3     ps=7.3
XMND    NM     IN     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94
XMPS    NM     IN     VCTRL  VCTRL  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ sets NM high while IN is low, a few fF in well under 1 ns
XMNS    PM     IN     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ sets PM low while IN is high
.ends dco_cinv

* ------------------------------------------------------------------------------
* delay stage
* ------------------------------------------------------------------------------
.subckt dco_stage INP INN OUTP OUTN VCTRL VSS
Xip INP OUTN VCTRL VSS dco_inv
Xin INN OUTP VCTRL VSS dco_inv
Xkeep OUTP OUTN VCTRL VSS dco_latch
.ends dco_stage

* ------------------------------------------------------------------------------
* edge mux
* ------------------------------------------------------------------------------
* Inputs A pass with SEL low, inputs B with SEL high. Both halves stay wired to
* the output, so the load on the ring does not depend on SEL.
.subckt dco_mux AP AN BP BN SEL SELB OUTP OUTN VCTRL VSS
Xap AP OUTN SELB SEL VCTRL VSS dco_cinv
Xan AN OUTP SELB SEL VCTRL VSS dco_cinv
Xbp BP OUTN SEL SELB VCTRL VSS dco_cinv
Xbn BN OUTP SEL SELB VCTRL VSS dco_cinv
Xkeep OUTP OUTN VCTRL VSS dco_latch
.ends dco_mux

* ------------------------------------------------------------------------------
* reference input stage
* ------------------------------------------------------------------------------
* Copy of the mux with one half always on and the other always off, so the
* replica chain starts from the same output drive and load as the ring.
.subckt dco_input INP INN OUTP OUTN VCTRL VDD VSS
Xonp INP OUTN VDD VSS VCTRL VSS dco_cinv
Xonn INN OUTP VDD VSS VCTRL VSS dco_cinv
Xoffp VSS OUTN VSS VDD VCTRL VSS dco_cinv
Xoffn VSS OUTP VSS VDD VCTRL VSS dco_cinv
Xkeep OUTP OUTN VCTRL VSS dco_latch
.ends dco_input

* ------------------------------------------------------------------------------
* replica supply
* ------------------------------------------------------------------------------
* A unity-gain regulator holds VREP at VCTRL, and VCTRL only sees a gate. The
* pass device is the second stage of a Miller amplifier. Cc keeps the 10 pF
* from ringing and sets a settling time constant of 30 to 50 ns, so VREP
* follows VCTRL's mean and not the ring's ripple. VREP follows VCTRL up to VDD
* in the off-state, and only the bleed brings it down after a wake. The fine
* DAC's dump on VREP holds VBPC off its level until it has, so the bleed is
* three times what the regulator itself needs.
.subckt dco_vrep VCTRL VREP VDD VSS

* bias
XMPR    PB     PB     VDD    VDD    sky130_fd_pr__pfet_01v8 w=2     l=1     ad=0.58    as=0.58    pd=4.58    ps=4.58    m=2 mult=2
XRB     PB     VSS    VSS    sky130_fd_pr__res_xhigh_po w=0.69 l=45 $ about 130 kohm, 5 uA at tt
XMPN    NB     PB     VDD    VDD    sky130_fd_pr__pfet_01v8 w=2     l=1     ad=0.58    as=0.58    pd=4.58    ps=4.58
XMNR    NB     NB     VSS    VSS    sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29    as=0.29    pd=2.58    ps=2.58

* error amplifier
XMNT    TAIL   NB     VSS    VSS    sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29    as=0.29    pd=2.58    ps=2.58    m=8 mult=8 $ 20 uA
XMN1    DA     VREP   TAIL   VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58    $ area for offset, tail kept above 0.3 V
XMN2    G      VCTRL  TAIL   VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58
XMPL1   DA     DA     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5   ad=1.16    as=1.16    pd=8.58    ps=8.58
XMPL2   G      DA     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5   ad=1.16    as=1.16    pd=8.58    ps=8.58

* pass device and bleed
XMPP    VREP   G      VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5   ad=1.16    as=1.16    pd=8.58    ps=8.58    m=20 mult=20 $ twenty loads, so the replica's current moves G less and VREP sits nearer VCTRL
XMNB    VREP   NB     VSS    VSS    sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29    as=0.29    pd=2.58    ps=2.58    m=102 mult=102 $ 255 uA, gm of the pass device sets the second pole

* compensation and reservoir
XCC     G      VREP   sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2.0 pF
XCR     VREP   VSS    sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=5 mult=5 $ 10 pF, holds the dip of a reference edge near 9 mV

.ends dco_vrep

* ------------------------------------------------------------------------------
* dco
* ------------------------------------------------------------------------------
.subckt dco VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VREP VDD VSS

* ring
Xmux  PRE_P PRE_N REFR_P REFR_N SEL SELB PH_P PH_N VCTRL VSS dco_mux
Xd1   PH_P PH_N D1_P D1_N VCTRL VSS dco_stage
* Stage 2 is wired crossed to close the loop with an odd count of inversions.
Xd2   D1_N D1_P PRE_P PRE_N VCTRL VSS dco_stage

* replica chain
* Two inverters bring the reference pair to the ring's swing ahead of the input
* stage, so that it is driven as the mux is. Driven at 1.8 V, its pull-downs are
* overdriven and its pull-ups turn on late, which skews the pair at the mux.
* The whole chain runs on VREP, so its charge at each reference edge is not
* taken from VCTRL. VREP is also the fine DAC's dump.
Xvrep VCTRL VREP VDD VSS dco_vrep
Xvp   REF_N REFV_P VREP VSS dco_inv $ ring inverter, same gate area as an input stage data pair
Xvn   REF_P REFV_N VREP VSS dco_inv
Xin   REFV_P REFV_N RIN_P RIN_N VREP VDD VSS dco_input
Xr1   RIN_P RIN_N R1_P R1_N VREP VSS dco_stage
Xr2   R1_P R1_N REFR_P REFR_N VREP VSS dco_stage

* tap loads
* Stage outputs without an outside restorer get a real one here, so every stage
* sees exactly one restorer input.
* REFV_P/REFV_N get none, because a dummy there costs VREP charge and does not
* improve the match at the mux.
Xtd1  D1_P  D1_N  DUM_D1 DUM_D1B VDD VSS ring_restore
Xtin  RIN_P RIN_N DUM_IN DUM_INB VDD VSS ring_restore
Xtr1  R1_P  R1_N  DUM_R1 DUM_R1B VDD VSS ring_restore
.ends dco
