riegroundsram datasheet
=======================

riegroundsram is a 16-word by 16-bit synchronous SRAM hard macro on SKY130 for configuration and scratch storage
in an FPGA fabric. It runs from one supply of 1.62 V to 1.98 V at 100 MHz from -40 C to 125 C. Every access reads
or writes one whole 16-bit word, so there is no column multiplexer and no half-selected cell.

Design
------

Each row of 6T cells returns its storage inverters to ground through its own virtual ground VG. A row footer, a
44/0.15 nfet_01v8 in 22 fingers at the end of the row, connects VG to VSS, and a VG rail strapped in met1 and met2
runs through the sixteen column slices to it. The technique is a gated source: the timing chain switches the
footer of the row being written off for a short window, so the pull-downs of the cells lose their ground and stop
fighting the write drivers, and in sleep every footer is off while a diode-connected nfet clamp holds each VG up
(0.23 to 0.31 V settled at tt, ss, ff and fs, 0.07 V at sf). That source bias reverse-biases the cells' nfets and lowers the drain voltage of their off pull-ups,
so the array leaks less while every cell keeps its data, and the footers come back on within the first access
after SLEEP falls.

.. list-table::
   :header-rows: 1

   * - Block
     - View
     - Function
   * - rgs_bitcell
     - xschem
     - 6T cell under logic rules, nfet sources on VG, pull-ups pfet_01v8_hvt
   * - rgs_footer
     - xschem, drawn
     - footer, sleep clamp, row select gate and driver
   * - rgs_rowdec, rgs_predec
     - xschem
     - 2-to-4 predecoders and a NAND row decoder with wordline driver
   * - rgs_precharge, rgs_write_driver
     - xschem
     - bitline precharge with equalizer, and the write driver
   * - rgs_sense_amp
     - xschem
     - latch-type sense amplifier fired by SE
   * - rgs_dout
     - xschem
     - SR output latch set from both sense outputs, Q driver
   * - rgs_timing, rgs_clkbuf
     - xschem
     - mode latch, clock gate, inverter-chain timing generator, register clock buffer and the data-clock gate
   * - rgs_inreg
     - xschem
     - pin or test input selected by the latched TM, edge-triggered register (21 of them)
   * - rgs_column
     - SPICE, drawn
     - column slice: 16 cells, precharge, write driver and sense amplifier
   * - rgs_bist
     - SystemVerilog, kit cells
     - March C- controller for test mode
   * - rgs_macro
     - SPICE
     - the macro, with the estimated wire loads of the undrawn blocks

The column slice (3.6 um by 91.1 um) and the row footer with its driver (17.5 um by 10.7 um) are drawn in
Magic by the scripts in layout/, pass Magic's full DRC and the kit's KLayout deck, match their schematics in
netgen, and are extracted for every bench that places them. The other blocks are simulated from their schematics
with estimated wire loads.

.. image:: rgs_column.png
   :width: 45%
.. image:: rgs_footer.png
   :width: 45%

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - CLK
     - input
     - 100 MHz, the rising edge starts an access
   * - A[3:0]
     - input
     - word address
   * - D[15:0]
     - input
     - write data
   * - WE
     - input
     - high for a write, low for a read
   * - SLEEP
     - input
     - high puts the macro in retention
   * - TM
     - input
     - high hands the macro to the March C- controller and overrides SLEEP
   * - Q[15:0]
     - output
     - read data, held from the last read through writes and sleep
   * - BIST_DONE, BIST_PASS
     - output
     - controller flags, low while TM is low

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - clock period
     - 10 ns (100 MHz)
   * - setup of A, D, WE before the CLK rise
     - 1.0 ns
   * - hold of A, D, WE after the CLK rise
     - 0.3 ns
   * - setup of SLEEP and TM before the CLK rise
     - 1.0 ns (both are latched while CLK is low)
   * - read access, CLK rise to Q at half supply
     - at most 4.0 ns at every corner; 2.887 ns worst (ss, extracted slice)
   * - write time, wordline at half supply to the crossing of the storage nodes
     - at most 0.8 ns; 0.329 ns worst (sf, 40 mismatch samples, extracted slice)
   * - TM low after power-up
     - at least two rising edges of CLK

