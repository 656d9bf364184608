* ------------------------------------------------------------------------------
* idac_fine.spice    7-bit binary PMOS current-steering DAC, fine tuning
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Scaling
* ------------------------------------------------------------------------------
* idac_fine_scale multiplies the device count of every bit, so the LSB scales
* with it at fixed VBPF. At scale 1 the LSB is one w=1 l=1 device, 1/300 of the
* VBPF reference current (34 nA at tt, TRIM = 4). Scale 2 gives 67 nA, a fine
* range of about 2.4 coarse units, because R_L raised the conductance that the
* DACs drive.
.param idac_fine_scale = 2

* ------------------------------------------------------------------------------
* Bit cell
* ------------------------------------------------------------------------------
* Source and cascode are LSB devices in parallel (m = weight), matching the
* VBPF diode in the bias. Both gates stay on their bias at every code, and F
* steers the cascode's current either into VCTRL or into DUMP. Switching the
* cascode gates instead kicked VBPC, which every coarse unit shares.
.subckt idac_fine_bit F DUMP VBPF VBPC VCTRL VDD VSS weight=1

* steering switches
* The DUMP switch takes F straight from the driver and the VCTRL switch its
* local inverse, so both are briefly on at a falling F and the cascode drain is
* never left open. The top bits get parallel switches, so no switch carries
* more than 16 LSB and the carry keeps its weight near the headroom limit.
xinvp fb  F    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l=0.5 cuts its leakage at 125 C to a tenth
xinvn fb  F    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l=0.5 cuts its leakage at 125 C to a tenth
xon   VCTRL fb y    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m={max(1,weight/16)} mult={max(1,weight/16)} ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 mV at 16 LSB at ss_hot, 45 mV at ff_cold
xoff  DUMP  F  y    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m={max(1,weight/16)} mult={max(1,weight/16)} ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xon

* current source
xsrc  x   VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m={weight*idac_fine_scale} mult={weight*idac_fine_scale}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as coarse
xcas  y   VBPC x   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={weight*idac_fine_scale} mult={weight*idac_fine_scale}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.5 splits the headroom evenly at ss -40 C

Cw_fb fb  VSS 1f $ wire load estimate
Cw_x  x   VSS {1e-15+0.2e-15*weight} $ wire load estimate
Cw_y  y   VSS {1e-15+0.2e-15*weight} $ wire load estimate

.ends idac_fine_bit

* ------------------------------------------------------------------------------
* DAC
* ------------------------------------------------------------------------------
.subckt idac_fine F0 F1 F2 F3 F4 F5 F6 DUMP VBPF VBPC VCTRL VDD VSS

* dump
* The unused share of the 127 LSB goes to DUMP, which the dco's replica supply
* VREP holds within a few mV of VCTRL. A carry then moves no steered cascode
* drain, and no charge from the cells' drains reaches VCTRL. With a diode
* dump, whose voltage follows the dumped current and not VCTRL, the 31/32
* carry kicked VCTRL by 4.5 mV at ss_hot. In the off-state VREP follows VCTRL
* up towards VDD; the off-state current has not been measured.

* binary bits
xb0   F0  DUMP VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=1
xb1   F1  DUMP VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=2
xb2   F2  DUMP VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=4
xb3   F3  DUMP VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=8
xb4   F4  DUMP VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=16
xb5   F5  DUMP VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=32
xb6   F6  DUMP VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=64

* bus wiring
Cw_dump  DUMP    VSS 10f $ wire load estimate, run to the dco
Cw_vbpf  VBPF    VSS 20f $ wire load estimate
Cw_vbpc  VBPC    VSS 10f $ wire load estimate
Cw_vctrl VCTRL   VSS 20f $ wire load estimate

.ends idac_fine
