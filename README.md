# riegroundsram

riegroundsram is a 16-word by 16-bit synchronous SRAM hard macro on SKY130 for configuration and scratch storage
in an FPGA fabric. Every access reads or writes a whole row, so there is no column multiplexer and no half-selected
cell. The storage inverters of each row return to ground through the row's own virtual ground VG, which a row
footer (nfet_01v8) connects to VSS. While a row is written, the timing chain switches its footer off, so the cells'
pull-downs stop fighting the write drivers. In sleep every footer is off, and a diode-connected nfet clamp lets each
VG settle near 0.4 V, which cuts the array's leakage while the data is kept.

Every block is built from kit devices and simulated as transistors. The column slice and the row footer with its
driver are drawn (layout/, Magic scripts run by the Makefile), pass DRC and LVS in their own configurations, and
every bench of the macro simulates their extracted netlists, with parallel fingers merged
(tools/merge_extracted.py); the other blocks are simulated from their schematics. The March C- controller
(rtl/rgs_bist.sv) is synthesisable SystemVerilog taken through the kit's stock OpenROAD flow, placed in rgs_macro
through ngspice's d_cosim with Verilator for transistor runs, and run in Icarus around a Python word model of the
macro. The Python model (rgs/model.py) gives access time, write time and bit-failure probability from block
benches run at the same corner. The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Everything that is not
met or not built stands in [signoff/pending](signoff/pending).

## Block diagram

```
 CLK  SLEEP  TM           A[3:0]  WE  D[15:0]          (TA TD TWE from rgs_bist while TM is latched high)
  |     |    |               |    |     |
  v     v    v               v    v     v
 +----------------------+   +------------------------------+
 | rgs_timing           |   | rgs_inreg x21                |
 | mode latch (open     |-->| test-input mux on TML,       |
 | while CLK is low),   |   | register on GCLK             |
 | clock gate, chain    |   +---+--------------+-----------+
 +--+---+---+---+---+---+       | A            | WE, D
  PRE_B WLEN SE WEN WFOOT SLP   v              |
    |    |   |   |   |    |  +-----------+     |       +---------------------------------+
    |    +---|---|---+----+->| rgs_predec|     |  WL   | rgs_column x16                  |
    |        |   |           | x2        |     |  VG   | 16 rgs_bitcell, rgs_precharge,  |
    |        |   |           | rgs_rowdec|------------>| rgs_write_driver, rgs_sense_amp |
    |        |   |           | rgs_footer|     |       +----------------+----------------+
    |        |   |           | x16       |     |                        | SET_B, RST_B
    +--------+---+---------->+-----------+     +------->                v
                                                             rgs_dout x16 (SR latch, Q driver) --> Q[15:0]
```

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 23dc26e (`signoff run` of every configuration,
77 minutes of wall time on 8 cores, exit 0), but those of the macro, write, write_tm and bist_cosim benches, whose
decks have changed since (CPU and memory), which come from that of commit d443f25 (76 minutes on 8 cores, exit 0);
the column slice and the row footer are taken from their extracted layouts in every bench that places them and
every other block from its schematic, unless the row says otherwise.
Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 125 C), sf (1.62 V, 125 C) and fs (1.62 V, -40 C).
signoff's own table of the run words every row "on the schematic", because the blocks that are not drawn stay
schematics; its notes name them, and the slice and footer are not among them. The same figures, with their
sources, are in the datasheet (doc/datasheet.rst, Results).

