=======================
MDLL logic and registers
=======================

1. Logic
========

The logic (``rtl/mdll_logic.sv``) runs on three clocks. REF_SYNC, the ungated
reference, clocks only the START synchroniser and the OFF flop. REF_CK, the
reference gated by OFF, clocks the sequencer, the calibration, the fine filter,
lock detect and the register block. COUNT, the ring divided by 8 (or 16),
clocks only the edge counter of the frequency counter. RSTN resets every flop
asynchronously and is released in each domain by its own two-flop reset
synchroniser.

1.1 Clock-domain crossings
--------------------------

The following table lists every crossing. No other signal passes between the
domains.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Scheme
   * - START
     - pad
     - REF_SYNC
     - two flops on the rising edge (start_sync); the first flop also feeds
       the OFF flop on the falling edge, half a period later
   * - START
     - pad
     - REF_CK (falling edge)
     - one flop on the falling REF_CK edge, used on the next rising edge, so
       the filter freezes on the first decision after START falls
   * - start_sync, OFF
     - REF_SYNC
     - REF_CK
     - none needed, because REF_CK is REF_SYNC gated by OFF, so both are the
       same clock
   * - off_ready
     - REF_CK
     - REF_SYNC (falling edge)
     - same clock, half a period of timing
   * - counter gate
     - REF_CK
     - COUNT
     - two-flop synchroniser
   * - counter running
     - COUNT
     - REF_CK
     - two-flop synchroniser, used as the acknowledge of the gate
   * - counter value (13 bits)
     - COUNT
     - REF_CK
     - read only after the acknowledge has been seen to rise and to fall
       again, so every bit is static when it is taken
   * - EARLY
     - detector
     - REF_CK
     - valid 1.5 ns after the rising REF_CK edge and held until the next, so
       it is timed as an input with that delay

1.2 Sequence
------------

After reset OFF is high, so the ring, the divider and the DACs are off.
While OFF is high, refbuf holds the reference away from the ring and stops
REF_CK, erl raises SEL in the next low phase of PRE_CK, whatever ERL_EN and
COUNT are, so the ring stops at its next own rising edge and waits at the mux,
and the divider is held in its static reset (RSTB is the inverse of OFF). That
reset holds the state ahead of a replaced edge with COUNT low, so the first CK
edge after RSTB rises counts like a replaced edge.

A rising START raises EN and RUN at once through gates, and the first falling
REF_SYNC edge after the first START flop has taken it lowers OFF while REF is
low. At power-up ERL_EN is still low then, so erl clears SEL at once and the
ring starts from its own feedback. The hold switch closes 32 REF_CK cycles
after start_sync rises, and that count restarts at every rising start_sync.
After reset the first calibration starts once the switch has been closed for
384 cycles (BIAS_SETTLE, 5.1 us). The supply ramp leaves the held bias nodes
at VDD, and they slew down through the bias's 2 x I0 branch into the DAC
gates and their MIMs, so the DAC current comes within 0.2 % of its final
value 2.9 us after EN rises at tt and 4.2 us at ss, 1.71 V, 125 C, the
slowest of the sign-off corners and of the crossings run (ss and tt at
-40 C, ff at 125 C; pinned-VCTRL schematic run of the bias and both DACs,
MDLL design failures log, section 35). Every offset decision is then taken
with the DACs biased and the replica path passing the reference. A START
that falls before then opens the switch again, and the count starts again
when it closes. Later calibrations start from the running loop and do not
wait.

The calibration runs in this order, with ERL_EN low and the ring running free
except during the first step:

1. Detector offset, with DCAL high: a binary search over DOFS, 32 decisions
   for each bit after 4 cycles of settling, keeping a bit that leaves a
   majority of EARLY decisions.
2. Band search at TRIM 4 and fine code 64: a binary search over the coarse
   code, one count over 256 reference cycles for each bit after 16 cycles of
   settling, keeping a trial band whose count is below 256. The band found
   and the band above it are counted again, and the band nearer the target of
   a pair that brackets it is taken. A pair that does not bracket the target
   is walked towards it by up to 3 bands, because a count can differ from the
   one before by one. A search that finds no bracketing pair fails.
3. Gain trim at the band of step 2: a binary search over TRIM, counting at
   fine codes 0 and 127 over 1024 reference cycles each. The difference,
   multiplied by GAIN_RATIO / 16, is the locked step, and a trial whose locked
   step is not above GAIN_TARGET is kept.
4. Band search again, as in step 2, at the trimmed TRIM.

The fine filter is then loaded with code 64 and the loop is closed from a
ring started again by the reference. With start_sync high the sequencer
requests ERL_EN and a restart in the same cycle, so ERL_EN rises on the
falling REF_CK edge on which OFF rises for one reference period. OFF stops the
ring as above, and ERL_EN is already high when OFF falls, so SEL stays high
until the next reference edge. That edge launches the ring, and the divider
replaces the 8th CK edge after it. With start_sync low there is no restart,
and ERL_EN is requested once start_sync is high. The filter stays frozen for 8
cycles after the request. OUT_EN follows. Lock detect counts only while the
filter runs.

