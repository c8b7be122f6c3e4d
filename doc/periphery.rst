Plan of the leaner periphery
============================

The first cut drew 418.3 uA at tt on the extracted slices (macro bench, clean-clone run of commit d8f9afb) against
the specification's 300 uA. This plan changes the periphery so that the worse of two alternating patterns draws
270 uA or less at tt on the extracted slices, with every other row as before. It follows the supply-current row of
the architecture's budgets (a charge budget by block) and the findings P1 to P5 of its review of the charge
budget.

Two patterns
------------

The macro bench's alternating window is split into two halves of 16 cycles each, eight reads each followed by a
write:

- **A**, the first cut's pattern: read word w (w = 0 to 7), then write its inverse to word w. A steps by one every
  other cycle and D changes only before the writes.
- **B**, heavier for the periphery: read word w (w = 8 to 15), then write word 15 - w with the complement of the data
  just read. All four address bits change between each read and its write, every write flips all sixteen cells of
  its word (word 15 - w holds the inverse of its checkerboard after half A, which is the data just read), every
  read toggles every Q bit, and D changes in every bit for every write.

The bench prints i_active_a_ua and i_active_b_ua, each the average supply current over its half with the
controller's share at the same corner added, and i_active_ua, the larger, which the specification's row judges.
Every read of both halves is strobed at 4.0 ns and counted in function. After half B, word 0 is read, word 2 is
written with the data that it holds, and word 1 is read. Every read then still follows a read of its complement,
and the last read before sleep, which is counted too, discharges the bitlines opposite to those that the write
before it pulled low, the case in which a short precharge would show.

Charge budget a cycle, pattern B, extracted slices, tt
------------------------------------------------------

