March C- controller
===================

rgs_bist is the test-mode controller of the macro. It is synthesisable SystemVerilog (rtl/rgs_bist.sv), taken to
sky130_fd_sc_hd cells by the kit's stock OpenROAD flow, and placed in rgs_macro in place of the tie cells that held
the test inputs and flags low. With TM low it is held in reset with its clock gated, so it draws only leakage and
its outputs are static. With TM high the macro's input registers take TA, TD and TWE in place of A, D and WE, the
timing chain uses the short footer window, and the controller runs one word-wide March C- over the sixteen words.

Algorithm
---------

The six elements are run in order, with TD broadcast to all sixteen data bits, so every write stores a solid
background and every read compares all sixteen Q bits against one expected bit.

.. list-table::
   :header-rows: 1

   * - Element
     - Address order
     - Operations on each word
     - Cycles
   * - M0
     - up
     - w0
     - 16
   * - M1
     - up
     - r0, w1
     - 32
   * - M2
     - up
     - r1, w0
     - 32
   * - M3
     - down
     - r0, w1
     - 32
   * - M4
     - down
     - r1, w0
     - 32
   * - M5
     - up
     - r0
     - 16

One operation takes one CLK cycle, so a run is 160 cycles after entry.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - the macro's free-running clock
   * - TM
     - input
     - the macro's TM pin
   * - Q[15:0]
     - input
     - the macro's read data
   * - TA[3:0], TD, TWE
     - output
     - address, broadcast data and write enable, selected by the macro's input registers while the latched TM is
       high
   * - BIST_DONE
     - output
     - high once the last element has ended, low while the latched TM is low
   * - BIST_PASS
     - output
     - high with BIST_DONE when no read has miscompared, low otherwise and while the latched TM is low

Clocking and reset
------------------

The controller is clocked on the falling edge of CLK, so TA, TD and TWE change half a cycle away from the rising
edge at which the macro's registers sample them (5 ns of setup and of hold at 100 MHz), and Q, valid within the
4.0 ns read access, is sampled at the falling edge that follows each read.

TM passes two latches in series. The first is open while CLK is low, like the mode latch in rgs_timing, and gives
the latched TM (TML). The controller's own copy is fed from the same TM pin in the same phase, so the two agree at
every edge while TM meets its setup of 1.0 ns. The second latch is open while CLK is high and takes TML. Its output
(TMH) is both the clock enable and the active-low asynchronous reset of every register: it gates the inverted
clock (a sky130_fd_sc_hd__dlclkp on the inverted CLK), and TMH low holds every register in reset. TMH can only
change while CLK is high, so the reset never releases or asserts near a controller edge, and a TM pulse shorter
than a cycle cannot leave the registers half reset.

TM rising 1.0 ns before a CLK rise makes TML high at once and TMH high just after that rise, so the reset is
released and the gate opens 5 ns before the first controller edge, the next CLK fall. TM rising while CLK is high is
taken by the first latch at the fall and by the second at the next rise, and the first controller edge comes one
cycle later. TM falling is taken by TMH at the next CLK rise, which resets the controller and drops both flags.

The Q inputs are ANDed with TML before anything else, so the compare logic is static while TM is low and the Q
activity of normal operation costs the controller no charge. The gated Q is reduced to two bits, all sixteen high
and all sixteen low, which are registered at the falling edge that follows each read and compared with the
expected bit one cycle later. Q may arrive as late as the 4.0 ns read access, which leaves only 1.0 ns before the
falling edge, so only the AND and the two reductions lie in that path, and registering the reductions rather
than the sixteen bits keeps the controller within its 120 cells.

Sequence after entry
--------------------

The registers come out of reset in the idle default: TWE low, TA zero and TD low, which the macro takes as a read
of word 0. That read happens at the first CLK rise with TML high and is never compared. At each controller edge
the controller presents the next operation for the following CLK rise and registers the reduced Q when the
operation of the rise just past was a read. One edge later the registered bits are compared with the expected bit, and a
miscompare sets a sticky fail register. BIST_DONE rises at the edge that compares the last read of M5, and
BIST_PASS is loaded at that edge from the fail register's next value, so a miscompare in that last read still
clears it. The compare is off once BIST_DONE is high, so both flags hold until TM falls, and the controller keeps
presenting reads of word 0.

With TM rising 1.0 ns before a CLK rise at time 0, operation n (n = 1 to 160) is taken by the macro at the rise at
10n ns, the last read at 1600 ns, its reduced Q is registered at 1605 ns and compared at 1615 ns, where both flags rise
after the clock-to-output delay, the 162nd controller edge after the reset was released. Benches wait for
BIST_DONE, with a limit of 165 cycles.

Power-up
--------

TM must be low for at least two rising edges of CLK after power-up. The first low phase of CLK makes TML low and the
next rise makes TMH low, which resets every register, so the controller sits in its idle default whatever state it
powered up in. With TM high at power-up the controller runs from an arbitrary state and its flags may read high
until TM has been low for those two rising edges.

Interaction with SLEEP
----------------------

TM overrides SLEEP in the mode latch: with TM high the clock gate of the macro runs and the footers follow the
timing chain, so a March C- started while SLEEP is high runs as if SLEEP were low. When TM falls while SLEEP is
high, the macro enters sleep at the next low phase of CLK, and the next access after SLEEP falls takes A, D and WE
from the pins.

Timing constraints
------------------

The flow constrains the controller against the macro's own timing: CLK at 10 ns, outputs required 1.0 ns before
the CLK rise (setup) and held 0.3 ns after it (hold), Q arriving at most 4.0 ns and at least 1.0 ns after the CLK
rise, TM arriving 1.0 ns before the CLK rise, and a 5% derate on cell delays at both library corners.
