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
