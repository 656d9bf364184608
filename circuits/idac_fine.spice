* ------------------------------------------------------------------------------
* idac_fine.spice    7-bit binary PMOS current DAC, fine tuning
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
* VBPF diode in the bias. F switches the cascode gate between VBPC and VDD.
.subckt idac_fine_bit F VBPF VBPC VCTRL VDD VSS weight=1

* cascode gate switch
xpass cg  F    VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives a gate only
xoff  cg  F    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l=1 keeps its leakage off the held VBPC at 125 C

* current source
xsrc  x   VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m={weight*idac_fine_scale} mult={weight*idac_fine_scale} ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as coarse
xcas  VCTRL cg x  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={weight*idac_fine_scale} mult={weight*idac_fine_scale} ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.5 splits the headroom evenly at ss -40 C

Cw_cg cg  VSS 1f $ wire load estimate
Cw_x  x   VSS {1e-15+0.2e-15*weight} $ wire load estimate

.ends idac_fine_bit

* ------------------------------------------------------------------------------
* DAC
* ------------------------------------------------------------------------------
.subckt idac_fine F0 F1 F2 F3 F4 F5 F6 EN VBPF VBPC VCTRL VDD VSS

* off-state
* EN is not used here, as in the coarse DAC. VCTRL at VDD turns every bit off.

* binary bits
xb0   F0  VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=1
xb1   F1  VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=2
xb2   F2  VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=4
xb3   F3  VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=8
xb4   F4  VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=16
xb5   F5  VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=32
xb6   F6  VBPF VBPC VCTRL VDD VSS idac_fine_bit weight=64

* bus wiring
Cw_vbpf  VBPF    VSS 20f $ wire load estimate
Cw_vbpc  VBPC    VSS 10f $ wire load estimate
Cw_vctrl VCTRL   VSS 20f $ wire load estimate

.ends idac_fine
