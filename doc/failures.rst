Design failures
===============

Each entry gives what was seen, its cause, the fix and the run that shows the fix.

Sense amplifier offset three times too large
--------------------------------------------

The first sense amplifier (input pair 2/0.5, cross-coupled nfets 1/0.15, tail 4/0.15) gave a sigma of 37 mV over
40 samples at tt, a 3-sigma range of -124 to +98 mV against plus and minus 50 mV. With the bitlines near VDD the
input pair enters triode once the internal nodes discharge, so the cross-coupled nfets set the current and their
threshold error refers to the input almost one for one. The cross-coupled nfets went to 2/0.3, the input pair to
4/0.5 and the tail down to 1/0.15, which keeps the pair at low overdrive. The sense bench at tt, 40 samples, then
gave a sigma of 9.1 mV.

Output latch slow with long cross-coupled devices
-------------------------------------------------

With 2/0.5 cross-coupled nfets in the sense amplifier the offset was met, but the slow tail of the output fall
through the long-channel stack made the sense output to Q delay 0.60 ns at ss against its budget of 0.55 ns. The
channel length went to 0.3 um, which gave 0.44 to 0.46 ns in a scratch deck at ss with the full Q load.

Footer select chain too slow
----------------------------

A NAND3 of PA, PB and WFOOT followed by a NAND2 and an inverter turned the footer off in 0.33 ns and on in
0.30 ns at tt against about 0.25 ns. The NAND3 pull-up, held small by the 2 fF input budget, charged the next gate
slowly. PA and PB are now decoded off the critical path, WFOOT enters a NAND2, and the later stages are larger,
which gave 0.24 ns off and 0.23 ns on in a scratch deck at tt with sixteen cells reading.

Footer leakage set VG in sleep
------------------------------

A footer at L = 0.18 um, chosen from a sweep of one 1 um device, leaked 0.78 nA in 4 um fingers against the row's
2.2 nA at ff, 1.98 V, 125 C, so VG stalled at 0.36 V and the footer rather than the clamp set it. The footer is
44/0.15 in 22 fingers of 2 um, which leaks 0.14 nA, and VG settles at 0.379 V in the operating point of one row in
sleep at ff.

Row deck with one cell set
--------------------------

A scratch deck of one row set the state of only one cell, so the others sat near their metastable point and VG
read 8 mV. Every cell's state is now set with .ic or .nodeset, in the benches too.

Slow input register
-------------------

The first register settled 0.54 ns after the CLK pin at tt against 0.25 ns. GCLK took 0.22 ns through a small
gate and the slave waited for two local clock inverters. The clock gate was enlarged, the slave transmission gate
was put on CLK itself and the Q driver was enlarged, which gave 0.27 ns at tt and 0.40 ns at ss (0.6 ns allowed) in
the timing block's scratch deck. The 0.02 ns left over at tt is listed in the pending list.

Late control pulses
-------------------

PRE_B rose at 0.73 ns from a chain tap at 0.36 ns, through four gate levels with hvt pull-ups into 80 fF and
minimum chain stages slewing into their tap loads. Each start edge now passes one NAND and the driver, the end
condition is computed ahead, and the stages that drive taps are two or three times the unit. PRE_B then rose at
0.43 ns at tt.

Write pulses racing WE_R
------------------------

Write pulses gated by the registered WE started before WE_R of a previous write had fallen (0.315 ns to 10% at tt),
so WEN and WFOOT glitched in a read that followed a write. The write start tap was moved after WE_R, so WEN rises
at 0.58 ns and WFOOT at 0.59 ns rather than 0.45 ns, and both stay below 1 mV in a read after a write at every
corner.

No footer window under TM
-------------------------

After a re-tap on stale delays the TM end tap landed before the start tap, so WFOOT never pulsed in a TM write. The
end path was rebuilt as a NAND4 and the taps picked again; WFOOT now falls at 0.74 ns under TM at tt, before the
wordline reaches 50% at 0.85 ns.

Simulator abort with wide folded hvt pfets at ff
------------------------------------------------

A pfet_01v8_hvt of W = 6 um with nf = 2 or 3 stopped ngspice at 125 C with a BSIM4 parameter error (a negative u0
in its model bin). Every device of the timing block is now nf = 1, and widths of 4 to 5.5 um are avoided, where the
current per um at ff dips.

Sleep current from toggling inputs
----------------------------------

The registers drew 46 uA in sleep at tt while a scratch bench kept toggling all 21 inputs, because the masters are
transparent while GCLK is held low. The macro keeps this behaviour and the macro bench holds its inputs still in
sleep, which is what the datasheet asks of the fabric.

Predecoder late against WLEN
----------------------------

The P lines arrived only 0.1 ns before WLEN at tt, because the complement path had three small stages. After
upsizing they arrive at 0.49 ns (tt) and 0.76 ns (ss), against WLEN at 0.64 and 1.01 ns.

Whole rows metastable at the settled sleep start
------------------------------------------------

