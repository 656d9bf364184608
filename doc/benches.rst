=====================
MDLL bench record
=====================

1. Closed loop on transistors
=============================

1.1 Run
-------

The loop bench (``bench/mdll_bench.py loop``) first measures what the lock
needs from the blocks at the corner. The DAC currents are taken at DC at five
VCTRL values, the ring's frequency and VCTRL at eight supply currents with the
reference running, and the coarse code nearest 600 MHz at fine code 64 is taken
where the DAC current meets the ring's own current. The DOFS code comes from
the detector's skew sweep. The whole transistor deck (``bench/decks/loop.sp``)
then starts from these codes, with VCTRL preset and the first reference edge a
quarter of a reference period (3.333 ns) after the ring's eighth edge, and runs
for 48 reference cycles at a time step of at most 1/50 of a ring period. The
fine-loop filter runs from its RTL through d_cosim in Icarus, and every logic
output reaches the analog blocks through a ``sky130_fd_sc_hd__buf_1``. REF is
driven through 50 ohm with 100 ps edges and OUTCLK drives the 0.3 pF lane load.

1.2 Lock criterion
------------------

The figures are computed by ``bench/measure.py`` from the waveforms of CK
(the restored ring clock), SEL, REF_CK and the fine-code bits. Edges are the
crossings of VDD/2, interpolated between time points. The replaced edge of a
reference cycle is the first rising CK edge after SEL rises, and the replaced
cycle runs from the rising CK edge before it to the replaced edge. Its error is
its length less 1/600 MHz. The fine code of a cycle is sampled half a
reference period after the rising REF_CK edge.

``locked = 1`` when, over the last 16 complete reference cycles, all of the
following hold:

- every replaced-cycle error is at most 25 ps in magnitude,
- the mean ring period is within 0.1 % of 1/600 MHz,
- every reference cycle holds exactly eight rising CK edges, and
- every fine code lies within 3 codes of the median fine code of the window.

The settling cycle count is the first reference cycle from which every later
replaced-cycle error stays within 25 ps. The bench also prints the peak
replaced-cycle error over the window, the mean period error and the fine-code
span (largest less smallest code).

2. Review benches
=================

The short benches below cover findings of the design review. Each was run once
at the corners named, outside CI.