| Row | Limit | Figure | Bench and corners | Status |
| --- | --- | --- | --- | --- |
| function_typical | 0 bits | 0 | macro, tt | met |
| function | 0 bits | 0 at every corner | macro, all five | met |
| function_mismatch | 0 bits | 0 in both samples | macro, tt, 2 fixed-seed samples | met |
| read_access | 4.0 ns | 2.887 ns worst (ss); tt 1.857, ff 1.538, sf 2.354, fs 2.194 | access, all five | met |
| read_access_stretch | 3.0 ns | 2.887 ns (ss) | access | met (stretch) |
| sense_offset | within 50 mV, 3 sigma | -38.8 to +30.8 mV | sense, tt, 40 samples, schematic | met |
| write_time | 0.8 ns | 0.329 ns worst (sf, sample 23) | write, all five, 40 samples each | met |
| read_snm | 100 mV | 429.2 mV worst (125 C, sample 21) | snm, tt, 1.62 V, 40 samples each, schematic cells with the extracted footer | met |
| active_current | 300 uA | 375.9 uA for half B (373.2 uA macro, 2.66 uA controller without its net capacitance); half A 345.7 uA | macro, tt | missed, pending |
| sleep_current | 5 uA | 3.75 uA (0.26 uA macro, 3.49 uA controller without its net capacitance), settled | macro, ff, A, D and WE still | met |
| sleep_current_stretch | 2 uA | 3.75 uA | macro, ff, A, D and WE still | missed (stretch, gates nothing) |
| sleep_retention | 0 bits | 0 at every corner | macro, all five | met |
| wake_read | 0 bits | 0 at every corner | macro, all five | met |
| model_access | 15% | 0.71% worst (fs); tt 0.33, ss 0.67, ff 0.12, sf 0.25 | access, all five, model | met |
| bist_transistor_pass, bist_transistor_done | 1 | 1 and 1 at tt and ss | bist_cosim, tt, ss | met |
| bist_model_bench | 0 failures | 0, five corners of the model, good memory and six defects | bist_model | met |
| bist_reset | 0 outputs | 0 unknown outputs | bist_reset | met |
| bist_route_violations | 0 | 0 | bist_flow | met |
| bist_setup_slack | at least 0 ns | 0.000 ns (the TM latch borrows) | bist_flow, slow and fast Liberty, 5% derate | met |
| bist_hold_slack | at least 0 ns | 0.181 ns (fast Liberty) | bist_flow | met |
| read_split (project) | at least 100 mV | 208.9 mV worst (fs) | access, all five | met |
| sense_to_latch (project) | at least 0.05 ns | 0.241 ns worst (ff) | access, all five | met |
| held_output (project) | at most 100 mV | 1.27 mV worst (ff) | access, all five | met |
| write_footer_release (project) | at least 100 mV | 176.6 mV worst (ss) | write, all five | met |
| write_footer_hold (project) | at least 50 mV | 133.5 mV worst (fs) | write, all five | met |
| tm_write (project) | 0 bits | 0 at every corner | write_tm, all five | met |
| tm_footer_on (project) | at most 40 mV | 9.2 mV worst (ss) | write_tm, all five | met |
| sleep_vg_low, sleep_vg_high (project) | 250 to 550 mV | 309.7 mV | macro, ff | met |
| powerup (project) | 0 bits | 0 at tt, ss and ff | powerup | met |
| bist_reset_flags (project) | 0 | 0 | bist_reset | met |

The read access at ss fell from 2.933 ns to 2.887 ns with the redrawn sense amplifier, so the stretch row is met
with 0.11 ns to spare. The macro bench's supply current at the other corners, which no row judges, is 328.2 (ss),
438.3 (ff), 339.4 (sf) and 331.2 uA (fs) for half B.

The rows of the two drawn blocks' own configurations:

| Configuration | Checks | Rows |
| --- | --- | --- |
| rgs_column | DRC 0 in Magic's full rules and the kit's KLayout deck, LVS match, extraction, both planted faults caught (a bitline via on the wrong line by LVS, the write-enable gate fed the inverted WE by write_time) | write_time: 0.297 ns worst (sf), held to the schematic of the slice because the configuration lists the undrawn cells of its bench (pending) |
| rgs_footer | DRC 0, LVS match, extraction | wake_read 0 bits and wake_vg at most 6.1 mV (ff) at all five corners, held to the schematic for the same reason |

The macro configuration's two planted faults were caught in the same run: the sense amplifier's input device at
half width by sense_offset (204.0 mV against 50 mV), and the controller's fail register written with the current
compare alone by bist_model_bench (25 failures).