The macro bench set its preset pattern with .nodeset. In one run the operating point put the cells of fifteen
rows near their metastable point, their crowbar current lifted VG to 0.64 to 0.71 V, and the first sixteen reads
after wake lost 134 bits at tt. A nodeset is only a starting guess, and with VG floating in sleep the solver found
another solution. The high node of every cell, output latch and register slave is now held through the
operating point and released at the start (first with .ic, now with switches, Presets that cost 90 s), and the same
bench at tt then read every word right, with every row's VG at 227 mV.

Measures evaluated twice
------------------------

Decks with dot measures and a .control section that runs the analysis were simulated twice in batch mode, and the
second pass failed every param measure. Benches keep their measures in .control and have no analysis line of their
own, which halved the access bench's CPU time to 240 s at tt.

Footer gate contacts too close to the substrate tap
---------------------------------------------------

The first drawing of the row footer gave 58 errors in Magic's full rules (29 of licon.14 and 29 of licon.9): the
contacts of the footer's gate bar sat 0.11 um from the p tap, against 0.19 um to any diffusion and 0.235 um to p
diffusion. They now sit 0.24 um above the tap, and `signoff run signoff/rgs_footer.toml --only drc` passes.

Comparison operators in a control block
---------------------------------------

In a trial deck, `let x = a > b ? a : b` with 3 and 5 returned 3 and wrote a file named after b, because `>` and
`<` in a `.control` line are redirections. The benches use `gt` and `lt`.

A footer that never turns on still reads
----------------------------------------

With the footer's SLP input tied to VDD in a copy of the footer_wake deck at tt, wrong_bits stayed 0 (smallest
split 185 mV, every cell held) while VG at the far cell was 249 mV when the wordline reached half supply: reading
with VG at its sleep level still splits the bitlines by about 0.2 V by sense time. The footer configuration gained
the project row wake_vg, VG at most 10 mV when the wordline reaches half supply, which is the plan's figure. The
drawn footer gives 1.4 to 6.1 mV over the five corners.

A stale cell painted over
-------------------------

The first whole drawing of the column slice gave 1131 errors in Magic's rules, with poly at the wrong heights:
Magic's `load` had read the rgs_column.mag left in build/layout by the previous run, and the script drew on top of
it. The script now deletes its cell before loading it, and Magic's rules then found no error.

Sliver transistors at the shared bitline contacts
-------------------------------------------------

In the extracted slice, poly and diffusion overlapped by 5 nm at the bitline contacts shared by mirrored rows: the
pass-gate diffusion ran 0.145 um past the contact, into the neighbour's wordline, which starts 0.14 um from the
cell boundary. The diffusion now ends 0.125 um past (0.04 um of contact enclosure), and the slivers are gone.

An implant neck that only one deck saw
--------------------------------------

The kit's KLayout deck flagged nsdm.2 (n+ implant narrower than 0.38 um) between the precharge's well tap and cell 0,
which Magic's rules passed: Magic had merged the two implants across a 0.275 um gap and left a narrow neck. The tap
was shortened from 2.40 to 2.29 um, and `signoff run signoff/rgs_column.toml --only drc,lvs,pex` passes.

A forced precharge that the write drivers held off
--------------------------------------------------

The write-bench variant for R10 forced PRE_B low 150 ps after the far-end wordline reached half supply, and every
bit still read back as written, at ss and at ff. A copy of the deck at tt that saved the bitlines showed PRE_B
falling where it was placed, but WEN stays high until about 0.2 ns after the wordline falls, and the write
driver's nfet stacks held the low bitline at 0.13 V against the precharge, so no cell of the row saw its bitline
rise. The chain itself lowers WEN before PRE_B falls (125 ps before at tt, 205 ps at ss), so the variant now
releases WEN together with the forced PRE_B. Run: `signoff sim` of a copy of the configuration in build/ that adds write_r10
as a bench, `--corner tt --samples 0`, with the extracted slice and footer.

A read after a write that raises no wordline
--------------------------------------------

With the reworked rgs_timing, rgs_clkbuf and rgs_inreg in the work tree (on top of commit 9af3e90), the three R1
runs at tt on the schematic each read word 12 in the cycle after writing it and got its preset 0x0F0F in place of
0xC3A5 (8 wrong bits), although the same word read correctly after wake. A copy of r1_rise2 that saved every
wordline driver showed the write complete (the row-12 wordline at 1.84 V from 15.91 to 17.16 ns, bit 1 of the
cell flipped at 16.05 ns). In the read at 25 ns, WLEN stayed below half supply and no wordline rose above 10 mV,
yet SE fired at 26.00 ns and DLAT at 26.36 ns. The sense amplifiers decided on a bitline split of about 7 mV
with no cell on the bitlines, and the output latches took the result. WE_R of the previous writes fell at 25.40
ns, inside that access. The power-up bench at ss on the same tree (a copy with a 0.5 ns largest step during the
ramp) gave 7 wrong bits in its read of word 5, the read that follows its two writes, and none in the next read.
At commit 9af3e90 the R1 runs gave no wrong bit. Run:
`signoff sim build/riegroundsram_r1.toml r1_rise2 --corner tt --samples 0 --schematic` after
`python3 tools/gen_r1_bench.py --schematic`, and a copy of that deck in build/ that saves the wordline drivers.