Every input is specified for a 50 ohm source with 100 ps edges, and each Q pin for the input of a
sky130_fd_sc_hd__buf_2, 20 fF of routing and the controller's compare input with its route.

Operation
---------

Read
~~~~

A rising edge of the gated clock loads the address and WE registers and starts the timing chain. PRE_B releases
the bitlines, WLEN raises one wordline, and SE fires a fixed inverter-chain delay later, at which point the read
wordline falls. The sense amplifiers resolve the bitline split, DLAT sets the SR output latches, and Q drives the
pins. Q keeps its value until the next read, through writes and sleep. At the slow corner the read wordline is at
half supply about 1.4 ns after CLK, SE follows 0.42 ns after WLEN, and the far slice's bitline split at SE is at
least 188 mV at every corner against a 50 mV offset bound.

Write
~~~~~

The sixteen data registers load only in a write: their clock DCLK is GCLK gated by the WE register's master
latch, so a read leaves them and their clock still. WEN enables the sixteen write drivers, and WFOOT switches off the
footer of the selected row from before the wordline rises until after the worst write time, but before the
wordline falls, so the flipped cells regenerate while they are still driven. The assist depends on the data: when
all sixteen bits flip no cell of the row grounds VG and it rises by 100 to 300 mV, while with one bit flipping the
fifteen held cells ground VG and the flipping cell gets almost no assist. The hardest field write is therefore one
bit flipping against fifteen held, and write_time is the worse of both patterns.

Sleep
~~~~~

SLEEP and TM pass a mode latch that is open while CLK is low, so an edge of either while CLK is high takes effect
at the falling edge and never cuts an access short. While the latched SLEEP is high and TM low the clock is gated,
no access starts, every footer is off and the precharge holds the bitlines at VDD. A, D and WE must be held still
while SLEEP is high. Their registers' masters are open while the clock is gated, so every change of an input draws
supply current, and the sleep current is given for inputs held still. Each VG then settles at the level where the
row's cell leakage into it equals the clamp's current. When the latched SLEEP falls the footers turn on at once,
and VG is below 10 mV when the first wordline reaches half supply, so a read issued on the first clock edge after
SLEEP falls returns the data written before sleep.

Test mode
~~~~~~~~~

With TM high the input registers take TA, TD and TWE from the controller in place of A, D and WE, and the timing
chain returns the footer of a written row by the time the wordline reaches half supply and ends the write wordline
earlier. TD is broadcast to all sixteen data bits, so every write of the controller flips the whole row, and the
short window makes every screening write at least as hard as the hardest field write: a cell whose write margin is
too thin for the window fails in test mode although it still passes a one-bit field write.

The controller (rgs_bist) runs one word-wide March C- over the sixteen words, {up(w0); up(r0,w1); up(r1,w0);
down(r0,w1); down(r1,w0); up(r0)}, 160 operations. It is clocked on the falling edge of CLK, so its outputs have
5 ns of setup and hold at the macro's registers, and it registers the reduced Q at the falling edge after each read
and compares it one cycle later. TM passes a latch open while CLK is low and then a second one open while CLK is
high, whose output resets the controller and gates its clock, so the reset changes only while CLK is high. With TM
raised 1.0 ns before a CLK rise, BIST_DONE rises 1615 ns after that rise (the 162nd controller edge), with BIST_PASS high
only if no read miscompared. Both flags then hold until TM falls, and fall at the first CLK rise after TM is
latched low. TM overrides SLEEP: a March C- started while SLEEP is high runs as if SLEEP were low.

Results
-------