Forced charge, in one convention (each item a cycle, reads and writes on alternate cycles): Q pins
16 x 44 fF x 1.8 V / 4 = 0.32 pC; write bitlines 16 x 30 fF x 1.8 V / 2 = 0.43 pC; read bitlines about 0.05 pC.
Each sits inside its block below. The first cut's figures and those of the change as built are the charge
bench's half B on the extracted slices at tt (README, Charge per cycle).

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 56

   * - Block (supply group of the charge bench)
     - First cut, pC
     - Budget, pC
     - As built, pC
     - Technique
   * - timing chain and its drivers (PRE_B, WLEN, SE, WEN, WFOOT, DLAT and their loads' gates)
     - 0.857
     - 0.50
     - 0.776
     - Drivers sized to the smaller loads below (precharge, write-driver enable, output latch). The precharge
       returns only once WEN is low, so precharge and write driver never conduct together (WEN and PRE_B both
       ended on d9, two gate delays apart). The precharge is released from c2 rather than c4, so that PRE_B is
       high before WEN rises. The upsized stage c6 goes back to minimum.
   * - clock gate, GCLK and register clocks
     - 0.365
     - 0.15
     - 0.231
     - The sixteen data registers get their own clock DCLK, which is GCLK gated by WE as the pins present it
       before the edge (TWE under TM). The enable is the WE register's own master latch, open while GCLK is low
       (P1), so the register and the gate can never disagree about a cycle, and a read leaves the data registers
       and their clock still. GCLK then drives only the chain, five registers and the gate.
   * - input registers
     - 0.442
     - 0.22
     - 0.543
     - Master and slave keep their transmission gates. The clocked feedback devices become weak unclocked
       keepers that the transmission gate overdrives, halving each register's clocked gates. Every register
       must write through its keeper with the input multiplexer in series at sf and fs, 1.62 V, -40 and 125 C,
       which took a wider hold inverter and master gate (Design failures, Keepers that a cold register could not
       overdrive).
   * - decoders and wordlines
     - 0.264
     - 0.20
     - 0.287
     - Unchanged; pattern B changes all four address bits, which doubles the predecoders' toggles.
   * - footers
     - 0.120
     - 0.11
     - 0.122
     - Unchanged.
   * - precharge and bitlines
     - 0.660
     - 0.48
     - 0.586
     - Precharge pair 1.0 to 0.5 um and equalizer 0.5 to 0.42 um: 30 fF restores from 0 V with about 7 ns left
       in the cycle, several time constants at ss. No overlap with the write driver (timing chain above).
   * - cells
     - 0.085
     - 0.07
     - 0.090
     - Unchanged.
   * - write drivers
     - 0.032
     - 0.02
     - 0.023
     - Both stacks from 2 um to 1 um, which halves WEN's gate load.
   * - sense amplifiers
     - 0.880
     - 0.30
     - 0.451
     - The drawing keeps XL, XR, SET_B and RST_B near their schematic capacitance. The amplifier's nfets are
       one strip across the slice (SET_B, the RST_B gate, XL, the BL gate, TAIL, the BLB gate, XR, the SET_B
       gate, RST_B), so XL, XR and TAIL are each a diffusion shared by two real devices, and each input gate
       sits between two latch gates at the same pitch, which is the job the dummies did. No dummy is left, so
       none can short a signal node to a rail. The metal-2 runs of XL and XR are shortened from about 18 um to
       4 um. The SE-gated precharge devices go from 0.5 to 0.42 um. The cross-coupled nfets stay at 2/0.3
       (Design failures, Narrower latch nfets in the sense amplifier).
   * - output latches and Q pins
     - 0.643
     - 0.59
     - 0.624
     - The DLAT-gated devices of the set and reset paths narrowed to what sense_to_latch allows; the Q driver
       unchanged, since it sets the read access at ss.
   * - the fabric's cells on the Q pins
     - 0.055
     - 0.00
     - 0.000
     - The bench's Q loads take their own supply, so that the figure is the macro's.
   * - controller, TM low
     - 0.027
     - 0.00
     - 0.027
     - Its compare input is Q ANDed with the latched TM, static while TM is low (P4); its share is simulated
       with the macro bench's Q activity (rgs.bist_current), on its routed cells without their net
       capacitance.
   * - all, as supply current
     - 442.9 uA
     - 264 uA
     - 375.8 uA
     -

The change as built misses the budget by about 1.1 pC a cycle. The input registers went up rather than down,
because the register row is the data toggling through the multiplexer, hold inverter and master rather than the
clock, and the keepers needed wider write paths. The timing chain's charge is mostly its loads and the gates of
its long-channel delay stages: PRE_B 0.17 pC, WLEN 0.12, SE 0.11, the delay stages 0.11, WEN 0.09, the clock
stages 0.07, WFOOT 0.05 and DLAT 0.04 (a split of the chain's supply in a copy of the charge deck). The
precharge row keeps about 0.15 pC above its forced charge that no overlap explains.

Hold time
---------

The pins may change 0.3 ns after the CLK rise (the hold time of the datasheet's timing table). The data clock
is gated as early in the clock path as the hold allows, so that the data registers close no later than the
address registers by more than the margin. The clock's insertion delay is longest in absolute terms at ss, so the
hold is checked at ss (1.62 V, -40 C) as well as at ff. The macro bench drives every input to its complement
0.3 ns after each rising edge outside the active window, which covers every register and the data-clock gate, and
it runs at every corner (P3). A register bench measures how late an input may flip and still not be taken.

Benches and runs
----------------

- The charge bench (rgs/charge.py) runs on the extracted slices, the slice's devices split among the
  precharge, write, sense and cell supplies by the nets they touch, for both halves of the window, before and
  after the change.
- The block benches of the changed blocks (sense, access, write, snm, slice_write, footer_wake) at every corner,
  the macro bench at every corner with two mismatch samples, and the crossings of the changed blocks.
- The model takes its parameters from the new block benches, and the datasheet is drawn again.

Cases for the review
--------------------

A read after a write to the same word (the data registers hold the write's data, the bitlines restore before the
read's SE), TM entry through the same registers (TWE through the data-clock gate's mux), SLEEP on either clock
phase (GCLK low in sleep, DCLK with it), the hold time at the pins (above), the first read after wake and after
power-up (the data-clock gate's latch powers up at either value: DCLK can only rise with GCLK).