The cause was the retimed chain. The read end of the wordline was NAND(werb, d1), and d1 now falls one long
stage after c8, about 0.1 ns after WLEN starts at tt. In a read after a write, werb rises only once WE_R of the
previous write has fallen (0.40 ns after CLK), so the window in which werb was high and d1 not yet fallen shrank
to nothing. A chain deck with WE_R falling 0.35 to 0.45 ns after the second CLK edge gave no WLEN pulse at tt. The
read end now follows d1 alone (the werb input of that NAND is tied to VDD), and a write still extends the
wordline through its own branch, which needs WE_R only by the time d1 falls. The same deck then gave WLEN from
0.63 to 0.93 ns at tt, 0.99 to 1.42 ns at ss and 0.53 to 0.79 ns at ff, and the power-up bench at ss gave no
wrong bit (`signoff sim signoff/riegroundsram.toml powerup --corner ss --samples 0 --schematic`).

A first read that began as a write
----------------------------------

On the retimed chain, the access bench's first read of a deck (row 14, the read of the complement before the
measured one) raised no wordline at ss, and at tt in one of its two decks: the bitlines stayed at the precharge
level until SE fired, the latch decided on the offset alone, and at ss Q0 to Q14 never changed. Nothing in the
deck set the input registers, so the operating point left each of them in any state, WE_R high among them, and
the first clock edge began as a write that WE_R only cancelled after the read window had opened. The access
deck now sets every register to a read of row 0 before the first edge. Run: `signoff sim
signoff/riegroundsram.toml access --corner tt --samples 0 --schematic` gave a split of 977 mV in both reads
where the first had given -0.9 mV.

A read wordline of 0.11 ns
--------------------------

To end the read wordline closer to SE, the stage after c8 (d1) was once made a minimum-length inverter. The chain
deck then gave a WLEN pulse of 0.18 ns at tt and 0.11 ns at ff, too short for the far end of the wordline to
reach the supply, because the rising edge of WLEN takes two gates from c8 and the falling edge four. d1 went back
to a 0.6 um channel, which gives 0.30 ns at tt and 0.26 ns at ff, and SE was moved instead by shortening d2.

A split of 75 mV at ss
----------------------

With SE at WLEN + 0.33 ns at ss, the access bench on the schematic gave a far-slice split of only 75 mV at SE at
ss, with the 50 mV offset against the data, against 221 mV at tt and 281 mV at ff: at ss the cell's read current
falls further than the chain's speed. Lengthening d2 from 0.15 to 0.22 um put SE at WLEN + 0.42 ns at ss and 0.30
ns at tt, and the split became 488 mV at ss, 606 mV at tt, 545 mV at ff and 360 mV at fs on the schematic, with
DLAT 0.32, 0.20, 0.17 and 0.21 ns after the sense decision. Runs: `signoff sim signoff/riegroundsram.toml access
--corner C --samples 0 --schematic` at each corner.

A sense decision that the drawing slowed
----------------------------------------

With the access bench on the extracted slice, DLAT rose only 0.050 ns after the far sense amplifier's winning
output reached half supply at tt, 0.037 ns at ff and 0.020 ns at fs, against 0.20, 0.17 and 0.21 ns on the
schematic with the same chain: the drawn amplifier decides about 0.15 ns later. Its latch and input nodes carry
the wiring of the common-centroid layout and the gates of the six dummies, whose terminals sit on those signal
nets, and none of that is in the schematic. The bitline split at SE came out at 205, 184 and 128 mV, so the read
itself kept its margin. The stage before the DLAT tap (d4) went from a 0.3 um to a 0.4 um channel, which moves
DLAT 0.08 ns later at tt, 0.06 ns at ff, 0.11 ns at fs and 0.14 ns at ss, and read access at ss with it. Runs:
`signoff sim signoff/riegroundsram.toml access --corner C --samples 0` at tt, ss, ff and fs.

The active current of the first cut
------------------------------------