Every figure is from the clean-clone `.ci/run` of commit 23dc26e (`signoff run` of every configuration, exit 0),
but those of the macro, write, write_tm and bist_cosim benches, whose decks have changed since, which are from that
of commit d443f25 (exit 0).
Figures are the worst over the corners and samples that each row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst at
     - Source
     - Bench
   * - function_typical
     - 0 bits
     - 0
     - tt
     - extracted slice and footer
     - macro
   * - function
     - 0 bits
     - 0 at every corner
     - all
     - extracted slice and footer
     - macro
   * - function_mismatch
     - 0 bits
     - 0 in both samples
     - tt, 2 samples
     - extracted slice and footer
     - macro
   * - read_access
     - at most 4.0 ns
     - 2.887 ns
     - ss
     - extracted slice
     - access
   * - read_access_stretch
     - at most 3.0 ns (stretch)
     - 2.887 ns
     - ss
     - extracted slice
     - access
   * - sense_offset
     - within 50 mV, 3 sigma
     - -38.8 to +30.8 mV
     - tt, 40 samples
     - schematic
     - sense
   * - write_time
     - at most 0.8 ns
     - 0.329 ns
     - sf, sample 23
     - extracted slice
     - write
   * - read_snm
     - at least 100 mV
     - 429.2 mV
     - 125 C, 1.62 V, sample 21
     - schematic cells, extracted footer
     - snm
   * - active_current
     - at most 300 uA
     - 375.9 uA for half B (missed); half A 345.7 uA
     - tt
     - extracted slice and footer, routed controller's cells without their net capacitance
     - macro
   * - sleep_current
     - at most 5 uA
     - 3.75 uA
     - ff, A, D and WE still
     - extracted slice and footer, routed controller's cells without their net capacitance
     - macro
   * - sleep_current_stretch
     - at most 2 uA (stretch)
     - 3.75 uA (missed)
     - ff, A, D and WE still
     - extracted slice and footer, routed controller's cells without their net capacitance
     - macro
   * - sleep_retention
     - 0 bits
     - 0 at every corner
     - all
     - extracted slice and footer
     - macro
   * - wake_read
     - 0 bits
     - 0 at every corner
     - all
     - extracted slice and footer
     - macro
   * - model_access
     - at most 15%
     - 0.71%
     - fs
     - model against the extracted slice
     - access
   * - bist_transistor_pass
     - 1
     - 1
     - tt, ss
     - extracted slice and footer, RTL in Verilator
     - bist_cosim
   * - bist_transistor_done
     - 1
     - 1
     - tt, ss
     - extracted slice and footer, RTL in Verilator
     - bist_cosim
   * - bist_model_bench
     - 0 failures
     - 0
     - five corners of the model
     - model, RTL in Icarus
     - bist_model
   * - bist_reset
     - 0 outputs
     - 0
     - logic
     - RTL in Icarus
     - bist_reset
   * - bist_route_violations
     - 0
     - 0
     - flow
     - routed netlist
     - bist_flow
   * - bist_setup_slack
     - at least 0 ns
     - 0.000 ns
     - slow Liberty
     - routed netlist
     - bist_flow
   * - bist_hold_slack
     - at least 0 ns
     - 0.181 ns
     - fast Liberty
     - routed netlist
     - bist_flow
   * - read_split (project)
     - at least 100 mV
     - 208.9 mV
     - fs
     - extracted slice
     - access
   * - sense_to_latch (project)
     - at least 0.05 ns
     - 0.241 ns
     - ff
     - extracted slice
     - access
   * - held_output (project)
     - at most 100 mV
     - 1.27 mV
     - ff
     - extracted slice
     - access
   * - write_footer_release (project)
     - at least 100 mV
     - 176.6 mV
     - ss
     - extracted slice and footer
     - write
   * - write_footer_hold (project)
     - at least 50 mV
     - 133.5 mV
     - fs
     - extracted slice and footer
     - write
   * - tm_write (project)
     - 0 bits
     - 0 at every corner
     - all
     - extracted slice and footer
     - write_tm
   * - tm_footer_on (project)
     - at most 40 mV
     - 9.2 mV
     - ss
     - extracted slice and footer
     - write_tm
   * - sleep_vg_low, sleep_vg_high (project)
     - 250 to 550 mV
     - 309.7 mV
     - ff
     - extracted footer
     - macro
   * - powerup (project)
     - 0 bits
     - 0
     - tt, ss, ff
     - extracted slice and footer
     - powerup
   * - bist_reset_flags (project)
     - 0
     - 0
     - logic
     - RTL in Icarus
     - bist_reset
   * - rgs_column write_time
     - at most 0.8 ns
     - 0.297 ns
     - sf
     - schematic of the slice (held there by its configuration)
     - slice_write
   * - rgs_footer wake_read
     - 0 bits
     - 0 at every corner
     - all
     - schematic of the footer (held there by its configuration)
     - footer_wake
   * - rgs_footer wake_vg (project)
     - at most 10 mV
     - 6.1 mV
     - ff
     - schematic of the footer (held there by its configuration)
     - footer_wake

