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
another solution. The high node of every cell, output latch and register slave is now held with .ic through the
operating point and released at the start, and the same bench at tt then read every word right, with every row's
VG at 227 mV.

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