The macro bench gave 462.6 uA at tt against the 300 uA limit. The charge bench (then tools/gen_charge_bench.py, now rgs/charge.py: the
macro bench's first 655 ns, a 0.5 ns largest step, each block on its own supply) gave the same figure, 462.57 uA,
and the charge of each block a cycle (README, Charge per cycle): the timing chain 1.06 pC, the output latches with
their Q loads 0.80 pC, the registers 0.73 pC, the precharge 0.69 pC and the sense amplifiers 0.68 pC of 4.63 pC.
The chain rippled through 48 stages with wide taps twice a cycle, the read wordline stayed on until c17 so every
read swung a bitline by about 1.5 V, and the sense input pair (4 um by 0.5 um) was two thirds of each bitline's
capacitance and gave back its inversion charge at every read. One clock buffer for all 21 registers gave 449.2
uA. The retimed chain of 18 stages with its read wordline ending at SE, a 2 um input pair, output latches with
their DLAT-gated devices halved, smaller register clock and output devices and a GCLK driver sized to its load
gave 328.1 uA in the charge bench and 328.12 uA in the macro bench at tt, both on the schematic, with no wrong
bit. With the drawn slice's 20 fF on each bitline the charge bench gives 360.4 uA, and the macro bench on the
extracted slices 415.1 uA in the clean-clone CI run of commit 9a2db16 (418.3 uA in that of commit 9362bf4, after the
longer read wordline of the crossing repairs). The row is still missed (pending list).

What is left is mostly loads that every cycle of this architecture drives. The forced part of the charge was first
put at about 1.35 pC a cycle (0.65 pC for the Q pins and 0.7 pC for the bitlines), which counted each Q pin as
charged on every read. Corrected, each Q pin rises on every other read and reads come every other cycle, so the
Q pins take 16 x 44 fF x 1.8 V / 4 = 0.32 pC a cycle, the writes' bitlines 16 x 30 fF x 1.8 V / 2 = 0.43 pC (one
line of each pair swings fully in a write) and the reads' bitlines about 0.05 pC, about 0.8 pC in all. Meeting
300 uA with a margin of 10% on the extracted slices then leaves about 1.9 pC a cycle for the rest of the macro,
against the 3.4 pC that it drew: the clocked periphery (timing chain and control drivers, clock gate, GCLK and
register clock, registers, sense amplifiers, decoders and footers) and the drawn slice's wiring and dummy
capacitance. No single block holds that much. It takes data registers that are not clocked in reads, registers
with half the clocked devices, control drivers sized to smaller loads, and a sense amplifier drawn with its
internal nodes near their schematic capacitance and its dummies on the rails (Plan of the leaner periphery).

The leaner periphery
--------------------

With the data registers on their own clock, unclocked register keepers, the sense amplifier redrawn without
dummies, a 0.5 um precharge, 1 um write-driver stacks and the control drivers resized, the charge bench on the
extracted slices at tt gave 343.1 uA for half A and 373.1 uA for half B, against 415.6 and 440.2 uA for the
first cut with the same sequence (README, Charge per cycle). The row is still missed by about 76 uA. The
registers rose from 0.44 to 0.54 pC a cycle in half B, because their charge is the data toggling through the
multiplexer, the hold inverter and the master, and the keepers needed wider write paths. The timing chain's
charge is mostly its loads (PRE_B 0.17 pC, WLEN 0.12, SE 0.11, WEN 0.09) and its long-channel delay stages
(0.11). What is left is a register that does not ripple every pin change through its master, a chain with fewer
and lighter delay stages, and a sense amplifier whose precharge and tail do not conduct together at SE's edges.
Runs: `signoff sim build/NAME/NAME.toml charge --corner tt --samples 0` after `python3 -m rgs.charge
--configuration build/NAME`, work tree, before and after the change.

The cost of CI
--------------

A clean clone of the first cut took 314 CPU minutes on one 8-core machine and 188 on another. Setup grows faster
than the device count: a deck of 2,000 kit inverters spent 27 CPU s in setup and one of 250 spent 1.6 s, and the
whole core about 235 s on a loaded machine. The levers used:

- The timing chain went from 48 stages to 18 (rgs_timing from 214 devices to 154), which also removed about 60
  edges a cycle that the simulator had to step through.
- The access bench reads on a core in which every slice but the far one holds only rows 14 and 15 (tools/gen_core.py
  access), which keeps every Q bit and every load on the control lines: 267 to 334 CPU s a corner against 487 to
  862 s for the whole core, 1.46 GB against 2.4 GB.
- The power-up bench starts CLK once the supply is up and steps with the simulator's own control: 142 CPU s at ss
  against 1,068 to 1,175 s with CLK running through the ramp and a 0.1 ns grid.
- The write bench replaces the fifteen other precharges by switches and loads and runs an 8 ns cycle: 26 to 34 CPU
  s a run against 38 to 45 s.
- Merging the parallel fingers of the extracted slice and footer keeps the macro core at 3,478 devices, where Magic's
  extraction as written would have made it 4,150.

The whole of CI still sums to more than 120 CPU minutes: 350.8 in the clean-clone run of commit 9a2db16 (README,
CPU and memory). A whole-macro run took 1,462 CPU s at tt on the schematic on a loaded machine and 1,720 to 1,936 s
on the extracted slices, whose wiring capacitors the schematic lacks, so the macro bench's cost a clock period was
not halved; the write bench's 205 runs take 19 to 34 s each. The budget stands in the pending list.

An operating point that cost 200 s
----------------------------------

Under signoff's ngspice settings the whole-macro deck at tt spends 16 s in setup, and its operating point, not the
kit's model expansion, was the largest fixed cost of a run: `tran 20n 0.1n` on the macro deck took 218.6 s of
analysis (334 iterations, 215.8 s of it in matrix load), against 7.6 s with the 293 .ic lines removed, 103 s with
half of them, 109 s with .nodeset in their place and 4.2 s for a plain `op`, which ignores .ic. ngspice's load
clears the matrix row of every node held by .ic or .nodeset by searching the sparse matrix once for each of the
circuit's 19,800 equations, at every operating-point iteration, so the cost is the product of the held nodes, the
circuit size and the iterations. The first 100 of those iterations were direct Newton steps that failed before
the solver fell back to gmin stepping. The macro deck now sets `noopiter`, which starts with gmin stepping: 111.7 s
for the same run, the same state (the tt run of the macro bench read every word right), and about 107 CPU s saved
in each whole-macro run. The access bench's operating point converges directly (81 iterations, 12 s), and
noopiter gave it nothing. Runs: scratch copies of the clean-clone macro deck at tt with `rusage all`, under the
.spiceinit that signoff writes.