The supply currents include the March C- controller. The macro bench's command (rgs/macro_bench.py) runs the macro
deck, then the controller's routed netlist on kit cells alone, without its nets' capacitance, at the same corner
with TM low, CLK running and Q toggling as in the active window (static for sleep), and adds the controller's mean
current to the macro's (printed apart as i_bist_active_ua and i_bist_sleep_ua: 2.66 and 2.65 uA at tt, 3.50 and
3.49 uA at ff). The fabric's cells on the Q pins take a supply of their own in the bench, so that the figure is the
macro's. The controller's share of the sleep current is seven times the plan's 0.5 uA budget (Design failures, The
controller's share of the sleep current). The sleep current is the settled current: the bench starts from the
settled sleep state and reads the supply over five clock periods there, before the first wake. Over the last five
periods of the second sleep, 1 us after entry from written data, the bench prints i_sleep_entry_ua for the macro
alone, which no row judges (0.249 uA at ff).

The macro bench is a functional run with a 20 ns largest step and strobes Q at the 4.0 ns read-access limit; the
timing figures come from the access bench at a 10 ps step and the write bench at a 25 ps largest step. The same
deck at tt with a 0.1 ns largest step (`python3 tools/gen_macro_bench.py --fine build/try/macro_fine 0.1` and
`signoff sim build/try/macro_fine/macro_fine.toml macro_fine --corner tt --samples 0`, outside CI, on the extracted
slices, in the work tree of commit 9362bf4) agrees with the CI run:

| Figure at tt | 20 ns step (CI run) | 0.1 ns step |
| --- | --- | --- |
| wrong bits (errors, sleep_errors, wake_errors) | 0, 0, 0 | 0, 0, 0 |
| i_active_ua | 418.33 | 416.92 |
| latest Q at half supply after its CLK edge, over the checked reads (q_settle_ns) | 1.990 ns | 1.991 ns |
| VG 1 ns before the second wake | -131 mV | -54 mV |
| time points, CPU s | 8,632, 1,781 | 22,664, 2,525 |

The active current differs by 0.3%, under the 3% at which CI would take the finer step. The coarse step does
misplace the slow recovery of VG in the second sleep, which no row judges. The macro deck has since taken bypass,
which moved the active current at tt by 0.02 uA and the settled sleep current of the macro alone by up to 28 nA
(Design failures, Bypass in the whole-macro decks).

## Read path

The access bench reads row 14 and then row 15 on a core in which the far slice is the extracted drawing and every
other slice holds only those two rows, with the far slice's sense amplifier shifted by the offset bound against the
data read. It prints, besides the access time, the far slice's bitline split when SE crosses half supply and the
time from the winning sense output at half supply to DLAT at half supply. Extracted slice, same run as above:

| Corner | t_access_ns | split_mv | sense_to_dlat_ns |
| --- | --- | --- | --- |
| tt | 1.897 | 284.5 | 0.160 |
| ss | 2.933 | 236.3 | 0.297 |
| ff | 1.579 | 269.3 | 0.131 |
| sf | 2.405 | 312.0 | 0.240 |
| fs | 2.236 | 188.4 | 0.155 |

In the first cut the split at SE was 863 mV at ss and the bitline then fell to 0.16 V, because the read wordline
stayed on past SE. The retimed chain ends the read wordline with SE (WLEN from 0.63 to 0.94 ns after CLK at tt in
the chain deck with lumped loads), fires SE 0.30 ns after WLEN at tt and 0.42 ns at ss, and opens DLAT 0.44 ns and
0.68 ns after SE. Those chain-deck times were taken before the nfets of d1 and d3 were lengthened to 0.75 and
0.7 um, which keeps the read wordline on longer and opens DLAT later where the nfets are slow, for the fast-cold
and fs-hot crossings (doc/crossings.rst); the access bench above includes that change.

Q is preset to the data of row 14, so the first read fetches what Q already holds and the output latch opens on a
decision that changes nothing. The bench prints the largest move of any Q bit during that read (held_q_mv, row
held_output); an output latch opened on an undecided sense amplifier would pull up both of its sides and glitch Q.
The second read toggles Q and gives the access time as before. The figures below are from the clean-clone run of
commit 35d10a8 (extracted slice), which gave the table's t_access_ns, split_mv and sense_to_dlat_ns at every corner
to the last digit.