active_current has been missed through three recorded attempts and stands in the pending list; the leaner periphery
that it needs is later work. The sleep current now includes the controller, whose 3.49 uA at ff (its routed cells
without their net capacitance) puts the stretch row out of reach in this cut (Design failures, The controller's
share of the sleep current).


Characteristics
---------------

Characteristics that no row judges are given here with the run that made them.

Settled sleep VG
~~~~~~~~~~~~~~~~

The macro bench starts from the settled sleep state and prints every row's VG there. Lowest and highest over the
sixteen rows, extracted footer, from the clean-clone run of commit 23dc26e, whose macro deck ran without bypass:


.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest VG
     - Highest VG
     - Macro's sleep current
     - Controller's sleep current, routed controller's cells without their net capacitance
   * - tt
     - 227.0 mV
     - 227.0 mV
     - 0.015 uA
     - 2.65 uA
   * - ss
     - 292.7 mV
     - 292.8 mV
     - 0.008 uA
     - 2.30 uA
   * - ff
     - 309.7 mV
     - 309.7 mV
     - 0.271 uA
     - 3.49 uA
   * - sf
     - 67.8 mV
     - 67.8 mV
     - 0.108 uA
     - 2.45 uA
   * - fs
     - 308.1 mV
     - 308.2 mV
     - 0.012 uA
     - 2.31 uA

In the run of commit d443f25, whose macro deck takes bypass, every VG above agrees within 0.1 mV, and the macro's
own sleep current reads 0.012 (tt), -0.020 (ss), 0.265 (ff), 0.112 (sf) and 0.017 uA (fs). Bypass keeps a device's
last evaluated current while its terminals move less than the tolerances, so a bypassed run does not resolve a
current of a few tens of nA (Design failures, Bypass in the whole-macro decks); the table keeps the figures of the
run without it. The sleep_current row at ff reads 3.75 uA in the bypassed run against 3.76 uA.

The bench starts every corner from its operating point, the level that a long sleep reaches; at sf the fast nfet's footer
off-current outweighs the row's leakage, so VG settles low and the leakage saving of the source bias is lost there,
while retention and sleep current are still met. One row with its footer at the operating point shows the same
against temperature:

.. image:: plot_sleep_temperature.png
   :width: 80%

Supply current
~~~~~~~~~~~~~~

The macro bench's active supply current at each corner, with the controller's share (clean-clone run of d443f25).
Each half is the mean over 16 cycles of alternating reads and writes at 100 MHz: half A writes each word's
inverse back after reading it, half B writes the complement of the data just read to word 15 - w, so that every
address bit, every cell of the written word and every Q bit change. The specification's row judges the larger.

.. list-table::
   :header-rows: 1

   * - Corner
     - Half A, total
     - Half B, total
     - of which the controller, routed controller's cells without their net capacitance
   * - tt
     - 345.7 uA
     - 375.9 uA
     - 2.66 uA
   * - ss
     - 303.2 uA
     - 328.2 uA
     - 2.30 uA
   * - ff
     - 403.5 uA
     - 438.3 uA
     - 3.50 uA
   * - sf
     - 312.6 uA
     - 339.4 uA
     - 2.45 uA
   * - fs
     - 303.4 uA
     - 331.2 uA
     - 2.32 uA

Charge per cycle by block, at tt, from the charge bench (rgs/charge.py: the macro bench up to the end of its
alternating window at a 0.5 ns step, each block on its own supply source, extracted slices, work tree of commit
23dc26e, before the macro deck, whose options the charge deck copies, took bypass), for the two halves of the
window:

.. list-table::
   :header-rows: 1

   * - Block
     - half A, pC a cycle
     - half B, pC a cycle
   * - timing chain and control drivers
     - 0.772
     - 0.776
   * - clock gate, GCLK and register clocks
     - 0.231
     - 0.231
   * - input registers
     - 0.412
     - 0.543
   * - decoders and wordlines
     - 0.162
     - 0.287
   * - footers
     - 0.112
     - 0.122
   * - precharge and bitlines
     - 0.565
     - 0.586
   * - cells
     - 0.080
     - 0.090
   * - write drivers
     - 0.020
     - 0.023
   * - sense amplifiers
     - 0.451
     - 0.451
   * - output latches and Q pins
     - 0.626
     - 0.624
   * - all, as supply current
     - 343.1 uA
     - 373.1 uA