The second sleep, the sleep current and the cost a cycle
--------------------------------------------------------

The 10 us second sleep of the macro bench never reached the settled VG at any corner (160 mV against 310 mV at ff
after 10 us, and below ground at tt, ss and fs), and the sleep current was read at its end. The settled state is
where the bench starts, so the sleep current is now read there, over five clock periods before the first wake,
and the second sleep lasts 1 us with CLK stopped (design review, Review of the shorter second sleep). At tt this
gave 8,607 time points against 9,056, 0.021 uA of settled sleep current against 0.040 uA at the end of the long
sleep, the same 415.05 uA of active current and no wrong bit (`signoff sim signoff/riegroundsram.toml macro
--corner tt --samples 0` in the work tree, on the chain before the d1 and d3 change). The long sleep had cost only
about 500 time points at the 20 ns largest step, so together with noopiter a run is about 9% cheaper, not half:
the clean-clone decks of commits 6518d53 and 9362bf4, run side by side at tt under signoff's settings, took 1,723
and 1,565 CPU s. The rest of a run is the 82 accesses at about 104 time points each, about 5 Newton iterations
a point and about 20 ms an iteration (16 ms of model evaluation for 3,700 MOSFETs and 3 ms of factorisation):
12 to 13 CPU s a cycle. About a third of the points of a cycle follow the breakpoints of the clock and input edges
and the rest the ripple of the chain and the latches, and neither the device count nor the sequence, which holds
the reads and writes of the specification's rows at every corner, can drop by half. Seven whole-macro runs
therefore take 180 to 200 CPU minutes on this machine (199.4 in the clean-clone run of commit 9362bf4), more than
the 120 that CI is budgeted for the whole project.

A wake read at the fast cold crossing
-------------------------------------

At ff devices, 1.98 V and -40 C, a crossing that the locked corners leave out, footer_wake read 13 of 16 cells
with a bitline split below the 50 mV offset bound at SE (41.9 mV at the least), because SE came only 0.038 ns
after the wordline reached half supply, against 0.081 ns at the locked ff corner. The read wordline lasts as long
as the fall of the stage after c8 (d1), and that stage's long-channel nfet gains less from the cold and the high
supply than the row decoder's hvt pull-up that raises the wordline. d1's nfet went from a 0.6 um to a 0.75 um
channel, so the wordline stays on longer, SE follows later, and both still track an nfet, as the bitline does.
footer_wake at that crossing then gave SE 0.055 ns after the wordline and no wrong bit, with 81.5 mV at the least
(`signoff sim signoff/rgs_footer.toml footer_wake --corner ff --at vdd=1.98 --at temp=-40 --samples 0`), and the
access bench at ss on the extracted slice gave 2.902 ns and a split of 228 mV against 2.864 ns and 168.6 mV.

A latch strobe at fs hot
------------------------

At fs devices, 1.62 V and 125 C, DLAT rose 0.035 ns after the far sense amplifier's decision, against the 0.05 ns
of the project row sense_to_latch; with the longer read wordline it was 0.048 ns. Hot fs slows the nfet latch of
the sense amplifier while the chain's hvt pfets keep their speed. The stage after SE's tap (d3) hands DLAT on with
its falling edge, through its nfet, which went from a 0.6 um to a 0.7 um channel so that DLAT waits longer exactly
where the sense latch is slow. The access bench on the extracted slice then gave 0.088 ns at that crossing
(`signoff sim signoff/riegroundsram.toml access --corner fs --at temp=125 --samples 0`) and 2.933 ns of read access
at ss, with 0.297 ns from the decision to DLAT there.

Presets that cost 90 s, and the settings that were tried
--------------------------------------------------------

After noopiter, the operating point was still about 90 CPU s of every whole-macro run. A copy of the tt macro deck
stopped at 145 ns, run with `rusage all` under signoff's .spiceinit, spent 94 s of its 213 s of analysis in the
operating point (116 iterations) and 120 s in the transient (1,122 points, 6,360 iterations). Every .ic node costs
a search over all 19,800 equations at each of those iterations. The macro and access benches now hold each preset
node through a switch to VDD or ground that opens 1 ps into the transient (rgs/preset.py, 1e15 ohm when open).
The same copy then took 2.5 s for its operating point and started from the same state within 20 uV at every
node. The whole tt macro run gave the same figures as with .ic (418.33 uA, 0.0212 uA of settled sleep current, no
wrong bit, Q settling 1.9901 ns), and the access bench at tt gave the same four figures with 164 CPU s against
204 s (`signoff sim` of both benches in the work tree).

Simulator settings were measured on the whole tt macro run and not taken. The first two runs below ran side by
side, and so did the last three.

