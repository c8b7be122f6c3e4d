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
       checked. Three short runs of the whole macro (r1_rise2, r1_fall and r1_stopped, typed out by
       tools/gen_r1_bench.py) write two complementary words, read the second and then the first, and raise SLEEP
       during that read: 2 ns after CLK rises, 0.1 ns after CLK falls, or 2 ns after a rise that CLK then holds
       for 25 ns. A write of the complement into the first word stays on the pins through four gated edges, and
       after wake both words are read again. `python3 tools/gen_r1_bench.py --schematic` writes the decks and a
       configuration that lists them, and each ran as `signoff sim build/riegroundsram_r1.toml NAME --corner tt
       --samples 0 --schematic`, on the schematic without estimated wire loads. In every run the read in flight
       completed (0 wrong bits at its 4.0 ns strobe), GCLK stayed below 0.7 mV from the CLK fall after SLEEP
       until wake, SLP rose 0.56 ns after that CLK fall (0.66 ns after SLEEP in r1_fall), and both reads after
       wake gave 0 wrong bits. At commit 9af3e90 the runs had no other wrong bit. With the reworked rgs_timing,
       rgs_clkbuf and rgs_inreg, the read of the second word in the cycle after its write first raised no
       wordline and gave 8 wrong bits in all three runs (Design failures, A read after a write that raises no
       wordline). With the read end of the wordline on d1 alone, the three runs were repeated the same way
       (`--out build/try/NAME_fix`): 0 wrong bits in every read, the read in flight included, 246, 234 and 225
       CPU s for r1_rise2, r1_fall and r1_stopped. After the longer read wordline and later DLAT (d1 and d3
       nfets at 0.75 and 0.7 um, Design failures, A wake read at the fast cold crossing), the three runs were
       repeated once more (`--out build/try/NAME`): 0 wrong bits in every read, GCLK below 0.7 mV in sleep.
   * - R2
     - With SLEEP high, TM rising never reaches a register on the gated clock, and TM falling in sleep leaves the
       test inputs selected after wake.
     - serious
     - TM is latched with SLEEP on the free-running CLK and overrides SLEEP in the gate and the footers.
     - The co-simulation variant with SLEEP high from the settled sleep state (`python3 tools/gen_bist_cosim.py
       --sleep DIR`, then `signoff sim DIR/DIR.toml bist_cosim_sleep --corner tt --samples 0`, work tree, extracted slice
       and footer): TM rose 1.0 ns before a CLK rise with SLEEP high, March C- ran on the transistor macro and BIST_DONE
       and BIST_PASS were both high before TM fell. TM then fell 1.0 ns before a rise with SLEEP still high, the macro
       slept three cycles, SLEEP fell 1.0 ns before a rise, and a write of 0xFFFF to word 3 through the pins followed by
       its read gave 0 wrong bits against Q's 0x0000 from the March, with both flags low. 1,502 CPU s.
   * - R3
     - One bit flipping against fifteen held cells gets almost no footer assist, because the held cells ground VG
       through pull-down, access device and write driver. A TM screen made of all-bit writes then passes cells
       that fail a one-bit field write.
     - serious
     - The TM footer window returns by wordline 50%, and write_time is the worse of one bit flipping against
       fifteen held and all sixteen flipping.
     - The write bench prints both patterns (t_write_one_ns, t_write_all_ns) and the far VG during the all-bit
       write. The cocotb bench (bist_model) models a cell whose writes succeed in the field window and fail under TM,
       from the model's own write limits at each corner (rgs.model.assist_only_shift_mv: 391.5, 454.1, 267.6, 393.6 and
       308.3 mV on both access devices at tt, ss, ff, sf and fs), shows a one-bit field write of it succeeding with TM
       low, and the controller flags it at every corner (failures 0, `signoff sim` of a copy of the configuration, bench
       bist_model, work tree). The transistor run of such a cell is S3.
   * - R4
     - A configuration of kind models runs no DRC, LVS or extraction, so the drawn slice and footer are never
       checked.
     - serious
     - rgs_column and rgs_footer each get an analog configuration of their own once drawn.
     - signoff/rgs_column.toml and signoff/rgs_footer.toml run DRC in Magic's full rules and the kit's KLayout
       deck, LVS and capacitance extraction on the drawn blocks (`signoff run` on each, in the README's results);
       the macro configuration takes both extractions through their layout keys.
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
     - The macro bench's command adds the controller's current from a short run of its routed netlist on kit cells
       (build/bist_flow/flow/rgs_bist.spice, typed out from the flow's netlist by tools/verilog_to_spice.py) at the
       same corner, with TM low and CLK running, Q toggling as in the active window and static for sleep, and
       prints it apart (i_bist_active_ua, i_bist_sleep_ua). In the clean-clone run of d8f9afb the controller's
       cells, without their net capacitance, drew 2.65 uA at tt and 3.49 uA at ff in sleep, so the sleep current at
       ff meets 5 uA (3.80 uA) but not the 2 uA stretch, and the controller is seven times its 0.5 uA budget
       (Design failures, The controller's share of the sleep current).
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
     - The macro bench at every corner. The write bench's variant write_r10 forces PRE_B low and releases WEN
       150 ps after the far-end wordline reaches half supply (placed within 1.6 ps). On the extracted slice and
       footer it gives flipped_bits 17 at ss and 1 at ff. At ss none of the sixteen bits of the all-flip write
       and not the far bit of the first one-bit write reach their written level. At ff the far bit of that
       one-bit write does not, and the all-flip write completes and holds. No written cell flips back at
       either corner, so an early precharge cuts the write short rather than undoing it. Run: `signoff sim`
       of a copy of signoff/riegroundsram.toml in build/ that adds benches/write_r10.sp as bench write_r10,
       with `--corner ss --samples 0` and `--corner ff --samples 0` (160 CPU s each).
   * - R11
     - Q keeps its last value, so a read whose bits equal the stale Q passes even if the output never updates.
     - serious
     - Every checked read follows a read of its complement, and Q is strobed at 4.0 ns.
     - The macro bench's expected reads are tested to alternate. In the first cut, a deliberate test bug that
       enabled the output latches through a slow copy of SLP, applied to a copy of the core netlist and run on
       the macro bench at tt without mismatch, gave wake_errors = 32 (all sixteen bits of the first read after
       each of the two wakes), sleep_errors = 32 and no other wrong bit. Without it the same bench gives 0. That
       patch and its runner were retired when the planted faults moved into signoff's own faults check, because
       the rows it moves need the whole-macro bench at every corner.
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
       Those runs had the 10 us second sleep; since the review of the shorter second sleep, VG is sampled 1 ns
       before each SLEEP fall and the second sleep lasts 1 us.
   * - m1
     - The kit's sf section is a fast nfet with a slow pfet, and fs the reverse.
     - minor
     - sf is placed at 125 C for read stability and fs at -40 C for write margin.
     - The locked corners, and the crossings fs hot and sf cold of the sense and snm benches (Corner crossings):
       the lowest read SNM is at sf cold, 416.1 mV, 9 mV below sf hot. The same crossings of the access, write
       and footer_wake benches are open.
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
     - bist_cosim passes at tt and ss in the clean-clone run of d8f9afb (done 1 and pass 1 at both, 1,599 and
       1,649 CPU s), and in the work-tree runs before it BIST_DONE rose at 1640.3 ns and 1640.4 ns. bist_flow constrains TA, TD and TWE 1.0 ns ahead of and 0.3 ns after the CLK rise
       and Q from 1.0 to 4.0 ns after it, and gave 0 routing violations, setup slack 0.000 ns (the TM latch borrows; the
       next paths at the slow Liberty are the registered Q reduction with 0.17 ns and TWE with 0.41 ns) and hold slack 0.18 ns at the fast Liberty (`make
       controller`, work tree).
   * - m4
     - With TM high from power-up the controller is never reset.
     - minor
     - TM must be low for two rising edges after power-up, the controller has an idle default, and its flags are
       forced low while TM is low.
     - bist_reset: Icarus from an unknown state with TM high and with TM low at power-up, TM held low for two
       rising edges, then entry and exit: 0 unknown outputs and 0 raised flags over 3,520 checks (`signoff sim` of a copy
       of the configuration, bench bist_reset, work tree). Removing the address register's reset in a scratch copy gave
       2 unknown outputs.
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
     - bist_cosim starts with TM low for two rising edges and raises it 1.0 ns before the third: the
       controller's first edge follows the reset's release by 5 ns, and March C- passes at tt and ss (`signoff sim` of a copy of signoff/riegroundsram.toml, bench bist_cosim, `--corner tt,ss --samples 0`, work tree, extracted slice and footer).
   * - S2
     - A wiring slip that leaves every footer on passes every row of the specification, since sleep current at ff
       stays near 0.2 uA and retention only gets easier. A clamp that settles at 0.1 V also passes.
     - serious
     - Three rows of the project's own: write_footer_release (VG at the far cell rises at least 100 mV while all
       sixteen bits flip with the normal window), and sleep_vg_low and sleep_vg_high (every settled sleep VG within
       250 to 550 mV at ff).
     - The write and macro benches. write_footer_release alone turned out not to catch a footer left on (row W1
       below), so the write bench also prints VG at the far cell 0.4 ns after the wordline reaches half supply,
       held by the project row write_footer_hold (at least 50 mV with the normal window). Under TM the bench
       write_tm writes the whole row three times in both directions and the project rows tm_write (0 wrong bits)
       and tm_footer_on (VG there at most 40 mV) hold the short window. In the clean-clone run of d8f9afb
       (extracted slice and footer) VG 0.4 ns after the wordline was 73.4, 84.5, 98.4, 141.0 and 71.4 mV with the
       normal window and 0.5, 9.4, 0.6, 3.9 and 0.8 mV under TM at tt, ss, ff, sf and fs, with 0 wrong bits under
       TM at every corner.
   * - S3
     - Under TM the footer is back on by wordline 50%, so a TM write is about as hard as a one-bit field write, and a
       cell that only just flips passes both.
     - serious
     - Under TM the write wordline also ends earlier, 1.38 ns against 1.62 ns after the CLK edge at tt in a scratch
       deck of the timing chain.
     - Run on the schematic at tt (`python3 tools/gen_screen_bench.py build/try/screenN N`, then `signoff sim
       build/try/screenN/screenN.toml screen_field` and `screen_tm` with `--corner tt --samples 0 --schematic`):
       both access devices of the written far cell are shifted by N mV with alter. At 380 mV the one-bit field
       writes complete (0.83 and 0.85 ns from the wordline at half supply, 0 wrong bits), and the same cell never
       flips in any of the three TM writes (a wrong bit after the first and the third, the second writing the value
       it still held). At 370 mV both pass (field 0.63 ns, TM 0.66 ns), and at 388 mV and above the
       field write fails too. The TM window therefore flags a cell whose write margin is too thin for the window
       yet still passes the hardest field write. The other corners were not run.
   * - S4
     - No input hold time is stated or exercised, and the registers sample on a gated clock that lags the pin.
     - serious
     - The pin table states a hold time of 0.3 ns. The macro bench flips A, D and WE to their complements 0.3 ns
       after every rising edge of CLK, outside the active-current window.
     - The macro bench at every corner.

Repairs of the first cut
------------------------

A clean clone of the first cut was run as a new user would run it, and its netlists, decks and waveforms were
read. Each case below was found there and repaired in the second cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - CI took 314 CPU minutes on one 8-core machine of the project's kind and 188 on another, and would pass
       CI's 120 minutes on two cores. Each whole-macro run cost 1,660 to 1,900 CPU s and 2.5 GB, most of its
       setup spent expanding the kit's 48 model bins for every MOSFET instance.
     - serious
     - The levers used and what each saved are in Design failures (The cost of CI). In short: a timing chain of
       18 stages in place of 48 (214 devices to 154, and fewer edges for the simulator a cycle), an access core in
       which every slice but the far one holds only the two rows read, a power-up bench whose clock starts after
       the ramp, a thinner write bench, and merged fingers in the extracted slice and footer.
     - The CPU table of the README, from the cpu_s that every run prints. The whole of CI is still above 120 CPU
       minutes, and stands in the pending list.
   * - F2
     - active_current was 462.6 uA at tt against 300 uA, the only binding row missed.
     - serious
     - Chain retimed and trimmed, the read wordline ended at SE, the sense input pair narrowed from 4 um to 2 um,
       the output latch's DLAT-gated devices halved, the register clock loads and the GCLK driver cut. The charge
       of each block before and after is in the README.
     - The macro bench at tt (active_current), and the charge bench (then tools/gen_charge_bench.py, now rgs/charge.py) at tt before and
       after.
   * - F3
     - read_access measured the timing chain: at tt all sixteen Q bits crossed half supply within 0.03 ps, the far
       slice's bitline split was 863 mV at SE at ss against a 50 mV offset bound, and BLB fell to 0.16 V because
       the read wordline stayed on past SE.
     - serious
     - The access bench prints the far slice's split at SE with the offset against the data and the time from the
       sense decision to DLAT at every corner, and the chain was retimed from them: the read wordline ends at SE,
       SE comes 0.30 ns after WLEN at tt and 0.42 ns at ss, and DLAT 0.44 ns and 0.68 ns after SE.
     - The access bench at every corner, on the extracted slice, and the project rows read_split and
       sense_to_latch.
   * - F4
     - The access bench set only rows 14 and 15, and the write bench left fifteen cells of its far slice unset;
       at ss two cells started at the metastable point.
     - serious
     - Every cell of every bench is set. The access bench also sets its input registers, because a register left
       to the operating point made the first edge of a deck start as a write (Design failures, A first read that
       began as a write).
     - The access, write, slice_write, footer_wake and macro benches' .ic lines; the generators' tests.
   * - F5
     - The write bench wrote cell 0 of the far slice, next to the write driver.
     - minor
     - The write and slice_write benches write cell 15, the farthest from the write driver.
     - The write bench (write_time) and slice_write (the rgs_column configuration).
   * - F6
     - With a largest step of 2 ns the macro bench's Q settled 2.04 ns after CLK at tt against 1.81 ns in the
       access bench.
     - minor
     - The macro bench is a functional run with a 20 ns largest step and strobes Q at the 4.0 ns read-access
       limit; the timing figures come from the short benches at 10 ps.
     - Partly: at tt on the schematic the macro bench (20 ns step) gave 328.12 uA and no wrong bit, and the
       charge bench, the same first 655 ns at a 0.5 ns step, gave 328.09 uA, 0.01% apart. The run of the whole
       bench at a 0.1 ns step, outside CI, is not made (pending list).
   * - F7
     - timing_plan_targets and two VG observations stood in the pending list though no row missed them.
     - minor
     - They are characteristics, given with their figures in Observations that miss no row below.
     - This document.
   * - F8
     - A change to a block's structure, the timing or the verification table went in without a second reading.
     - minor
     - The changes of the second cut were read by a reviewer who had no part in them, before the last of them
       were built (Review of the second cut's changes).
     - Rows C1 to C6.

Observations that miss no row
-----------------------------

These were seen on the first cut and miss no row of the specification. They are kept here with their figures.

- Against the plan's event table at tt, the first cut's register outputs settled at 0.27 ns (0.25 planned), WEN
  and WFOOT rose at 0.58 ns (0.45 planned) because they wait for WE_R of a previous write to fall, and PRE_B fell
  at 1.56 ns in a read (1.45 planned). On the retimed chain, in the chain deck with lumped loads at tt, WLEN rises
  at 0.63 ns and falls at 0.94 ns in a read, SE rises at 0.93 ns, DLAT at 1.37 ns, and PRE_B falls at 1.26 ns in a
  read and 2.21 ns in a write.
- At sf, 1.62 V, 125 C, the settled sleep VG was 67 mV in the macro bench's operating point against about 300 mV at
  ff, ss and fs: the fast nfet's footer off-current outweighs the row's leakage there, so the clamp does not set
  VG. Retention and sleep current are met, but the leakage saving of the source bias is lost at that corner.
- Turning the footers off couples VG below ground (down to -144 mV at ss at the second wake of the macro bench),
  and outside ff the row's leakage did not bring it back within the bench's 10 us sleep of that run.

Review of the second cut's changes
----------------------------------

The second cut shares one clock buffer (rgs_clkbuf) among the 21 input registers, retimes the timing chain so
that the read wordline ends at SE, SE comes earlier and DLAT follows the sense decision closely, and changes the
benches: a 20 ns largest step in the macro bench, every cell set by .ic, the extracted slice and footer in the
macro, access and write benches, a power-up bench, and a thinner write bench. These changes were reviewed in the
same way as the plan. Three scratch decks were run through `signoff sim` for the review, on schematics: the
retimed rgs_timing alone with lumped loads on its outputs (10 ps step at every corner and at fs and 125 C, and
100 ps, 2 ns and 20 ns at tt and ss), a copy of the sense bench with the split fixed and DLAT held high (ss and
fs), and rgs_clkbuf with all 21 rgs_inreg and the control wire loads, clocked through the first cut's rgs_timing,
with D changing around the clock edge (ss and ff).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The retime places SE and DLAT from the ss run, but fs is where the chain runs fastest against the
       nfet-bound bitline and sense amplifier. In the chain deck on the retimed rgs_timing, WLEN to SE is 547 ps at
       ss and 420 ps at fs, and SE to DLAT is 456 ps at ss, 323 ps at fs, 339 ps at fs and 125 C, 362 ps at sf,
       283 ps at tt and 247 ps at ff. The sense amplifier resolves no faster at fs than at ss (SE to the winning
       output at half supply: 178 ps for 800 mV, 217 ps for 100 mV, 239 ps for 50 mV and 264 ps for 25 mV at both
       corners). The margin of DLAT over a 50 mV decision therefore falls from 217 ps at ss to 84 ps at fs, and a
       DLAT moved to 50 ps after the ss decision (SE to DLAT 289 ps) would come 205 ps after SE at fs, while both
       sense outputs are still falling together. rgs_dout then pulls up both QS and QR, and Q glitches on a read
       whose data equals the Q it already holds. The split at SE also shrinks at fs, roughly in the ratio of the
       WLEN to SE times (0.77), because the cell discharges the bitline through the same slow nfet as at ss.
     - serious
     - Set the SE and DLAT targets at the worst of ss, fs and the fs-hot crossing. SE to DLAT at ss must stay at
       least 1.42 times the ss decision time, about 340 ps for a 50 mV input. The access bench gets a read that
       leaves Q unchanged, and access.sense_to_dlat_ns and access.split_mv become project rows at every corner.
     - Partly built. The chain was retimed again after this review: in the chain deck SE to DLAT is 680 ps at ss,
       524 ps at fs, 598 ps at sf, 443 ps at tt and 381 ps at ff, because the extracted sense amplifier decides
       about 0.15 ns later than its schematic (Design failures, A sense decision that the drawing slowed). The project rows
       read_split (at least 100 mV) and sense_to_latch (at least 0.1 ns) now hold both figures at every corner on
       the extracted slice. The fs-hot crossing of the access bench first gave 0.035 ns; with d3's nfet at
       0.7 um it gives 0.088 ns (Corner crossings). Built later: the access bench's first read fetches the
       data that Q already holds, and the project row held_output holds the largest move of any Q bit in that
       read to 100 mV. On the extracted slice it was 0.90 mV at tt, 0.55 mV at ss, 1.28 mV at ff, 0.72 mV at sf,
       0.70 mV at fs and 0.78 mV at the fs-hot crossing (`signoff sim signoff/riegroundsram.toml access --corner C --samples 0`, work tree,
       with `--at temp=125` for the crossing).
   * - C2
     - The power-up bench sets no cell or latch, so each bistable lands where the ramp leaves it. With CLK running
       and WE low, every edge of the ramp reads row 0, whose cells power up symmetric and can stay at their
       metastable point in a noiseless run. The sense amplifiers decide that read on numerical asymmetry alone,
       and the output latches take the result. The first checked read (word 5, after the two writes) follows no
       read of its complement, so every bit of Q that powered up equal to 0xA5C3 passes without the output ever
       being written, and which bits those are depends on the solver's ordering and steps.
     - serious
     - Read word 10 before the checked reads of word 5 and word 10, so that both checked reads toggle Q. Before
       the first access, the bench prints the smallest split of every bistable, cells of row 0 included, and the
       design stays as it is.
     - Built: the power-up bench reads word 10, word 5 and word 10 after its two writes and counts the wrong bits
       of all three, and gave 0 at ss on the schematic (`signoff sim signoff/riegroundsram.toml powerup --corner
       ss --samples 0 --schematic`). CLK is now held low through the ramp and starts once the supply is up, so
       the ramp itself no longer reads row 0. The cells of row 0 are still not looked at.
   * - C3
     - A write bench thinned to about 5 CPU s can lose what its figures rest on. A larger step moves edges (the
       timing figures need 10 ps or less), a lumped VG load in place of the fifteen held cells gives the one-bit
       write the full assist that R3 showed it lacks, and WEN and WFOOT from sources in place of rgs_timing drop
       the window under test. write_footer_release has the least margin of the write figures, 128 mV at ss
       against its 100 mV bound in the first cut.
     - minor
     - Thin by cycles and saved nodes only. Keep the 10 ps step, both patterns in one run, the fifteen other cells
       and write drivers on transistors, and WEN and WFOOT from rgs_timing.
     - The write bench at every corner, its t_write_one_ns, t_write_all_ns and vg_far_all against the first
       cut's (0.250 ns worst at sf, 128 mV at ss), and cpu_s. The 10 ps step later became a 25 ps largest step
       with the 10 ps print step, which moved the write time by at most 1.7 ps over the 40 samples at tt (Design
       failures, A write deck held to 10 ps steps).
   * - C4
     - The R1 sleep-edge runs (SLEEP at CLK rise + 2 ns, CLK fall + 0.1 ns, and CLK stopped high) leave CI, yet
       this cut changed the clock that they test. GCLK drives one buffer input (12 um and 6 um) in place of 21
       local inverters (1.6 um and 0.8 um each), and every register now takes GCLKB and GCLKD from that one buffer,
       62 ps and 244 ps after GCLK at ss.
     - minor
     - Rerun the three R1 decks after every change to rgs_timing, rgs_clkbuf or rgs_inreg and record the result.
     - The three R1 decks were rerun on the shared buffer and the retimed chain (R1 row): 0 wrong bits.
   * - C5
     - With the footer drawn, `signoff sim` runs the snm bench on the extracted footer (its notes name only
       rgs_bitcell as schematic), while the specification and the read_snm row call for the schematic. The
       figure changes netlist without a word in the results.
     - minor
     - State the netlist beside every read_snm figure, and take the specification's case with one --schematic run
       at each temperature.
     - Built: the README states the netlist of each read_snm figure. With the footer's schematic, 40 samples at
       each temperature gave 428.87 mV at 125 C and 428.74 mV at -40 C, both at sample 21 (`signoff sim
       signoff/riegroundsram.toml snm --corner tt --at vdd=1.62 --at temp=T --schematic`, work tree of commit
       9362bf4), against 429.18 and 429.98 mV with the extracted footer in the CI run.
   * - C6
     - The extracted slice and footer carry fixed capacitances, and the estimated wire loads are plain R and C
       elements, so no netlist of the design follows the kit's res and cap corners. The snm and sense benches gave
       exactly the same figures at the passives crossings as at the locked ss and ff corners (the runs are named in
       Corner crossings, Results), so the res and cap settings of the locked corners and the passives crossing test
       nothing.
     - minor
     - Give the wire resistors the kit's metal sheet resistance (sky130_fd_pr__res_generic_m1 and _m2, or the
       parameter sw_sky130_fd_pr__res_generic_m1_rs), and scale the wire and extracted capacitances with the corner.
     - Open: the passives crossings of the access and write benches, rerun after the change.

The following cases were worked without finding a fault. In the register deck, GCLK reaches half supply 146 ps
after CLK at ss and 87 ps at ff, and the shared buffer brings GCLKB down 62 ps and 46 ps later and GCLKD up
244 ps and 153 ps after GCLK, so the master is fully shut about 0.4 ns after CLK at ss. Data changing at
the CLK edge still did not pass into the register at ss or at ff, and Q held through the falling edge with the
master already at the opposite value. In the chain deck, the 2 ns and 20 ns steps gave the same time points (294
at tt, 284 at ss) and the same edges. Against a 10 ps step those edges are 25 to 41 ps late at tt and 31 to 47 ps
late at ss, SE to DLAT is shorter by 0.2 ps at tt and 16 ps at ss, and the supply charge differs by 0.04% and 0.3%.
The local truncation error, not the largest step, sets the step wherever the circuit switches, so the 20 ns step
changes only the stretches with no switching, chiefly the sleep. It does not hide a functional error there, but
the errors against 10 ps that it shares with the 2 ns step stay, and the 0.1 ns comparison run measures them.

Review of the shorter second sleep
----------------------------------

The macro bench's second sleep was shortened from 10 us to 1 us, and the sleep current is now taken in the first
sleep, which starts from the settled operating point, with CLK running for five cycles before the first wake.
Before the change was built, a reviewer who had no part in it was given the specification and the changed plan
(the macro bench's sequence before and after, and the VG and sleep-current figures of the clean-clone run at the
five corners) and worked the cases below through it on paper, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Only the first wake starts from the settled VG, and there each cell holds only its preset value, which the
       operating point set and no write ever wrote. A cell that loses its other value at 227 mV of VG (for example
       in a function_mismatch sample at tt) passes the bench. After entry from written data, VG at 1 us sits
       below its 10 us values (-116, -80 and -116 mV at tt, ss and fs), so the second wake never sees a raised VG.
     - medium
     - Judge wake_read and sleep_retention on both wakes, and add a second start from the operating point with
       the inverse preset, stopped after its first 16 reads.
     - Partly built: both wakes were already counted in wake_errors and sleep_errors. The start with the inverse
       preset is not built, because it costs a second operating point and 21 more cycles in each of the seven
       whole-macro runs. The 10 us sleep had the same gap. Open.
   * - D2
     - If the first wake's SLEEP edge is left open, a read could follow SLEEP by nearly a whole period, the easiest
       case of the first clock edge after SLEEP falls.
     - medium
     - Give the time from SLEEP falling to the CLK rise and use it at both wakes.
     - Holds as built: SLEEP falls 1.0 ns before the CLK rise at both wakes (benches/macro_stimulus.spice).
   * - D3
     - The saving is below the 17% of time points that the second sleep held, because the second sleep keeps its
       entry and its five clocked cycles and the first sleep gains five.
     - medium
     - Stop CLK in the second sleep, which no longer feeds a measurement.
     - Built: CLK is stopped through the whole second sleep.
   * - D4
     - The settled sleep has the highest VG and so the least cell leakage. A shorter sleep draws more (0.259 uA at
       ff with VG at 160 mV after 10 us).
     - low
     - Say that the figure is settled, and print the current at the end of the second sleep as a figure that is
       not judged.
     - Built: macro.i_sleep_ua is the settled current, and the bench prints i_sleep_entry_ua over the last five
       periods of the second sleep.
   * - D5
     - VG sampled at or after the SLEEP edge picks up the footer gate's coupling (at least 116 mV at tt), so the
       check that VG at the first wake is within 10% of its DC level would fail a good macro at sf.
     - low
     - Sample VG 1 ns before SLEEP falls.
     - Built: vg*_first_wake and vg*_wake are sampled 1 ns before SLEEP falls.

Three cases held. Retention after the shorter entry is never harder than in the settled first sleep, because VG
after 1 us is below its 10 us value and below its DC level at every corner. The settled sleep current at ff is
the state that the first 16 reads show retained. The clock running in the first sleep leaves footers and
wordlines off, and the bench holds WE low with D at the inverse of word 0's preset there, so a write slipping
through in sleep would show in the first read.

Review of the controller plan
-----------------------------

The March C- controller and its place in rgs_macro change the architecture, so the plan of the controller (March
C- controller: algorithm, pins, clocking and reset, sequence after entry, power-up, SLEEP, timing constraints) was
given with the specification and the architecture to a reviewer who had no part in it, before the RTL was written.
The reviewer worked TM entry and exit on either phase of CLK, SLEEP with TM, power-up, the last element, and the
setup and hold at both ends through it on paper, with no simulation. The plan was changed for T1, T2, T3 and T5
before the RTL was written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The reset was the first latch's output, which follows TM while CLK is low. TM falling 0.5 ns after a rise and
       rising again at 5.3 ns meets setup and hold at every rise, so the macro stays in test mode, but the reset
       asserts at about 5.1 ns and releases at about 5.4 ns, right on the controller's edge at 5 ns. The
       registers then take arbitrary values, and a fail register cleared in the middle of a run lets the run end
       with the pass flag set.
     - serious
     - The reset is taken from the second latch (TMH, open while CLK is high), which also enables the clock gate.
       It changes only just after a rise, 5 ns from any controller edge, and lasts at least a cycle.
     - rtl/rgs_bist.sv as built. bist_reset (0 unknown outputs, 0 raised flags) and bist_cosim at tt and ss
       (pass). The flow's timing covers the reset through the second latch.
   * - T2
     - Q may arrive at 4.0 ns and was sampled at the 5.0 ns fall through the AND with TML, sixteen XNORs, a 16-input
       reduction, the sticky OR and the register's setup, about six cell stages, estimated at 1.5 to 2.5 ns at the
       slow library corner with the derate.
     - serious
     - The gated Q is reduced to two bits (all high, all low), which are registered at the fall and compared one
       cycle later, so only the AND and the reductions lie in the path from Q.
     - rtl/rgs_bist.sv as built (99 cells after synthesis against 120). bist_flow with Q arriving at 4.0 ns:
       0.17 ns of setup slack on the registered reduction (held_low) at the slow Liberty with the 5% derate (report_checks on the routed result of `make controller`, work tree).
   * - T3
     - With BIST_PASS loaded from the fail register at the edge that compares the last read, a miscompare of the
       last read of M5 (word 15, written about 47 cycles earlier, the longest gap of the run) sets the fail
       register at the same edge as the pass flag rises, and the run reports a pass. The reads of word 0 in the
       done state were not said to be compared or not.
     - serious
     - BIST_PASS is loaded from the fail register's next value, and the compare is off once BIST_DONE is high, so
       both flags hold until TM falls.
     - bist_model's retention case, a cell of word 15 that loses a stored 0 after 40 cycles, which only the
       last read of M5 sees, is flagged at every corner. A scratch copy that loaded BIST_PASS from the current fail value
       gave failures 5, all of them that case.
   * - T4
     - M0 writes 0 over whatever the words held before TM, so a word holding a single 1 flips one bit under the
       short window, which is harder than the hardest field write (one bit flipping with the normal window). A cell
       between those margins fails the screen although it works in the field.
     - minor
     - None in this cut. The case loses yield and lets no weak cell escape; the fix (a controller output that
       selects the short window only from M1 on) adds a pin to rgs_timing.
     - Not covered.
   * - T5
     - The plan gave 160 cycles after entry, leaving out the uncompared first read and the compare after the last
       read. A tester that strobes the flags 160 cycles after TM rises reads BIST_DONE low.
     - minor
     - The plan gives the edge at which the flags rise (the 162nd controller edge after the reset is released,
       1615 ns after TM rises 1.0 ns before a CLK rise), and benches wait for BIST_DONE with a limit of 165 cycles.
     - bist_model checks that the flags rise at the 162nd controller edge for every case; bist_cosim waits
       165 cycles and saw BIST_DONE at 1640.3 ns at tt, 1615 ns after the CLK rise that followed TM.
   * - T6
     - The co-simulation runs the whole transistor macro for about 164 cycles at two corners, roughly 30 CPU minutes
       each on the faster machines, which pushes the whole of CI further past its CPU budget.
     - serious for CI
     - None on the row: the rows ask for the whole of March C- on the transistor macro, so the sequence is not cut
       to fewer words. The cost stands in the README's CPU table and the pending list's CPU budget row.
     - The README's CPU table.

Sequences that held on paper: TM rising 1.0 ns before a rise or while CLK is high, TM falling on either phase in
the middle of a run or after BIST_DONE (no write reaches a wrong word), SLEEP high with TM entry and TM falling in
sleep, power-up from TM low and from TM high followed by two low rising edges, and the setup and hold of TA, TD and
TWE (about 5.5 to 7 ns of arrival against 9.0 ns, at least 4.7 ns of hold). The TM path through the mode latch and
the 21 input selects within the 1.0 ns setup at ss, and the hold of the clock gate's enable at the fall shared with
the first latch, were left to bist_cosim at ss and to the flow's timing.

Found while building the test mode
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - write_footer_release, the largest VG at the far cell over the all-bit write, cannot tell a footer that
       never switches off. The flip itself lifts VG for about 0.1 ns through the footer and rail: under TM, with
       the footer back on before the wordline rises, the far VG still peaked at 186 mV at tt and 192 mV at ss,
       against 195 mV and 117 mV with the normal window.
     - serious
     - The footer's state is read 0.4 ns after the wordline reaches half supply, when the spike has gone: at least
       50 mV with the normal window (row write_footer_hold) and at most 40 mV under TM (row tm_footer_on).
       write_footer_release stays as it was.
     - The write and write_tm benches at every corner (row S2).

Review of the charge budget
---------------------------

The supply-current budget of the plan was rewritten as charge a cycle by block, for the worse of two alternating
patterns, after the extracted macro drew 418 uA. A reviewer worked cases through the rewritten budget, and each
finding was put into the plan before the change was built (Plan of the leaner periphery).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A data-clock gate driven by the registered WE acts one cycle late. A write at edge k, a read at k+1 and a
       write at k+2 load the data registers at k+1 and not at k+2, so every write stores the D of the read
       before it.
     - serious
     - DCLK is GCLK gated by WE as the pins present it before the edge (TWE under TM). The enable is the WE
       register's own master latch, open while GCLK is low (rgs_clkbuf and rgs_inreg).
     - The macro bench's half B, in which every write follows a read of another word and every word is read back
       after sleep, at every corner with two mismatch samples.
   * - P2
     - A second pattern with D toggling on every cycle makes every write carry the same word, and complementing
       A on every cycle sends every read to one word.
     - moderate
     - Half B reads word w, then writes word 15 - w with the complement of the data just read.
     - tools/gen_macro_bench.py and its test (test_half_b_flips_every_cell_and_address_bit). The macro bench
       prints i_active_a_ua and i_active_b_ua and the row judges the larger.
   * - P3
     - The data-clock gate adds delay to the data registers' clock, and the hold time was not in the plan.
     - serious
     - The hold of 0.3 ns is in the datasheet's timing table, and the data clock is taken in the clock buffer
       one gate after GCLK, as GCLKB was before.
     - The macro bench flips A, D and WE to their complement 0.3 ns after every edge outside the alternating
       window, at every corner; a register bench at ss (L5).
   * - P4
     - Q feeds the controller's compare, which would toggle on every read with TM low.
     - minor
     - The compare input is Q ANDed with the latched TM (rtl/rgs_bist.sv), static while TM is low.
     - The macro bench adds the routed controller's current simulated with the bench's Q activity
       (i_bist_active_ua), on its cells without their net capacitance.
   * - P5
     - The forced charge was given in two conventions.
     - minor
     - Each forced item a cycle in one convention (Plan of the leaner periphery, Charge budget).
     - The charge bench on the extracted slices, by block, for both halves (README, Charge per cycle).

Review of the leaner periphery plan
-----------------------------------

The plan of the leaner periphery was given with the specification to a reviewer who had no part in it, before the
change was built. The reviewer worked a read after a write to the same word, TM entry through the same
registers, SLEEP on either clock phase, the hold at the pins, and the first read after wake and after power-up on
paper. L3 and L4 describe hazards that the controller's falling-edge clock and the mode latch already remove;
they are listed with the runs that show it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - In every write-then-read pair of both halves the write pulls low the same bitline that the next read
       discharges, so a precharge too weak to restore the other line is never exercised.
     - moderate
     - After half B the macro bench writes word 2 with the data it holds and then reads word 1, which discharges
       the opposite lines, and that read is counted.
     - The macro bench at every corner; a read after an opposite write at ss on the drawn slice with the 0.5 um
       precharge: BL was at 1.645 V (supply 1.62 V) when PRE_B rose, and the read's split at SE was 715.8 mV
       against 707.5 mV for the same read after a read. Run: `signoff sim` of a copy of the configuration with
       benches/read_after_write.sp added, `--corner ss --samples 0`, work tree.
   * - L2
     - The WE register and a separate gate latch both sample the WE/TWE multiplexer at the GCLK rise and can
       disagree when the pin moves near the edge or TM switches the multiplexer.
     - serious
     - The data-clock enable is the WE register's own master latch (pin M of rgs_inreg), and every multiplexer
       select stays on the one latched TM.
     - rgs_core as built; write_tm at every corner and bist_cosim at tt and ss.
   * - L3
     - Controller outputs launched on the CLK rise would race the registers at ff.
     - none
     - Already removed: the controller is clocked on the falling edge (Review of the controller plan, T1 to T6).
     - bist_flow at slow and fast (setup and hold slack).
   * - L4
     - An ungated SLEEP would cut GCLK and DCLK to a runt or make an edge in mid-cycle.
     - none
     - Already removed: SLEEP and TM pass the mode latch, open while CLK is low (R1), and DCLK is gated from GCLK.
     - The R1 runs and the macro bench.
   * - L5
     - The hold is hardest where the clock's insertion delay is longest in absolute terms, at ss, not only at ff.
     - serious
     - DCLKB comes one gate and DCLK two after GCLK, the same as GCLKB and GCLKD before.
     - The macro bench's flips 0.3 ns after every edge, at every corner. A scratch register bench, not kept, at
       ss, 1.62 V, -40 C on the first trial's keepers (plain 1 um inverters): the latest flip still taken came
       0.25 ns before the edge for an address register and 0.19 ns before it for a data register, 0.55 and
       0.49 ns inside the hold. It was not repeated on the final keepers or at ff.
   * - L6
     - A gate latch powered up at 1 with CLK high.
     - none
     - DCLK can rise only with GCLK, and the enable is the WE register's master.
     - The power-up bench at three corners.
   * - L7
     - The first read of half A depends on the read before the window.
     - minor
     - The test of the schedule checks that every counted read follows a read of its complement.
     - test_expected_reads_follow_their_complement.
   * - L8
     - The budget's first-cut column was pattern A on the schematic, against a budget for B on the extracted slices,
       and the controller's share was left at zero.
     - minor
     - The charge bench was run on the extracted slices for both halves before and after the change, and the
       controller's share is printed apart by the macro bench.
     - README, Charge per cycle.
   * - L9
     - A precharge return delayed only by a tap can still overlap the write driver at the far slice.
     - serious
     - The precharge returns only once WEN is low (the write term of the precharge gate is WE_R and d9 or WEN),
       and the precharge is released from c2, two stages earlier than before, so that PRE_B is high before WEN
       rises.
     - The write bench with the enable and precharge edges measured (a copy of benches/write.sp) at fs, ss and
       ff, work tree: WEN reaches 0.25 V 48, 59 and -20 ps after PRE_B reaches VDD - 0.25 V, where the hvt
       precharge pfets are already off, and the precharge returns 0.49, 0.28 and 0.28 ns after WEN falls; write
       times 0.271, 0.276 and 0.272 ns with no wrong bit.
   * - L10
     - Unclocked keepers make every register write ratioed; the worst case is a skewed corner, cold, with the
       multiplexer in series.
     - serious
     - Each keeper is a minimum-width switching device in series with a minimum-width device held on, with a
       1 um (pfet) or 4 um (nfet) channel. The hold inverter's pfet is 1.68/0.3 and the master gate's pfet
       0.84 um.
     - A scratch register bench, not kept, at fs and sf, 1.62 V, -40 and 125 C: 0 of 252 checks wrong at each.
       The macro and power-up benches at every corner.
   * - L11
     - A dummy on a rail that shares diffusion with XL, XR or the tail would short that node.
     - serious
     - The amplifier is redrawn as one nfet strip without dummies; each input gate sits between two latch gates
       at the same pitch.
     - LVS of rgs_column and the sense bench.

Planted faults
--------------

Each planted fault is a patch that signoff applies to a copy of the project and its build, and each must turn a
passing item into a failing one in the clean-clone run named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Patch
     - Caught by
     - Figures before and after
   * - column_layout_open_blb_precharge
     - LVS of rgs_column
     - The bitline via lands on the wrong line and BLB loses its precharge.
   * - timing_wen_polarity
     - write_time of rgs_column
     - The write-enable gate takes werb in place of WE_R, so the write drivers fire in reads and never in writes.
       It replaces timing_wen_tap (WEN from c5 in place of c6), which the precharge that now waits for WEN low
       turned into a late but working write: 0.315 ns and no wrong bit at tt on the write bench.
   * - sense_input_narrow
     - sense_offset of riegroundsram
     - The sense amplifier's BL input device drawn 1 um wide instead of 2 um. Transistors at tt, 40 samples:
       -37.9 to +30.3 mV (3 sigma) before, 205.7 mV after (samples 155.5 to 199.5 mV), against 50 mV, in the
       clean-clone run of d8f9afb; -38.8 to +30.8 mV before and 204.0 mV after in that of 23dc26e, on the
       amplifier with 0.42 um precharge devices. The model, from its own benches at tt on the patched copy of
       d8f9afb: the amplifier's own offset (model_sense_offset_mv) moves from
       -3.5 mV to 157.5 mV, the read margin at the amplifier from 24.7 to 13.5 sigma and its failure tail from
       3.9e-135 to 7.1e-42, while model_access_ns stays at 1.866 ns because DLAT, not the decision, sets Q's
       timing.
   * - bist_fail_not_sticky
     - bist_model_bench
     - The fail register written with the current compare alone, so BIST_PASS reflects only the last reads.
       failures 0 before, 25 after (the pass check of five defects at five corners), on a patched copy run with
       `python3 -m rgs.bist_model`, work tree.