The controller is not in the charge bench. The macro bench adds its 2.66 uA at tt, from its routed cells without
their net capacitance.

Write time and read margin
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plot_write_spread.png
   :width: 60%

.. image:: plot_butterfly.png
   :width: 40%

The worst write at sf over 40 samples is one bit flipping against fifteen held, 0.329 ns (sample 23), and the
all-bit write is about 30 ps faster (0.300 ns at worst). The worst read butterfly is sample 21 at 125 C and 1.62 V, 429.2 mV.

Model
-----

The model (rgs/model.py) gives read access, write time and bit-failure probability from block benches that the
same command runs at the same corner, so none of its parameters is a constant fitted by hand. The access bench runs
the read-path benches at its own corner and prints the model's read access beside the transistors'
(model_access_ns, model_error_pct); the word model of the controller's cocotb bench and the long sweep call the
same functions.

.. list-table::
   :header-rows: 1

   * - Block bench
     - Parameters
   * - model_chain (clock buffer, address registers, predecoders, sixteen row decoders, row 15 with its cells,
       sixteen sense amplifiers and output latches as loads; read, write and TM)
     - CLK to wordline at half supply, to SE and to DLAT; wordline ramp and width in the normal and TM writes;
       footer window
   * - model_bitline (extracted slice)
     - bitline capacitance, cell read current and its sensitivity to the read devices' thresholds
   * - model_sense
     - the amplifier's own offset, its sense delay at 40 to 320 mV past that offset, its offset sensitivity to
       XM1 to XM4, and the output delay rising and falling into the full Q load
   * - model_cell, model_row
     - the write limit of the cell (threshold shift on both access devices at which a write with the long
       wordline fails), flip times near that limit, the limit at 100 mV of VG, the limit's sensitivity to each
       cell device, the row's VG in one-bit and all-bit writes, the read and hold butterflies at the row's VG and
       the settled sleep VG

Read access is the later of DLAT and the amplifier's decision, plus the output delay:

    t_access = max(t_SE + t_sense(V_split - V_os), t_DLAT) + t_out,  V_split = I_read (t_SE - t_WL) / C_BL

Write time follows t = t_c + K / sqrt(F - s), where s is the access devices' threshold shift and F the limit, at
the assisted rate while the footer is off and the plain rate after it, and is infinite when the flip does not end
within the wordline. A cell "writes" when its time is finite. Bit-failure probability is sampled from the kit's
threshold mismatch (3.36 mV um over sqrt(W L) with the nfet geometry factor, 5.5 mV um for the pfet_01v8_hvt pull-ups)
through the measured sensitivities, for read disturb, write failure within the window, retention at the sleep VG,
and a read whose split does not exceed the amplifier's offset. Where no sample of a point fails, the probability is
the Gaussian tail of the linearised margin and says so.

Against the transistors the model's read access is within 1% at every point run: 0.33% at tt, 0.67% at ss, 0.12%
at ff, 0.25% at sf and 0.71% at fs in the access bench of the clean-clone run of 23dc26e, and 0.20% to 0.53% over
1.62 to 1.98 V and -40 to 125 C at typical process (`signoff sim -j 3 signoff/riegroundsram.toml access --corner tt
--samples 0 --at vdd=1.62,1.8,1.98 --at temp=-40,27,125`, work tree of this revision, extracted slice). The macro's
sleep current in the table above excludes the fabric's cells on the Q pins, which take their own supply in the
bench since this revision. The model is always a little fast, by 2 to 19 ps. Because DLAT gates Q, the access is in effect the chain's CLK-to-DLAT
time plus the output delay, and the model is weakest where that stops being true: its bitline split is 26% high at
tt and 46% high at ss, because it ignores the wordline ramp and the far cell's VG, and a corner at which the
amplifier resolved after DLAT would show that error in the access time. The model's screen shift (the access-device
shift that passes a one-bit field write and fails the TM write) is 391.5 mV at tt against 370 to 388 mV on the
transistors (design review, S3).

.. image:: plot_access_model.png
   :width: 60%