======================  =====  ===========  =========================================================
Deck at tt              CPU s  Time points  What moved
======================  =====  ===========  =========================================================
.ic presets             1,104  8,632
.ic, bypass=1             948  8,632        settled sleep current 0.0179 uA against 0.0211 uA
switch presets          1,094  8,652
switches, trtol=14        896  6,683        Q settling 2.033 ns against 1.990 ns, 421.0 against 418.3 uA
switches, chgtol=1e-13    730  4,995        78 wrong bits, 441.9 uA
======================  =====  ===========  =========================================================

On the 145 ns copy, abstol=1e-10 and vntol=1e-5 left the 5.6 Newton iterations a time point as they were, so
those iterations are not set by the tolerances.

The CPU time of a run also depends on what runs beside it. The tt macro run of the clean-clone CI of commit
c003b67 took 1,423 CPU s with six runs at once, against 1,104 s for the same deck beside one other run. The
Makefile then ran at most four at once, until CI ran past its time (A CI run past its time).

In the clean-clone CI run of commit 35d10a8, with both changes, the seven whole-macro runs took 142.7 CPU minutes
against 168.7 in that of commit c003b67, the write bench 57.2 against 71.3 and the access bench 14.5 against 20.8,
and the whole of CI 232.8 against 280.2 (README, CPU and memory).

No setting or schedule brings the whole of CI to 120 CPU minutes. A whole-macro run is about 1,000 CPU s with
few runs beside it (82 accesses at about 104 time points, 5.6 iterations a point and 17 to 20 ms an iteration),
and the specification's rows need seven of them, about 117 minutes. The write bench's 205 runs of 15 to 20 s add
about 60. The pending list keeps the budget open with these figures.

A held read that signoff left unmeasured
----------------------------------------

The clean-clone run of commit 35d10a8 ended in SIGNOFF FAIL on the new row held_output, although the access bench
printed 0.55 to 1.28 mV at the five corners against its 100 mV bound: signoff reads a figure that far inside its
bound as printed in the wrong unit and leaves the row unmeasured. The `signoff sim` runs of the held read had said
so in a line that the work-tree check, which read only the printed figures, did not look at. The access bench now
lists held_q_mv in `as_printed`, which tells signoff that the unit is right, and
`signoff sim signoff/riegroundsram.toml access --corner ff --samples 0` then measured the row.

A footer release figure that a footer left on also passes
---------------------------------------------------------

The first deck of the write bench under TM, with the footer back on before the wordline rose, printed 186 mV at
tt for the largest far VG of the whole-row write, against 195 mV with the normal window. The flip's own crowbar
current lifts VG through the footer and rail for about 0.1 ns, so write_footer_release, which takes the largest
VG, passes with a footer that never switches off. VG read 0.4 ns after the wordline reaches half supply tells the
two apart at every corner (at least 71 mV with the footer off, at most 9.4 mV with it on), so both write benches
print it and two project rows hold it (design review, W1). Runs: `signoff sim` of copies of the configuration with
benches/write.sp and benches/write_tm.sp, `--samples 0`, at each corner, work tree.

A controller that Verilator never reset
---------------------------------------

In the first co-simulation of March C- on the transistor macro the flags rose at 1630 ns, one cycle early, and
TWE sat high with TA at 0 while TM was low. Verilator starts every register at zero, and the controller's reset
acts on the falling edge of TMH, which never comes when TMH also starts at zero; Icarus starts TMH unknown and did
not show it. The idle default, which was element 7, is now all zeros, so a register file that powers up cleared is
already in reset. Run: `signoff sim` of a copy of the configuration, bench bist_cosim, `--corner tt --samples 0`,
work tree (before and after the change).

A clock tree on the free-running clock
--------------------------------------

The stock flow's first configuration built its clock tree on CLK itself, with nine buffers and five delay buffers
ahead of the TM latches, and buffered every port. With TM low that drew 71.8 uA at tt, 6.8 uA more with Q toggling,
and the delay buffers moved the TM latch's closing edge 1.2 ns past the CLK pin, against TM's hold of 0.3 ns
(-0.64 ns of hold slack). The tree is now built on the gated clock alone, with clkbuf_2 and no dummy loads, and no
port is buffered: 2.66 uA at tt and 3.52 uA at ff on the cells without their net capacitance, hold slack 0.18 ns at
the fast Liberty. Run: the controller's current deck (python3 -m rgs.bist_current) at tt and ff on each routed
netlist, work tree.

A Q gate that synthesis folded away
-----------------------------------

Q ANDed with TML as an expression, even kept, was restructured by abc so that the reduction of all sixteen bits
took Q directly and would toggle with every read in normal operation. The sixteen AND gates are instantiated as
sky130_fd_sc_hd__and2_1 cells under SYNTHESIS. Run: yosys with read_slang and abc on the typical Liberty,
work tree, with the gates traced in its netlist.

Time points doubled by the bridges
----------------------------------

With the controller's bridges and d_cosim in rgs_macro, ngspice cut trtol to 1, and the first 200 ns of the macro
deck took 315 CPU s and 3,524 time points against 167 s and 1,730 with `set xtrtol=7`, which restores the trtol
that the deck had before. The active current moved by 0.65% and the first Q edge by 0.02 ns. The macro, power-up,
R1 and co-simulation decks set it. Run: the first 200 ns of the macro deck at tt, both ways, work tree.