| Corner | held_q_mv, Q held low | held_q_mv, Q held high |
| --- | --- | --- |
| tt | 0.90 | 0.44 |
| ss | 0.55 | 0.32 |
| ff | 1.28 | 0.48 |
| sf | 0.72 | 0.41 |
| fs | 0.70 | 0.34 |

## Charge per cycle

Charge drawn in one cycle by each block over the two halves of the macro bench's alternating window, at tt, on
the extracted slices, from the charge bench (rgs/charge.py): the macro bench up to the end of its alternating
window at a 0.5 ns largest step, each block on its own supply source. The drawn slice is split among the
precharge, write, sense and cell supplies by the nets that each device and capacitor touches. Half A reads word w
and writes its inverse back; half B reads word w and writes the complement of the data just read to word 15 - w,
so that every address bit, every cell of the written word and every Q bit change (Plan of the leaner periphery).
The first cut is the design of commit c232ca4 with the two-half sequence, and the change as built is this
revision's; both runs were made in the work tree with `python3 -m rgs.charge --configuration build/NAME` and
`signoff sim build/NAME/NAME.toml charge --corner tt --samples 0`. The controller's share is added from the macro
bench at tt (2.66 uA, its routed cells without their net capacitance).

| Block | First cut, A, pC | First cut, B, pC | As built, A, pC | As built, B, pC |
| --- | --- | --- | --- | --- |
| timing chain and control drivers | 0.856 | 0.857 | 0.772 | 0.776 |
| clock gate, GCLK and register clocks | 0.366 | 0.365 | 0.231 | 0.231 |
| input registers | 0.335 | 0.442 | 0.412 | 0.543 |
| decoders and wordlines | 0.159 | 0.264 | 0.162 | 0.287 |
| footers | 0.110 | 0.120 | 0.112 | 0.122 |
| precharge and bitlines | 0.641 | 0.660 | 0.565 | 0.586 |
| cells | 0.080 | 0.085 | 0.080 | 0.090 |
| write drivers | 0.028 | 0.032 | 0.020 | 0.023 |
| sense amplifiers | 0.879 | 0.880 | 0.451 | 0.451 |
| output latches and Q pins | 0.647 | 0.643 | 0.626 | 0.624 |
| the fabric's cells on the Q pins (bench load) | 0.056 | 0.055 | own supply | own supply |
| all, as supply current with the controller (cells without net capacitance) | 418.2 uA | 442.8 uA | 345.7 uA | 375.8 uA |

Half B is the worse by about 30 uA on both designs: the address and data registers and the predecoders toggle on
every cycle. The drawn sense amplifier lost half its charge (XL and XR extract at about 3.7 fF against 15.5 fF
before, SET_B and RST_B at 7.7 fF against 12.7 fF), the clock row lost the data registers' clock in reads, and
the precharge and write drivers lost their oversize. The input registers went up: their charge is the data
toggling through the multiplexer, hold inverter and master, and the unclocked keepers needed wider write paths. The
macro still draws about 76 uA more than the specification allows (signoff/pending); the plan's budget against
these figures is in Plan of the leaner periphery.

## CPU and memory

CPU seconds are those that every run printed (cpu_s), and peak memory the largest resident set of a run
(peak_mem_mb), both printed by each bench. For a command bench that runs several decks, the command's own total is
counted. The figures are from the clean-clone `.ci/run` of commit d443f25: 76 minutes of wall time on 8 cores, with
eight runs at once. The last column is the clean-clone run of commit fe61275, whose decks are those of commit
23dc26e, on the same kind of machine with four runs at once: 145 minutes, and CI stopped that revision at its 120
minutes (Design failures, A CI run past its time).

