Corner crossings
================

The five locked corners of riegroundsram pair slow devices with -40 C, 1.62 V and high resistance and
capacitance, fast devices with 125 C, 1.98 V and low resistance and capacitance, sf with 125 C and fs with -40 C,
both at 1.62 V. The supply and temperature ranges of the specification (1.62 to 1.98 V, -40 to 125 C) also allow
the eight crossings below, which no locked corner holds. Each block's shortest bench is run once at each of them,
outside CI.

`tools/run_crossings.py` runs one bench of one configuration at the eight crossings through `signoff sim`, two
runs at a time, with `--samples 0` and one `--out` folder a run under build/crossings/. Supply and temperature are
set with `--at`. The locked corners can't be changed, so the two passives crossings use a copy of the
configuration in build/crossings/ with two more corners: ss_rc_low (ss devices, res and cap low, 1.62 V, -40 C)
and ff_rc_high (ff devices, res and cap high, 1.98 V, 125 C). The script collects the figures that the bench
prints into build/crossings/BENCH.csv, with the command and the cells that stayed schematic, and exits non-zero
when a run fails or leaves out a figure.

Results
-------

The sense and snm benches of signoff/riegroundsram.toml were run at every crossing, from these two commands:

::

   python3 tools/run_crossings.py signoff/riegroundsram.toml sense offset_mv
   python3 tools/run_crossings.py signoff/riegroundsram.toml snm snm_mv vg_far_mv

The sense bench ran on the schematics of rgs_precharge, rgs_sense_amp, rgs_dout and the kit cells of the Q load.
The snm bench ran on schematic bitcells with rgs_footer taken from its extracted layout, which is how the
configuration lists the footer. Without mismatch, sense.offset_mv is the systematic offset only. No figure of these
two benches misses its row at any crossing.

.. list-table::
   :header-rows: 1
   :widths: 14 18 7 7 7 7 7 7 7 7 7 7

   * - Crossing
     - Devices, supply, temperature
     - sense.offset_mv
     - snm.snm_mv
     - snm.vg_far_mv
     - access.t_access_ns
     - access.split_mv
     - access.sense_to_dlat_ns
     - write.t_write_ns
     - write.vg_far_all_mv
     - footer_wake.wrong_bits
     - footer_wake.vg_at_wl_mv
   * - slow_hot_low
     - ss, 1.62 V, 125 C
     - -1.5
     - 473.5
     - 19.3
     - 2.881
     - 251.8
     - 0.194
     - 0.370
     - 167.9
     - 0
     - 3.0
   * - slow_cold_high
     - ss, 1.98 V, -40 C
     - -0.5
     - 583.1
     - 26.5
     - 1.780
     - 275.9
     - 0.154
     - 0.173
     - 186.8
     - 0
     - 3.5
   * - fast_cold_high
     - ff, 1.98 V, -40 C
     - 0.5
     - 556.5
     - 10.9
     - 1.351
     - 185.2
     - 0.126
     - 0.150
     - 233.5
     - 0
     - 4.3
   * - fast_hot_low
     - ff, 1.62 V, 125 C
     - -3.5
     - 466.1
     - 22.0
     - 2.119
     - 213.4
     - 0.160
     - 0.307
     - 227.7
     - 0
     - 3.5
   * - sf_cold
     - sf, 1.62 V, -40 C
     - -0.5
     - 416.1
     - 21.3
     - 2.591
     - 347.8
     - 0.333
     - 0.214
     - 132.5
     - 0
     - 2.1
   * - fs_hot
     - fs, 1.62 V, 125 C
     - -2.5
     - 501.6
     - 19.6
     - 2.433
     - 205.7
     - 0.088
     - 0.438
     - 220.2
     - 0
     - 2.9
   * - slow_rc_low
     - ss, res and cap low, 1.62 V, -40 C
     - -0.5
     - 466.4
     - 18.8
     - 2.933
     - 236.3
     - 0.297
     - 0.254
     - 116.0
     - 0
     - 1.5
   * - fast_rc_high
     - ff, res and cap high, 1.98 V, 125 C
     - -6.5
     - 528.0
     - 29.6
     - 1.579
     - 269.3
     - 0.131
     - 0.251
     - 342.6
     - 0
     - 6.1