FAST bypasses the bias's VBP noise filter. It is high from reset, through
every calibration and band search, and for 64 REF_CK cycles after ERL_EN is
requested on closing the loop from a calibration. It falls at every off-state
entry and stays low through a wake, because the held VBP needs no settling,
so a calibration interrupted by START is followed by a closed loop with FAST
low.

LOCK rises after 16 cycles in which the fine code stays within 3 codes of the
code that opened the window, lies between 4 and 123, and both decision signs
occur. Once LOCK is high, a fine code of 0 or 127, or 256 decisions of one sign
in a row, clears LOCK and starts a band search (step 2 alone). A loop that has
not locked after 4096 cycles starts a band search too. A band search that
returns the same band as the two returns before it sets the calibration
failure, the band of the full calibration counting as the first return, as
does a search without a bracketing pair. The logic
then stays in its failure state with ERL_EN and LOCK low until a calibration
is requested through CONTROL.

A falling START freezes the filter on the next rising REF_CK edge, clears LOCK
and gates OUT_EN at once. Once start_sync is low, a running calibration is
finished, and a hold switch that has not closed since the last wake is closed
for 4 cycles, so the bias kept through the off-state is a fresh one. The
sequencer then opens the hold switch and asks for OFF, which rises on the
next falling REF_SYNC edge. EN and RUN fall with OFF, and the ring stops as
after reset. The codes, trims and registers keep their values through the
off-state, and a wake goes straight back to the closed loop.

An off-state entered from the closed loop keeps ERL_EN high through the
off-state and the wake. OFF falls while REF is low, SEL stays high until the
next reference edge, which launches the ring, and the 8th CK edge after it is
the first replaced one. ERL_EN is requested again once start_sync is high
after the wake, and the filter stays frozen for 4 cycles after that request.
An off-state entered from any other state leaves ERL_EN low, so the ring
starts from its own feedback as OFF falls, in the low phase of the reference.

2. Registers
============

The registers are written on the rising REF_CK edge when REG_WE is high and
read combinationally on REG_RDATA from REG_ADDR. REF_CK is stopped in the
off-state, so a write while OFF is high is lost. The following table gives the
map. Access RO is read-only, RW is read and write, and W1 is a bit that acts
on a write of 1 and reads 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x0
     - CONTROL
     - [0] DIV16, [1] force coarse, [2] force fine, [3] force trim,
       [4] force DOFS, [5] recalibrate
     - 0x00
     - RW, [5] W1
     - DIV16 drives the DIV16 output. A force bit replaces the code in use by
       the value of its FORCE register. Recalibrate starts a full calibration
       from the closed loop or the failure state while START is high.
   * - 0x1
     - STATUS
     - [0] lock, [1] calibration failure, [2] FAST, [6:4] state
     - 0x04
     - RO
     - State 0 is power-up, 1 calibration, 2 closed loop, 3 calibration
       failure. Bit 0 is the lock detector's own state, which the LOCK pin
       shows gated by OFF; REF_CK stops while OFF is high, so the bit holds
       its last value through an off-state.
   * - 0x2
     - COARSE
     - [6:0]
     - 64
     - RO
     - coarse code in use
   * - 0x3
     - FINE
     - [6:0]
     - 64
     - RO
     - fine code in use
   * - 0x4
     - TRIMS
     - [7:5] TRIM, [4:0] DOFS
     - 4, 16
     - RO
     - trims in use
   * - 0x5
     - COARSE_FORCE
     - [6:0]
     - 64
     - RW
     - coarse code used while force coarse is set
   * - 0x6
     - FINE_FORCE
     - [6:0]
     - 64
     - RW
     - fine code used while force fine is set
   * - 0x7
     - TRIMS_FORCE
     - [7:5] TRIM, [4:0] DOFS
     - 4, 16
     - RW
     - trims used while force trim or force DOFS is set
   * - 0x8
     - KI
     - [3:0]
     - 8
     - RW
     - fine filter gain in sixteenths of a code a decision (4 times this
       until the first reversal)
   * - 0x9
     - GAIN_TARGET
     - [7:0]
     - 34
     - RW
     - locked count difference between fine codes 0 and 127 over 1024
       reference cycles that the gain trim aims at; 34 is about 159 kHz a code at
       75 MHz and N = 8
   * - 0xA
     - GAIN_RATIO
     - [7:0]
     - 23
     - RW
     - locked over free-running fine step (g_free / g_lock) in sixteenths;
       23 is 1.44, the dco bench's 1.46 at tt rounded down
   * - 0xB to 0xF
     - reserved
     -
     - 0x00
     - RO
     - read 0