| Configuration and bench | Runs | CPU s a run | CPU minutes | Peak memory | CPU minutes, fe61275 |
| --- | --- | --- | --- | --- | --- |
| riegroundsram macro (with the controller's current) | 7 | 1,562 to 1,675 | 188.7 | 2,360 MB | 208.6 |
| riegroundsram bist_cosim | 2 | 1,928 (tt), 2,020 (ss) | 65.8 | 2,361 MB | 105.7 |
| riegroundsram write | 205 | 7.2 to 18.6 | 48.0 | 346 MB | 97.0 |
| riegroundsram access (with the model's read-path benches) | 5 | 275 to 303 | 24.2 | 1,488 MB | 21.4 |
| riegroundsram powerup | 3 | 168 to 212 | 9.4 | 2,359 MB | 11.7 |
| riegroundsram snm | 80 | 3.1 to 7.2 | 6.3 | 106 MB | 6.1 |
| riegroundsram planted fault, fail register (bist_model) | 1 | 226 | 3.8 | 664 MB | 3.4 |
| riegroundsram bist_model | 1 | 208 | 3.5 | 665 MB | 3.9 |
| riegroundsram bist_flow | 1 | 123 | 2.0 | 579 MB | 2.2 |
| riegroundsram planted fault, sense input (sense) | 40 | 1.4 to 2.2 | 1.3 | 45 MB | 1.2 |
| riegroundsram write_tm | 5 | 11.5 to 15.6 | 1.1 | 346 MB | 1.9 |
| riegroundsram sense | 40 | 1.2 to 2.0 | 1.0 | 45 MB | 1.2 |
| riegroundsram bist_reset | 1 | 0.2 | 0.0 | 14 MB | 0.0 |
| rgs_column planted circuit fault (slice_write) | 5 | 23.0 to 30.2 | 2.3 | 370 MB | 2.8 |
| rgs_column slice_write | 5 | 21.1 to 32.3 | 2.2 | 370 MB | 1.9 |
| rgs_footer footer_wake | 5 | 14.8 to 20.4 | 1.4 | 572 MB | 1.7 |
| all | 406 | | 361.0 | | 470.7 |

The levers of commit d443f25, each with its comparison run in Design failures:

- The write and TM decks take a 25 ps largest step. Their 10 ps print step had held every step to 10 ps (A write
  deck held to 10 ps steps); the write bench went from 97.0 to 48.0 CPU minutes.
- The macro deck and the co-simulation take bypass, and the co-simulation, which its two flags alone judge, twice
  the trtol (Bypass in the whole-macro decks). The co-simulation went from 105.7 to 65.8 CPU minutes; the macro
  runs gained less, 208.6 to 188.7, with eight at once against four.
- The Makefile runs as many runs at once as the cores and the free memory allow at 2.6 GB a run, eight on this
  machine, where it had allowed four. A run takes more CPU time among many, but signoff starts the runs in the
  order of the specification's rows, so the two co-simulations start only after the write bench's 205 runs and
  end the macro configuration, and the sooner they start, the sooner CI ends. In this run they started 34 minutes
  into the macro configuration and ran 32 and 34 minutes; the whole configuration took 71 minutes, and the builds,
  the tests and the two drawn blocks' configurations the first 5.

The whole of CI is still over the target of 180 CPU minutes, which two cores would need to finish within CI's 120
(pending). The same decks take very different CPU time from one run to the next on machines of this kind: the tt
write deck of commit fe61275 took 23.7 CPU s alone and 17 to 30 s with seven others, while each of the write
bench's runs took 8.0 to 13.5 s in the 23dc26e run. The seven whole-macro runs, the two co-simulations and the
write bench's 205 runs are the sequences that the rows ask for; the levers left are the macro deck's trtol and the
access deck's step, both measured and not taken because they move figures that rows judge (Design failures, Bypass
in the whole-macro decks; the access deck at a 50 ps largest step read 9 to 15 ps later at ss, in scratch copies of
the fe61275 run's decks).

DRC, LVS, extraction and the builds (netlists, layouts, the Verilated controller and the controller's stock flow,
about 80 CPU s) print no cpu_s.

Levers used in earlier revisions: `set xtrtol=7` in every deck that places rgs_macro (14 in the co-simulation since
commit d443f25), because ngspice cuts trtol to 1 once XSPICE bridges are in the circuit, which doubled the macro
deck's time points (Design failures, Time points doubled by the bridges); the cocotb bench takes only the model's
timing and write parameters at each corner, not its mismatch sensitivities (290 to 87 CPU s); the controller's
share of the macro's current comes from a run of its 122 kit cells alone, without their nets' capacitance (51 CPU s
a corner), rather than from the whole macro; the access bench runs only the model's read path (about 9 CPU s a
corner). Earlier levers and the settings measured and not taken are in doc/failures.rst (The cost of CI, An
operating point that cost 200 s, The second sleep, the sleep current and the cost a cycle, and Presets that cost 90
s, and the settings that were tried).

## Observations

Characteristics that miss no row are kept, with their figures, in the design review (Observations that miss no
row): the first cut's event times against the plan's table, the settled sleep VG at sf (67.8 mV in this run, against
about 300 mV at ss, ff and fs), and VG pulled below ground when the footers turn off. The corner crossings are in
doc/crossings.rst. The footer is 17.5 um by 10.7 um and is not drawn to the 3.73 um row pitch, which the
specification does not ask for.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines and is not part of
this repository. It runs every bench of a configuration at the corners and samples that the specification's limits
ask for, and holds each figure to its limit. There are three configurations: the macro
([signoff/riegroundsram.toml](signoff/riegroundsram.toml), kind models), and the drawn column slice and row footer
([signoff/rgs_column.toml](signoff/rgs_column.toml), [signoff/rgs_footer.toml](signoff/rgs_footer.toml), kind
analog, with DRC, LVS, extraction, their own benches and their planted faults). The last line of each run is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which is the state of this cut.

## Getting started

On a fresh machine of the project's kind (ngspice, xschem, Magic, Verilator, Icarus, Yosys, OpenROAD with its flow
scripts under `$FLOW_HOME`, signoff and the SKY130 PDK under `$PDK_ROOT`), the main job is the whole macro at the typical corner, which prints its figures:

    python3 -m pip install -r requirements.txt && make macro