A write search on a device with no leverage
-------------------------------------------

The model's first write search shifted the pull-down of the node that is low before the write and ran to its
-600 mV bound without a failed write. That device hardly takes part in the write, which the access device and the
pull-up of the node being written decide. The search now shifts both access devices, the device that the screen
runs of the design review (S3) also weaken. Run: `python3 -m rgs.model parameters tt --out DIR`, work tree.

The controller's share of the sleep current
-------------------------------------------

The plan budgets 0.5 uA of the sleep current for the controller. The routed controller's cells, without their net
capacitance, draw 3.52 uA at ff with TM low, because CLK toggles its TM latch, the clock gate's own latch and the
inverter ahead of them, so the macro's sleep current at ff rises from 0.31 uA to about 3.8 uA. The 5 uA row is met
and the 2 uA stretch row is missed. A gate that holds the controller's clock input low while TM is low would remove
most of it, but TM may change while CLK is high, so such a gate must not pass a runt edge; it needs its own review
and is not built.

Keepers that a cold register could not overdrive
------------------------------------------------

The first unclocked keepers of rgs_inreg were plain minimum-width inverters with a 1 um channel. At tt and -40 C
the register bench had 160 of 252 checks wrong, and the access bench at ss read row 14 twice because AR0 never
took its 1: the keeper's nfet beat the hvt pfets of the hold inverter and the transmission gate, and at fs,
-40 C, 1.62 V the write failed outright. Each keeper is now a minimum-width switching device with a 0.15 um channel
in series with a minimum-width device held on (1 um pfet, 4 um nfet), and the hold inverter's pfet and the master
gate's pfet are twice as wide. The register bench then had 0 of 252 checks wrong at fs and sf, -40 and 125 C. Runs:
a scratch register bench (all 21 registers with rgs_clkbuf, rgs_timing and the control wires), work tree.

Write enable gated on the precharge
-----------------------------------

Holding WEN until PRE_B was high removed the overlap of precharge and write driver at the start of a write, but
with a narrower PRE_B driver behind a four-input gate the write time reached 0.712 ns at fs and 0.951 ns at ss.
The gate was removed; the precharge is released from c2 instead of c4, two stages earlier, so PRE_B is high before
WEN rises. Runs: the write bench with the enable and precharge edges measured, at fs, ss and ff, work tree.

A poly pad across the amplifier strip
-------------------------------------

The first drawing of the sense amplifier as one nfet strip left a poly pad joining the BLB input gate to the
SET_B latch gate, and LVS reported BLB shorted to SET_B. The pad was removed. Run: `signoff run` on a copy of the
slice's configuration, work tree.

Narrower latch nfets in the sense amplifier
-------------------------------------------

The cross-coupled nfets of the sense amplifier at 1/0.3 in place of 2/0.3 gave a sigma of 19.4 mV and a 3-sigma
span of -65.0 to +51.4 mV on the 40-sample sense bench at tt, past the 50 mV row, so they stay at 2/0.3. Run:
`signoff sim` of a copy of the configuration, bench sense, `--corner tt`, schematic amplifier.

An output latch that the model's deck started the wrong way
-----------------------------------------------------------

At the fast-cold-high crossing (ff, -40 C, 1.98 V) the access command stopped in its model step: the output
latch of the model's sense deck settled with Q high at the operating point despite its nodeset, so Q never rose
after DLAT and the output delay had no value. The narrower DLAT-gated devices of the output latch changed which
state the operating point found. The deck now sets the latch by .ic, which holds through the operating point.
Run: `python3 tools/run_crossings.py signoff/riegroundsram.toml access t_access_ns split_mv sense_to_dlat_ns`,
work tree, and the model's sense deck at that crossing by hand.

A CI run past its time
----------------------

CI stopped at its 7,200 s while the macro configuration was still running, on the decks of commit 23dc26e, whose
own clean-clone run had taken 77 minutes. The clean-clone run of commit fe61275, with the same decks, took 145
minutes of wall time and 470.7 CPU minutes against 243.6: the machine ran every bench at about twice the CPU time
(the tt write deck alone took 23.7 CPU s under signoff's .spiceinit, against 8.0 to 13.5 s a run in the write bench
of the 23dc26e run). The wall time was set by the order of the runs. signoff starts them in the order of the
specification's rows, four at a time, so the two co-simulations (52 and 53 CPU minutes in that run) started only
after the 205 runs of the write bench, 83 minutes into the macro configuration, and ran alone at the end. Three
changes, each with its run below: the write decks' largest step (A write deck held to 10 ps steps), bypass in the
whole-macro decks and twice the trtol in the co-simulation (Bypass in the whole-macro decks), and as many runs at
once as the cores and the free memory allow at 2.6 GB a run (Makefile), where the Makefile had allowed four. The
clean-clone run of commit d443f25 then took 76 minutes of wall time on the same kind of machine, eight runs at
once, and 361.0 CPU minutes; the co-simulations started 34 minutes into the macro configuration (README, CPU and
memory).

