Design review
=============

The plan was reviewed before design by working concrete cases through it. Each finding below is given with its
failing case, its severity, the fix carried by the design, and the test or run that covers it. A finding whose
covering run does not exist yet is marked open, and the run it waits for stands in the pending list.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - SLEEP from a fabric register moves 0.3 to 0.8 ns after CLK rises. As a plain level it turns the footers
       off in the middle of a read, and falling while CLK is high it makes the clock gate emit a short edge.
     - serious
     - SLEEP and TM pass a mode latch in rgs_timing that is open only while CLK is low. Footers, precharge and
       the clock gate follow the latched value.
     - The macro bench enters sleep with SLEEP rising 0.3 ns after the CLK edge of a read, whose data is then
       checked. The other edge placements (CLK rise + 2 ns, CLK fall + 0.1 ns, CLK stopped high) are open.
   * - R2
     - With SLEEP high, TM rising never reaches a register on the gated clock, and TM falling in sleep leaves the
       test inputs selected after wake.
     - serious
     - TM is latched with SLEEP on the free-running CLK and overrides SLEEP in the gate and the footers.
     - Open: the march controller is not built, so no run enters test mode.
   * - R3
     - One bit flipping against fifteen held cells gets almost no footer assist, because the held cells ground VG
       through pull-down, access device and write driver. A TM screen made of all-bit writes then passes cells
       that fail a one-bit field write.
     - serious
     - The TM footer window returns by wordline 50%, and write_time is the worse of one bit flipping against
       fifteen held and all sixteen flipping.
     - The write bench prints both patterns (t_write_one_ns, t_write_all_ns) and the far VG during the all-bit
       write. The cocotb screen of an assist-only cell is open with the controller.
   * - R4
     - A configuration of kind models runs no DRC, LVS or extraction, so the drawn slice and footer are never
       checked.
     - serious
     - rgs_column and rgs_footer each get an analog configuration of their own once drawn.
     - Open: the layouts are not drawn yet.
   * - R5
     - The first plan cost about 325 CPU minutes with faults and builds, past the CI limit on two cores.
     - serious
     - One macro bench serves function, current, sleep and wake. Access runs on its own short deck. The macro
       takes two mismatch samples, the block benches forty.
     - Every bench prints cpu_s. The README records each bench's CPU time and the CI wall time.
   * - R6
     - A free-running controller clock costs about 40 uA in sleep at ff.
     - serious
     - The controller is reset and clock-gated while the latched TM is low, and its current is added from a
       short simulation of its routed netlist.
     - Open with the controller.
   * - R7
     - The VG rail adds 17 to 28 mV at the far cell on top of the footer while a row reads.
     - serious
     - The rail is strapped in met1 and met2 to about 1 um and its resistance is in rgs_row_wires. The budget of
       30 mV holds at the far cell, rail included.
     - The snm bench prints vg_far_mv at the far cell and takes the butterfly there.
   * - R8
     - The kit's nfet mismatch carries a geometry factor, 55 mV of threshold sigma at 0.42/0.15, so a small
       sense pair would have about 87 mV of 3-sigma offset.
     - serious
     - Devices are sized with the corrected figures.
     - The sense and snm benches at 40 fixed-seed samples.
   * - R9
     - An output latch on one sense output loads it by 2 to 5 fF more than the other, a systematic offset.
     - serious
     - rgs_dout is an SR latch set from both outputs, and the sense bench carries it with the full Q load.
     - The mean offset of the sense bench over 40 samples.
   * - R10
     - Precharge returning while the far end of the wordline is still high pulls up freshly written 0 nodes
       whose footer is off, and the row flips back.
     - serious
     - The footer returns before the wordline falls, and PRE_B falls only once the far-end wordline is below
       0.2 V.
     - The macro bench at every corner. The write-bench variant with precharge 150 ps into the wordline pulse
       is open.
   * - R11
     - Q keeps its last value, so a read whose bits equal the stale Q passes even if the output never updates.
     - serious
     - Every checked read follows a read of its complement, and Q is strobed at 4.0 ns.
     - The macro bench's expected reads are tested to alternate. The deliberate test bug
       tests/faults/hold_dlat_after_wake.patch, applied to a copy by tests/faults/run_patched.sh and run on the
       macro bench at tt without mismatch, gave wake_errors = 32 (all sixteen bits of the first read after each of
       the two wakes), sleep_errors = 32 and no other wrong bit. Without it the same bench gives 0.
   * - R12
     - In a 10 us sleep VG settles only at ff, so the bench would test wake and retention from a VG near zero.
     - serious
     - The macro bench starts from the settled sleep state, a DC point with the pattern preset and gmin
       lowered, and prints every VG.
     - The macro bench prints each row's VG at the DC point, at the first wake and at the second. At tt every row
       sat at 227 mV at the DC point and at the first wake (equal, since the bench starts there), and at -82 mV at the
       second wake: turning the footers off couples VG below ground through the footer's gate overlap, and at tt the
       row's leakage does not bring it back within 10 us. In the signoff run the DC level and the first wake agree at
       every corner (tt 227, ss 293, ff 308, sf 67, fs 309 mV), and the second wake sits at -82, -144, 194, 57 and
       -75 mV. At sf the footer's off-current, not the clamp, sets VG, which stands in the pending list.
   * - m1
     - The kit's sf section is a fast nfet with a slow pfet, and fs the reverse.
     - minor
     - sf is placed at 125 C for read stability and fs at -40 C for write margin.
     - The locked corners. The crossings fs hot and sf cold are open.
   * - m2
     - A fixed threshold shift works against one data polarity only, and overriding the kit's parameter drops
       the corner's own shift.
     - minor
     - The shift is added to the kit's delvto, each polarity has its own run, and the shift is calibrated.
     - The access bench prints the calibration (cal_pos_mv, cal_neg_mv) at every corner.
   * - m3
     - Controller outputs change one clock-to-output delay after the macro samples them on the same edge.
     - minor
     - The controller runs on the falling edge of CLK.
     - Open with the controller.
   * - m4
     - With TM high from power-up the controller is never reset.
     - minor
     - TM must be low for two rising edges after power-up, the controller has an idle default, and its flags are
       forced low while TM is low.
     - Open with the controller. Until then the flags are tied low by kit tie cells.
   * - m5
     - The first current budget left out the footer gate and the full bitline swing.
     - minor
     - The rebudget in the plan, and the read wordline ends at SE.
     - active_current in the macro bench.
   * - m6
     - The wordline carries about 42 fF with its strap, not 30 fF.
     - minor
     - Drivers are sized for 45 fF.
     - The access bench on the full wordline.
   * - m7
     - A footer that turns on within 150 ps needs drivers that leak about 0.5 uA.
     - minor
     - The requirement is VG below 10 mV when the first wordline reaches 50%.
     - wake_read in the macro bench at every corner.
   * - m8
     - Q also feeds the controller, which roughly doubles its load.
     - minor
     - Every bench loads Q with a kit buffer, 40 fF of routing and a kit gate for the compare input.
     - The access bench.
   * - m9
     - A large footer leaks as much as the row's cells, so VG stalls below 0.4 V in sleep.
     - minor
     - The footer's off-current is held well below the row's cell leakage.
     - The macro bench prints every VG at the settled sleep point.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The controller's clock is enabled by the latched TM, whose latch is open while CLK is low, which is the
       active phase of a falling-edge controller. TM rising 1.0 ns before a CLK rise releases the reset and makes a
       clock edge at once, with a pulse of about 1 ns.
     - serious
     - The controller's clock enable must pass a second latch, open while CLK is high, and its reset must release at
       least half a cycle before its first edge. The rule is part of the controller's entry in the pending list.
     - Open with the controller: bist_cosim must start with TM low and raise it 1.0 ns before CLK.
   * - S2
     - A wiring slip that leaves every footer on passes every row of the specification, since sleep current at ff
       stays near 0.2 uA and retention only gets easier. A clamp that settles at 0.1 V also passes.
     - serious
     - Three rows of the project's own: write_footer_release (VG at the far cell rises at least 100 mV while all
       sixteen bits flip with the normal window), and sleep_vg_low and sleep_vg_high (every settled sleep VG within
       250 to 550 mV at ff).
     - The write and macro benches. The bound under TM waits for the controller's test mode.
   * - S3
     - Under TM the footer is back on by wordline 50%, so a TM write is about as hard as a one-bit field write, and a
       cell that only just flips passes both.
     - serious
     - Under TM the write wordline also ends earlier, 1.38 ns against 1.62 ns after the CLK edge at tt in a scratch
       deck of the timing chain.
     - Open: the short transistor run with a weakened cell that passes one-bit field writes and must fail the TM
       write needs the controller's test mode.
   * - S4
     - No input hold time is stated or exercised, and the registers sample on a gated clock that lags the pin.
     - serious
     - The pin table states a hold time of 0.3 ns. The macro bench flips A, D and WE to their complements 0.3 ns
       after every rising edge of CLK, outside the active-current window.
     - The macro bench at every corner.