The tests are the project's own unit tests and `signoff run` on every configuration in signoff/:

    python3 -m pip install -r requirements.txt && make check

CI runs `.ci/run`, which installs the Python packages (numpy, scipy, pytest, cocotb and matplotlib), builds the
netlists from the schematics, the layouts from their scripts, the Verilated controller and the controller's routed
netlist through the stock flow, prints the pending list and then runs `make check`. The model's long sweep is
`make sweep` and its access table `make model-access`; neither runs in CI.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 V to 1.98 V |
| CLK | input | 100 MHz, the rising edge starts an access |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| WE | input | high for a write, low for a read |
| SLEEP | input | high puts the macro in retention |
| TM | input | high hands the macro to the March C- controller and overrides SLEEP |
| Q[15:0] | output | read data, held from the last read through writes and sleep |
| BIST_DONE, BIST_PASS | output | controller flags, low while TM is low |

Inputs must be stable from 1.0 ns before the rising edge of CLK (setup) to 0.3 ns after it (hold). The macro bench
drives every input through 50 ohm with 100 ps edges and flips A, D and WE to their complements 0.3 ns after each
rising edge of CLK outside the active-current window. SLEEP and TM are latched while CLK is low, so an edge of
either while CLK is high takes effect at the falling edge. TM must be low for at least two rising edges after
power-up.

## Benches