Each figure is held to the row below. The sense bench's bisection ends on a 1 mV interval and prints its middle,
so every offset ends in .5 mV.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Figure
     - Row
     - Limit
   * - sense.offset_mv
     - sense_offset
     - within 50 mV either way, as mean plus or minus three sigma of 40 samples. At a crossing the systematic part
       is shown, and the worst (-6.5 mV at fast_rc_high) leaves 43.5 mV for three sigma of the spread, whose sigma
       was 9.1 mV at tt in the first cut's `signoff run signoff/riegroundsram.toml`.
   * - snm.snm_mv
     - read_snm
     - at least 100 mV
   * - snm.vg_far_mv
     - none
     - the footer's budget of riegroundsram architecture (Blocks), 30 mV at the far cell while the whole row reads
   * - access.t_access_ns
     - read_access
     - at most 4.0 ns
   * - access.split_mv
     - read_split
     - at least 100 mV
   * - access.sense_to_dlat_ns
     - sense_to_latch
     - at least 0.05 ns
   * - write.t_write_ns
     - write_time
     - at most 0.8 ns
   * - write.vg_far_all_mv
     - write_footer_release
     - at least 100 mV
   * - footer_wake.wrong_bits
     - wake_read of rgs_footer
     - 0 bits
   * - footer_wake.vg_at_wl_mv
     - wake_vg of rgs_footer
     - at most 10 mV

VG at the far cell comes within 0.5 mV of its 30 mV budget at fast_rc_high (29.6 mV) and reaches 26.5 mV at
slow_cold_high, against at most 22 mV at the other crossings. Both have the highest supply, at which the sixteen
reading cells draw the most current through the rail and footer. The read SNM stays above 460 mV in both.

The lowest SNM of the crossings is at sf_cold (416.1 mV). The locked sf corner at the same supply gave 425.1 mV
at 125 C, so at sf the read SNM is bounded cold, not hot as the placement of the sf corner assumes, although by
only 9 mV and with more than 300 mV to spare. Command:

::

   signoff sim signoff/riegroundsram.toml snm --corner sf --at vdd=1.62 --at temp=125 --samples 0 --out build/try/crossings_check_snm_sf

The passives crossings move no figure. The same benches at the locked ss corner with 1.62 V and -40 C, and at
the locked ff corner, gave exactly the figures of slow_rc_low and fast_rc_high (snm 466.45 mV with VG 18.822 mV,
and 528.01 mV with 29.568 mV; offsets -0.5 and -6.5 mV). Commands:

::

   signoff sim signoff/riegroundsram.toml snm --corner ss --at vdd=1.62 --at temp=-40 --samples 0 --out build/try/crossings_check_snm_ss
   signoff sim signoff/riegroundsram.toml snm --corner ff --at vdd=1.98 --at temp=125 --samples 0 --out build/try/crossings_check_snm_ff
   signoff sim signoff/riegroundsram.toml sense --corner ss --samples 0 --out build/try/crossings_check_sense_ss
   signoff sim signoff/riegroundsram.toml sense --corner ff --samples 0 --out build/try/crossings_check_sense_ff

No netlist of the design contains a kit resistor or capacitor. The estimated wire loads (rgs_row_wires,
rgs_column_wires, rgs_control_wires) are plain R and C elements, and the extracted slice and footer carry fixed
capacitances, so the res and cap settings of a corner reach nothing. The passives crossing, and the res and cap
settings of the locked ss and ff corners, stay without effect until the wire resistors follow the kit's metal
sheet resistance (the kit's sky130_fd_pr__res_generic_m1 and _m2, or its sw_sky130_fd_pr__res_generic_m1_rs
parameter) and the wire capacitances scale with the corner.

The access, write and footer_wake benches were run through the same script, with the column slice and the footer
from their extracted layouts where the configuration places them, on the chain with the longer read wordline and
the later DLAT (d1 and d3 nfets at 0.75 and 0.7 um), in the work tree of the commit that brought them:

::

   python3 tools/run_crossings.py signoff/riegroundsram.toml access t_access_ns split_mv sense_to_dlat_ns
   python3 tools/run_crossings.py signoff/riegroundsram.toml write t_write_ns vg_far_all_mv
   python3 tools/run_crossings.py signoff/rgs_footer.toml footer_wake wrong_bits vg_at_wl_mv

No figure misses its row at any crossing. On the chain before that change two cases missed. footer_wake at
fast_cold_high read 13 wrong bits in the first read after wake, with SE 0.038 ns after the wordline reached half
supply and the far cell's split at SE 51 mV: the chain's long-channel stages gained more from the high supply and
the cold than the wordline driver and the cell did. At fs_hot DLAT rose only 0.035 ns after the far sense
amplifier's decision against the 0.05 ns of sense_to_latch, because hot fs slows the nfet sense latch while the
chain's hvt pfets keep their speed. The read wordline now ends on the fall of d1's longer nfet and DLAT waits on the
fall of d3's longer nfet, so both track an nfet (Design failures, A wake read at the fast cold crossing, and A latch
strobe at fs hot). SE now comes 0.057 ns after the wordline at fast_cold_high with no wrong bit, the smallest split
there is 86.5 mV, and DLAT follows the decision by 0.088 ns at fs_hot. Read access at the locked ss corner grew from
2.864 to 2.933 ns in the same work tree.

