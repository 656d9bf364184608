* ------------------------------------------------------------------------------
* idac_coarse.spice    thermometer PMOS current DAC, coarse tuning
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Scaling
* ------------------------------------------------------------------------------
* idac_coarse_scale multiplies the source and cascode width of every unit, so
* every unit current scales with it at fixed VBP. At scale 1 a unit is I0/2 of
* the bias core (5.1 uA at tt). With R_L on VCTRL the locked supply current is
* about 0.6 mA at tt, of which the ring takes a sixth, so the band needs about
* 0.45 mA across the 127 units (scale 0.69, 3.5 uA a unit). The static unit
* idac_coarse_static_units units wide sets the bottom of the coarse range.
.param idac_coarse_scale        = 0.69
.param idac_coarse_static_units = 111

* ------------------------------------------------------------------------------
* Unit cell
* ------------------------------------------------------------------------------
* Source and cascode are the devices the bias mirrors from, so VBP and VBPC set
* density and source Vds directly. T switches the cascode gate between VBPC
* and VDD, which keeps a series switch out of the output headroom.
.subckt idac_coarse_unit T VBP VBPC VCTRL VDD VSS units=1

* cascode gate switch
xpass cg  T    VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives a gate only
xoff  cg  T    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l=1 keeps its leakage off the held VBPC at 125 C

* current source
xsrc  x   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w={40*idac_coarse_scale} l=1 m={units} mult={units}
+ ad={11.6*idac_coarse_scale} as={11.6*idac_coarse_scale} pd={80*idac_coarse_scale+0.58} ps={80*idac_coarse_scale+0.58} $ low density, Vdsat near 70 mV
* The cascode is kept small (two fingers around one drain) because its drain
* capacitance sits on VCTRL 157 times over.
xcas  VCTRL cg x   VDD sky130_fd_pr__pfet_01v8 w={10*idac_coarse_scale} l=0.25 nf=2 m={units} mult={units}
+ ad={1.45*idac_coarse_scale} as={2.9*idac_coarse_scale} pd={10*idac_coarse_scale+0.58} ps={20*idac_coarse_scale+1.16}

Cw_cg cg  VSS 2f $ wire load estimate
Cw_x  x   VSS 3f $ wire load estimate

.ends idac_coarse_unit

* ------------------------------------------------------------------------------
* DAC
* ------------------------------------------------------------------------------
* An instance of this subckt has 133 nodes. On lines that long, ngspice 45
* replaces a node whose name equals a .param name (vdd, for one) with that
* parameter, so the instance must not use such names for its nets.

.subckt idac_coarse
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79
+ T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95
+ T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111
+ T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126
+ EN VBP VBPC VCTRL VDD VSS

* off-state
* EN is not used here. In the off-state VCTRL is pulled to VDD, so every unit
* has no drain voltage and carries no current. The cascode gates stay on the
* held VBPC, because lifting them to VDD would dump their charge into VBPC when
* EN rises.

* static unit
xstatic VDD VBP VBPC VCTRL VDD VSS idac_coarse_unit units={idac_coarse_static_units}

* thermometer units
xu0   T0   VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu1   T1   VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu2   T2   VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu3   T3   VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu4   T4   VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu5   T5   VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu6   T6   VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu7   T7   VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu8   T8   VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu9   T9   VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu10  T10  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu11  T11  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu12  T12  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu13  T13  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu14  T14  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu15  T15  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu16  T16  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu17  T17  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu18  T18  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu19  T19  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu20  T20  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu21  T21  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu22  T22  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu23  T23  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu24  T24  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu25  T25  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu26  T26  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu27  T27  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu28  T28  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu29  T29  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu30  T30  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu31  T31  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu32  T32  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu33  T33  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu34  T34  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu35  T35  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu36  T36  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu37  T37  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu38  T38  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu39  T39  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu40  T40  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu41  T41  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu42  T42  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu43  T43  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu44  T44  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu45  T45  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu46  T46  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu47  T47  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu48  T48  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu49  T49  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu50  T50  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu51  T51  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu52  T52  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu53  T53  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu54  T54  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu55  T55  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu56  T56  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu57  T57  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu58  T58  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu59  T59  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu60  T60  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu61  T61  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu62  T62  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu63  T63  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu64  T64  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu65  T65  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu66  T66  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu67  T67  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu68  T68  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu69  T69  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu70  T70  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu71  T71  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu72  T72  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu73  T73  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu74  T74  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu75  T75  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu76  T76  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu77  T77  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu78  T78  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu79  T79  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu80  T80  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu81  T81  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu82  T82  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu83  T83  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu84  T84  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu85  T85  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu86  T86  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu87  T87  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu88  T88  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu89  T89  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu90  T90  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu91  T91  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu92  T92  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu93  T93  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu94  T94  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu95  T95  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu96  T96  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu97  T97  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu98  T98  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu99  T99  VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu100 T100 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu101 T101 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu102 T102 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu103 T103 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu104 T104 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu105 T105 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu106 T106 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu107 T107 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu108 T108 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu109 T109 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu110 T110 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu111 T111 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu112 T112 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu113 T113 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu114 T114 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu115 T115 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu116 T116 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu117 T117 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu118 T118 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu119 T119 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu120 T120 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu121 T121 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu122 T122 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu123 T123 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu124 T124 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu125 T125 VBP VBPC VCTRL VDD VSS idac_coarse_unit
xu126 T126 VBP VBPC VCTRL VDD VSS idac_coarse_unit

* bus wiring
Cw_vbp   VBP   VSS 100f $ wire load estimate
Cw_vbpc  VBPC  VSS 100f $ wire load estimate
Cw_vctrl VCTRL VSS 150f $ wire load estimate, bus across 128 units

.ends idac_coarse