A write deck held to 10 ps steps
--------------------------------

ngspice takes the largest step of a transient as the smaller of its print step and a fiftieth of the run, so the
write bench's `tran 10p 21.20n` stepped every 10 ps through the whole run (2,182 time points, all accepted), and
its 205 runs took 97.0 CPU minutes in the clean-clone run of commit fe61275. The write and TM decks now give a 25 ps
largest step; the truncation error still sets the step through each flip. Scratch copies of that run's decks,
under signoff's .spiceinit, beside other runs:

=========================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                     tt, 10 ps   tt, 25 ps   tt, 50 ps   ss, 10 ps   ss, 25 ps   ss, 50 ps
=========================  ==========  ==========  ==========  ==========  ==========  ==========
t_write_ns                 0.2367      0.2354      0.2347      0.2758      0.2759      0.2742
vg_far_all_mv              273.9       267.7       263.9       181.0       176.6       177.0
vg_far_late_mv             135.0       134.2       134.7       143.8       143.5       146.6
flipped_bits               0           0           0           0           0           0
CPU s                      32.0        11.8        11.4        20.3        10.9        7.8
=========================  ==========  ==========  ==========  ==========  ==========  ==========

The design review's C3 asks the write bench to keep its 10 ps step, because a larger step moves edges. At 50 ps the
write time moved by up to 2.0 ps and the peak VG by 10.0 mV, at 25 ps by up to 1.3 ps and 6.2 mV, for most of the
saving. The whole write bench at tt with its 40 samples at 25 ps (`signoff sim signoff/riegroundsram.toml write
--corner tt -j 8`, work tree) gave 0.2260 to 0.2526 ns against 0.2264 to 0.2542 ns in the fe61275 run, each sample
within 1.7 ps of its earlier figure, vg_far_all within 7.6 mV (247.6 mV at the least against 249.3 mV) and
vg_far_late within 1.9 mV, in 379 CPU s for its 41 runs, eight at once, against 1,134 s four at once.

Bypass in the whole-macro decks
-------------------------------

Options measured on the first 285 ns of the tt macro deck of the clean-clone run of commit fe61275 (settled sleep,
the wake, sixteen reads and seven writes), scratch copies under signoff's .spiceinit, four side by side beside one
other run. The current is the mean supply from 60 to 240 ns (fifteen reads and three writes), without the
controller; the VG peak is that of the macro bench's vg_write measure on the write of row 5 at 265 ns.

================================  ===============  ===========  ============  ==========
Deck at tt, first 285 ns          Analysis, s      Time points  Current, uA   VG peak, mV
================================  ===============  ===========  ============  ==========
as in CI (xtrtol=7)               467.1            2,564        432.61        86.71
bypass=1                          385.8            2,568        432.59        86.78
xtrtol=14                         373.5            2,055        437.98        101.04
bypass=1, xtrtol=14               313.2            2,055        437.95        102.27
================================  ===============  ===========  ============  ==========

On the first 245 ns, method=gear took 547.0 s against 416.9 s and 2,989 time points against 2,135, and reltol=2e-3
gave the same points and figures as xtrtol=14. Bypass leaves the current and the VG peak as they were, so the macro
deck and the co-simulation take it. The looser trtol moves the current and the VG spikes, so the macro bench keeps
xtrtol=7, and only the co-simulation, judged by its two flags, takes xtrtol=14 as well. Whole runs with both
options (`signoff sim signoff/riegroundsram.toml macro --corner tt --samples 0`, and at ff, work tree) read every
word right at both corners and gave 377.85 uA of active current at tt against 375.88 uA, 3.752 uA of sleep current
at ff against 3.760 uA, 309.7 mV of settled VG at ff as before, and 1,172 CPU s against 1,712 s (tt) and 1,700 s
(ff); bist_cosim at tt with both passed (done 1, pass 1) in 10,471 time points and 1,635 CPU s against 14,202 and
3,140 s.

The clean-clone run of commit d443f25, with bypass alone in the macro deck, read every word right at every corner
and in both samples, and moved no figure that a row judges by more than 0.2% from the fe61275 run: 375.90 against
375.88 uA of active current at tt, 3.754 against 3.760 uA of sleep current at ff, and 309.65 against 309.74 mV of
settled VG at ff. The co-simulation passed at tt and ss (10,471 and 10,111 time points against 14,202 and 13,684).
Bypass does move currents of a few tens of nA: the macro's own settled sleep current read 11.7 nA against 15.5 nA
at tt, -20.2 nA against 8.1 nA at ss, 264.6 nA against 271.3 nA at ff, 111.5 against 108.1 nA at sf and 16.6
against 12.5 nA at fs, and its current 1 us after the second sleep's entry, which no row judges, moved by up to
140 nA at ss. A device whose terminals move less than the tolerances keeps its last evaluated current, so such
currents are below what a bypassed run resolves; the datasheet gives the per-corner sleep currents of the macro
from the run without bypass, and the sleep_current row, 1.25 uA inside its bound at ff, moved by 6.7 nA.