Every access run printed all three figures, but `signoff sim` exits with 1 on the access bench because the
model_access row has no figure until the model exists, so run_crossings.py marks those runs failed; the access
figures above are read from each run's log in build/crossings/.

The write bench's longest write is at fs_hot (0.438 ns against 0.8 ns), and its smallest VG rise with all sixteen
bits flipping is at slow_rc_low, the same as the locked ss corner (116 mV against 100 mV).

After the leaner periphery
--------------------------

The sense, access, write and footer_wake benches were run again at every crossing on the leaner periphery (the
data-clock gate, the unclocked register keepers, the redrawn sense amplifier, the 0.5 um precharge, the 1 um write
drivers and the precharge released from c2), in the work tree of this revision, with the same commands as above
and the column slice and the footer from their extracted layouts where the configuration places them (the sense
bench's amplifier is a schematic).
At fast_cold_high the access command first stopped in its model step (Design failures, An output latch that the
model's deck started the wrong way) and the write bench's write_footer_hold row was missed, so both were taken
from single runs (`signoff sim signoff/riegroundsram.toml access --corner ff --at vdd=1.98 --at temp=-40
--samples 0` and the same for write). The write bench's VG 0.4 ns after the wordline (write_footer_hold, at least
50 mV) is in the table as vg_far_late_mv. The write columns were taken again once the write deck stepped at most
25 ps instead of 10 ps (Design failures, A write deck held to 10 ps steps), with the same commands, in the work
tree of commit d443f25: the write times moved by at most 2 ps, vg_far_late_mv by at most 1.7 mV, and vg_far_all_mv,
the peak of a 0.1 ns spike, by up to 20.3 mV (333.9 to 313.6 mV at fast_cold_high).

.. list-table::
   :header-rows: 1
   :widths: 16 8 9 8 9 8 9 9 8 9

   * - Crossing
     - sense.offset_mv
     - access.t_access_ns
     - access.split_mv
     - access.sense_to_dlat_ns
     - write.t_write_ns
     - write.vg_far_all_mv
     - write.vg_far_late_mv
     - footer_wake.wrong_bits
     - footer_wake.vg_at_wl_mv
   * - slow_hot_low
     - -2.5
     - 2.803
     - 290.6
     - 0.440
     - 0.415
     - 233.9
     - 224.1
     - 0
     - 3.0
   * - slow_cold_high
     - -1.5
     - 1.747
     - 306.3
     - 0.258
     - 0.190
     - 266.1
     - 79.7
     - 0
     - 3.5
   * - fast_cold_high
     - 1.5
     - 1.331
     - 191.6
     - 0.199
     - 0.163
     - 313.6
     - 33.2
     - 0
     - 4.4
   * - fast_hot_low
     - -3.5
     - 2.065
     - 239.7
     - 0.326
     - 0.335
     - 288.0
     - 245.5
     - 0
     - 3.5
   * - sf_cold
     - -0.5
     - 2.559
     - 386.2
     - 0.448
     - 0.224
     - 193.8
     - 90.1
     - 0
     - 2.1
   * - fs_hot
     - -3.5
     - 2.359
     - 236.2
     - 0.341
     - 0.496
     - 280.4
     - 269.3
     - 0
     - 2.9
   * - slow_rc_low
     - -0.5
     - 2.887
     - 262.0
     - 0.470
     - 0.276
     - 176.6
     - 143.5
     - 0
     - 1.5
   * - fast_rc_high
     - -7.5
     - 1.538
     - 299.1
     - 0.241
     - 0.272
     - 405.5
     - 183.9
     - 0
     - 6.1

One figure misses its row: write_footer_hold at fast_cold_high, 33.2 mV against at least 50 mV (34.8 mV at the 10 ps
step). The chain of the
previous revision missed it there too, by more (23.5 mV, the same bench with that revision's rgs_timing,
`signoff sim` of a copy of the configuration, `--corner ff --at vdd=1.98 --at temp=-40 --samples 0`). At that
crossing the write flips in 0.163 ns and the footer comes back on within the 0.4 ns after the wordline at which
the row reads VG, so the short window still covers the write, which lands with no wrong bit. The row's fixed
0.4 ns is what misses; the locked corners all meet it. The longest write is at fs_hot (0.496 ns against 0.8 ns),
read access at the crossings is at most the 2.887 ns of the locked ss corner, and no wake read fails.
