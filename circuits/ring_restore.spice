* ------------------------------------------------------------------------------
* ring_restore.spice VCTRL-swing clock to 1.8 V CMOS
* ------------------------------------------------------------------------------

.subckt ring_restore INP INN OUT OUTB VDD VSS

* level shifter
* Each pull-up has a series PMOS on the input of its own side. At a 0.8 V input
* swing it is only half off, so the pull-ups stay narrow.
XMNA    A      INP    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ input pair, sets tap load
XMNB    B      INN    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMPA    XA     B      VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ cross-coupled load
XMPB    XB     A      VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMPIA   A      INP    XA     VDD    sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ eases the fight while INP is high
XMPIB   B      INN    XB     VDD    sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* output buffers
* A falls on a rising INP, so one inverter gives the required sense. B carries an
* equal inverter, which keeps both input gates loaded the same and gives OUTB.
* Each side's pull-down is fast and its pull-up slow, so OUT rises fast on a
* rising INP and OUTB rises fast on a falling one.
XMPO    OUT    A      VDD    VDD    sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ drives a few tens of fF
XMNO    OUT    A      VSS    VSS    sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMPD    OUTB   B      VDD    VDD    sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as the OUT driver, balances A and B
XMND    OUTB   B      VSS    VSS    sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
.ends ring_restore