The long mismatch sweep is `make sweep` (python3 -m rgs.sweep --corner tt --out build/sweep): 100,000 samples a
point, seed 1, at 1.62, 1.8 and 1.98 V and six footer windows from the TM window to 1.0 ns after the wordline's
half-supply crossing, 18 points in 126 CPU s. No sample of any mechanism failed. The linearised margins at tt are 19
to 20 sigma for a one-bit write, 23 to 27 sigma for the read at the amplifier, 36 to 37 sigma for read disturb and
41 to 51 sigma for retention at the sleep VG. The footer window moves the all-bit write limit (394 to 414 mV at
1.8 V) but hardly the one-bit limit, because one bit flipping against fifteen held gets almost no assist.

.. image:: plot_failure_window.png
   :width: 80%

Verification
------------

Every row is judged by the sign-off command `signoff run` on three configurations: signoff/riegroundsram.toml
(the macro, kind models, five corners: tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf 1.62 V 125 C, fs
1.62 V -40 C, with the res and cap corners high at ss and low at ff), and signoff/rgs_column.toml and
signoff/rgs_footer.toml (the drawn blocks, kind analog, with DRC, LVS and extraction). Mismatch samples use fixed
seeds.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - macro
     - the whole macro from the settled sleep state: wake, 16 reads, the checkerboard, alternating reads and
       inverse writes, a complement read, 1 us of sleep, wake and 16 reads, strobed at 4.0 ns; then the routed
       controller's cells alone with TM low and without their net capacitance, whose current is added
   * - access
     - the critical path with the far slice extracted, both data polarities with the sense offset at its bound
       against the data, a read of the data Q already holds, and the model's read-path benches
   * - write, write_tm
     - one row across sixteen slices, the far slice extracted: one bit flipping against fifteen held and all
       sixteen flipping with the normal window, and three whole-row writes under TM
   * - snm, sense
     - the far cell's read butterfly through its row's rail and footer; the sense amplifier's offset search
   * - powerup
     - the whole macro from a VDD ramp, two writes and three reads
   * - bist_cosim
     - the whole transistor macro with the controller in Verilator through d_cosim, from TM low, TM raised 1.0 ns
       before a CLK rise, to BIST_DONE
   * - bist_model, bist_reset, bist_flow
     - the cocotb bench around the word model at every corner of the model; the Icarus reset test from TM high
       and from TM low at power-up; the kit's stock OpenROAD flow at the slow and fast Liberty with a 5% derate
   * - slice_write, footer_wake
     - the drawn slice's far cell written, and the drawn footer's first read after SLEEP falls

Four planted faults, each a patch applied to a copy by signoff, must each turn a passing item into a failing one: a
bitline via on the wrong line (LVS of rgs_column), the write-enable gate fed the inverted WE (write_time of
rgs_column), the sense amplifier's BL input device drawn at half width (sense_offset; the model's own offset of the
amplifier moved from -3.5 mV to 157.5 mV and its read-failure tail from 3.9e-135 to 7.1e-42 at tt on the
amplifier of commit d8f9afb), and the
controller's fail register written with the current compare alone (bist_model_bench).

The datasheet's curves are drawn by tools/plot_datasheet.py from these runs, made in the work tree outside CI.
The access, write and failure curves and the slice's drawing are from this revision. The butterfly and sleep
curves are from the runs of commit d8f9afb's work tree: their benches hold only cells, a row's rail and footer,
which this revision does not change.

.. list-table::
   :header-rows: 1

   * - Plot
     - Run
   * - plot_access_model.png
     - `signoff sim -j 3 signoff/riegroundsram.toml access --corner tt --samples 0 --at vdd=1.62,1.8,1.98 --at
       temp=-40,27,125` (extracted slice; model and transistors from the same runs)
   * - plot_write_spread.png
     - `signoff sim signoff/riegroundsram.toml write --corner sf` (40 samples, extracted slice)
   * - plot_butterfly.png
     - the same, bench snm, `--corner tt --samples 40 --at temp=125 --at vdd=1.62`, sample 21 (schematic cells,
       extracted footer)
   * - plot_sleep_temperature.png
     - the same with benches/sleep_row.sp added as a bench, `--corner ff`, `tt` and `ss`, `--samples 0
       --schematic` (one row and its footer at the operating point, five temperatures)
   * - plot_failure_window.png
     - `make sweep` (model)
   * - rgs_column.png, rgs_footer.png
     - tools/plot_layout.py on the built layouts