| Bench | What it runs | Rows |
| --- | --- | --- |
| macro | the whole macro from the settled sleep state, with CLK running for five cycles there (the settled sleep current): wake, 16 reads, checkerboard, alternating reads and inverse writes, a complement read, 1 us of sleep with CLK stopped, wake and 16 reads; then the routed controller's kit cells alone with TM low and without their nets' capacitance, whose current the command adds (python3 -m rgs.macro_bench) | function_typical, function, function_mismatch, active_current, sleep_current, sleep_retention, wake_read, sleep_vg_low, sleep_vg_high |
| access | the critical path: the far slice whole and extracted, the other fifteen slices holding rows 14 and 15, reading row 14, whose data Q already holds, then row 15 for both data polarities, with the far slice's sense offset shifted against the data and calibrated on the sense bench, and the model's read-path benches at the same corner | read_access, read_access_stretch, model_access, read_split, sense_to_latch, held_output |
| write | one written row across sixteen slices, the far slice extracted, the other fifteen as their cell, write driver and loads, with the timing chain, decoder and footer: cell 15 alone in both directions, then all sixteen bits | write_time, write_footer_release, write_footer_hold |
| write_tm | the same row written three times whole under TM, in both directions, with the short footer window | tm_write, tm_footer_on |
| powerup | the whole macro from VDD ramped from zero in 1 us with TM low and nothing set, then CLK, two writes and three reads of complementary words | powerup |
| bist_cosim | the whole transistor macro with the controller in Verilator through d_cosim, from TM low, TM raised 1.0 ns before a CLK rise, to BIST_DONE, at tt and ss | bist_transistor_pass, bist_transistor_done |
| bist_model | cocotb with Icarus on rtl/rgs_bist.sv around the word model of the macro (rgs/macro_model.py) at every corner of rgs.model: a good memory and six modelled defects | bist_model_bench |
| bist_reset | Icarus from an unknown state, with TM high and with TM low at power-up, then entry and exit | bist_reset, bist_reset_flags |
| bist_flow | the kit's stock OpenROAD flow on rgs_bist for sky130hd, timed at the slow and fast Liberty with a 5% derate | bist_route_violations, bist_setup_slack, bist_hold_slack |
| snm | butterfly of the far cell while its whole row reads through the rail and footer | read_snm |
| sense | offset search on the sense amplifier with its bitlines and output latch | sense_offset |
| slice_write (rgs_column) | the drawn slice's cell 15 written with its wordline from rgs_rowdec and its VG through rgs_footer, the rest of the row as leaf cells | write_time of the slice |
| footer_wake (rgs_footer) | the drawn footer with one row of sixteen cells, from the settled sleep level, the first read after SLEEP falls | wake_read, wake_vg |

Outside CI: the R1 sleep-edge runs (tools/gen_r1_bench.py), the R10 write variant (benches/write_r10.sp), the charge
bench (rgs/charge.py), the corner crossings (tools/run_crossings.py), the screen runs with a weakened
cell (tools/gen_screen_bench.py), the co-simulation with SLEEP high and TM falling in sleep
(`python3 tools/gen_bist_cosim.py --sleep DIR`), the sleep characteristic of one row (benches/sleep_row.sp), a read
after an opposite write on the drawn slice (benches/read_after_write.sp), the
model's long sweep (`make sweep`) and its access table (`make model-access`), and the datasheet's curves
(tools/plot_datasheet.py).

## Repository

| Path | Contents |
| --- | --- |
| xschem/ | leaf schematics, each device on a grid with a net label on every pin, netlisted into build/xschem by the Makefile; they were first typed out by scratch scripts that are not kept, and are maintained as schematics |
| layout/ | Magic scripts that draw the column slice and the row footer into build/layout (`make layouts`) |
| spice/ | the column slice, the core and macro, the access bench's core and its two-row slice, the loads of a drawn slice for benches built from leaf cells, and the estimated wire loads; rgs_core, rgs_core_access, rgs_control_wires and rgs_row_wires are typed out by the scripts in tools/ |
| benches/ | ngspice decks, the access command's deck, and the decks that tools/ types out (macro, write, slice_write, powerup, the R1 runs) |
| rgs/ | the measurements that the project writes (the macro bench's read checks and currents, the read-SNM square, the access command, the charge bench) and the switches that preset latches in the macro and access decks |
| tools/ | the generators, the merge of the extracted fingers (`make merged`), the crossings runner and the layout plots |
| tests/ | unit tests of the measurements and of the generated files; tests/cases holds their inputs, tests/faults the deliberate test bugs of the planted faults |
| rtl/ | the March C- controller (rgs_bist.sv), its single-vector wrapper for Verilator (rgs_bist_cosim.sv), and its Icarus and cocotb benches (rtl/tb) |
| flow/ | the stock OpenROAD flow's design configuration and constraints for rgs_bist |
| doc/ | the datasheet, the controller's plan, the design review, the design failures, the corner crossings, the layout plots and the datasheet's curves (tools/plot_datasheet.py) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
