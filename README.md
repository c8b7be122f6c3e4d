# riegroundsram

riegroundsram is a 16-word by 16-bit synchronous SRAM hard macro on SKY130 for configuration and scratch storage
in an FPGA fabric. Every access reads or writes a whole row, so there is no column multiplexer and no half-selected
cell. The storage inverters of each row return to ground through the row's own virtual ground VG, which a row
footer (nfet_01v8) connects to VSS. While a row is written, the timing chain switches its footer off, so the cells'
pull-downs stop fighting the write drivers. In sleep every footer is off, and a diode-connected nfet clamp lets each
VG settle near 0.4 V, which cuts the array's leakage while the data is kept.

This is the second cut. Every block is built from kit devices and simulated as transistors. The column slice and
the row footer with its driver are drawn (layout/, Magic scripts run by the Makefile), pass DRC and LVS in their own
configurations, and every bench of the macro simulates their extracted netlists, with parallel fingers merged
(tools/merge_extracted.py); the other blocks are simulated from their schematics. The March C- controller and the
Python model are not built yet. Everything that is not met or not built stands in
[signoff/pending](signoff/pending).

## Block diagram

```
 CLK  SLEEP  TM           A[3:0]  WE  D[15:0]          (TA TD TWE from the controller, tied low for now)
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

Every figure below comes from one `signoff run signoff/riegroundsram.toml` in the work tree (23 minutes of wall
time on 8 cores, 182 CPU minutes), on the schematic: no layout is extracted yet. Corners are tt (1.8 V, 27 C),
ss (1.62 V, -40 C), ff (1.98 V, 125 C), sf (1.62 V, 125 C) and fs (1.62 V, -40 C).

| Row | Limit | Figure | Bench and corners | Status |
| --- | --- | --- | --- | --- |
| function_typical | 0 bits | 0 | macro, tt | met on the schematic |
| function | 0 bits | 0 at every corner | macro, all five | met on the schematic |
| function_mismatch | 0 bits | 0 in both samples | macro, tt, 2 fixed-seed samples | met on the schematic |
| read_access | 4.0 ns | 2.891 ns worst (ss); tt 1.813, ff 1.511, sf 2.156, fs 2.201 | access, all five | met on the schematic |
| read_access_stretch | 3.0 ns | 2.891 ns (ss) | access | met on the schematic (stretch) |
| sense_offset | within 50 mV, 3 sigma | -30.5 to +24.2 mV (mean -3.2 mV, sigma 9.1 mV) | sense, tt, 40 samples | met on the schematic |
| write_time | 0.8 ns | 0.250 ns worst (sf, sample 29); worst at tt 0.196, ss 0.236, ff 0.224, fs 0.226 | write, all five, 40 samples each | met on the schematic |
| read_snm | 100 mV | 428.7 mV worst (-40 C), 428.9 mV worst (125 C) | snm, tt, 1.62 V, 40 samples each | met on the schematic |
| active_current | 300 uA | 462.6 uA | macro, tt | missed, pending |
| sleep_current | 5 uA | 0.341 uA | macro, ff | met on the schematic |
| sleep_current_stretch | 2 uA | 0.341 uA | macro, ff | met on the schematic (stretch) |
| sleep_retention | 0 bits | 0 at every corner | macro, all five | met on the schematic |
| wake_read | 0 bits | 0 at every corner | macro, all five | met on the schematic |
| model_access | 15% | none | access | pending: no model yet |
| bist rows (7) | | none | | pending: no controller yet |
| write_footer_release (project) | at least 100 mV | 128 mV worst (ss), 369 mV at ff | write, all five | met on the schematic |
| sleep_vg_low, sleep_vg_high (project) | 250 to 550 mV | 308 mV | macro, ff | met on the schematic |

The sleep current does not yet include the March C- controller, which is not built. The macro bench runs with a
largest time step of 2 ns, as a functional check; the timing figures come from the access and write benches at
10 ps.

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

On a fresh machine of the project's kind (ngspice, xschem, Magic, signoff and the SKY130 PDK under `$PDK_ROOT`),
the main job is the whole macro at the typical corner, which prints its figures:

    python3 -m pip install -r requirements.txt && make macro

The tests are the project's own unit tests and `signoff run` on every configuration in signoff/:

    python3 -m pip install -r requirements.txt && make check

CI runs `.ci/run`, which installs the Python packages, builds the netlists from the schematics and the layouts
from their scripts, prints the pending list and then runs `make check`.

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
| BIST_DONE, BIST_PASS | output | controller flags, tied low until the controller is placed |

Inputs must be stable from 1.0 ns before the rising edge of CLK (setup) to 0.3 ns after it (hold). The macro bench
drives every input through 50 ohm with 100 ps edges and flips A, D and WE to their complements 0.3 ns after each
rising edge of CLK outside the active-current window. SLEEP and TM are latched while CLK is low, so an edge of
either while CLK is high takes effect at the falling edge. TM must be low for at least two rising edges after
power-up.

## Benches

| Bench | What it runs | Rows | CPU a run |
| --- | --- | --- | --- |
| macro | the whole macro from the settled sleep state: wake, 16 reads, checkerboard, alternating reads and inverse writes, a complement read, 10 us of sleep with CLK running for the last five cycles, wake and 16 reads | function_typical, function, function_mismatch, active_current, sleep_current, sleep_retention, wake_read, sleep_vg_low, sleep_vg_high | 933 to 1159 s, 7 runs, 125 min in all |
| access | the whole core reading row 14 then row 15, for both data polarities, with the far slice's sense offset shifted against the data and calibrated on the sense bench (+50 mV shift gave +52.5 mV, -50 mV gave -54.5 mV at tt) | read_access, read_access_stretch | 207 to 223 s, 5 runs, 18 min |
| write | one written row across sixteen slices, the far slice whole, with the timing chain, decoder and footer: the far bit alone in both directions, then all sixteen bits | write_time, write_footer_release | 9.7 to 13.7 s, 205 runs, 37 min |
| snm | butterfly of the far cell while its whole row reads through the rail and footer | read_snm | 2.1 to 3.4 s, 80 runs, 3.6 min |
| sense | offset search on the sense amplifier with its bitlines and output latch | sense_offset | 1.0 to 1.1 s, 40 runs, 0.7 min |

The CPU seconds are those that each run printed (cpu_s) in the signoff run above: 184 CPU minutes in all, against
the plan's target of 200 for everything including faults and builds, which are not there yet. Most of a macro run
is spent in ngspice setting up the kit's per-instance device models (about 280 s for the 3,600 devices before the
first time step). The whole of .ci/run on a clean clone took 24 minutes of wall time and 188 CPU minutes on this 8-core machine; on two cores the same work would take about 95 minutes.

## Repository

| Path | Contents |
| --- | --- |
| xschem/ | leaf schematics, each device on a grid with a net label on every pin, netlisted into build/xschem by the Makefile; they were first typed out by scratch scripts that are not kept, and are maintained as schematics |
| layout/ | Magic scripts that draw the column slice and the row footer into build/layout (`make layouts`) |
| spice/ | the column slice, the core and macro, the access bench's core and its two-row slice, the loads of a drawn slice for benches built from leaf cells, and the estimated wire loads; rgs_core, rgs_core_access, rgs_control_wires and rgs_row_wires are typed out by the scripts in tools/ |
| benches/ | ngspice decks, the access command's deck, and the decks that tools/ types out (macro, write, slice_write, powerup, the R1 runs) |
| rgs/ | the measurements that the project writes: the macro bench's read checks, the read-SNM square, the access command |
| tools/ | the generators, the merge of the extracted fingers (`make merged`), the charge bench, the crossings runner and the layout plots |
| tests/ | unit tests of the measurements and of the generated files; tests/cases holds their inputs, tests/faults the deliberate test bugs of the planted faults |
| doc/ | the design review, the design failures, the corner crossings and the layout plots |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
