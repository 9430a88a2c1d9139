==========================
dahram design review table
==========================

1 Findings
==========

The plan of the macro was reviewed against its specification before any
circuit was drawn. The table below keeps each finding with its failing case,
its severity, the fix taken into the design, and the bench or run that covers
it. A run that does not exist yet is named as open, and the same item stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - READY released one edge after the second rising edge came about 215 ns
       after PD fell, later than the second rising edge at 150 ns, at every
       corner.
     - The sequencer turns the header on at the first rising edge after
       release and drops iso and pch_hold and raises ready at the falling edge
       after that.
     - retention and wake print ``ready_ns`` (READY at VDDL/2 less the second
       rising edge), startup counts a late READY as an error. The sequencer's
       own bench is open.
   * - R2
     - high
     - The physical checkerboard holds the same data in every row of one
       parity, so a stuck row address bit, a miswired row NAND2, a double
       select or a lane swap reads back correctly.
     - The march starts with a row pass, a distinct byte in one word of every
       row, written and read in ascending order.
     - march pattern 0 prints ``address_errors``, held to 0 by a project row.
       The planted miswired row NAND2 is open.
   * - R3
     - high
     - CLK keeps running through power-down. Without gating, the CLK shifter,
       CLK_H and the clocked flops draw about 2 uA at ff_hot.
     - The VDDL input drivers of every shifter but PD's own are gated by PD,
       and PD changes only while CLK is low.
     - pdcurrent toggles CLK and every other input at 10 MHz in power-down,
       at VDDL 0.8 V and 1.8 V.
   * - R4
     - high
     - The off PMOS of 25 VDDL gates leak about 6 uA at ff, 70 C and VDDL
       1.8 V when 0.35 um long.
     - Every VDDL PMOS that is off in power-down is about 1 um long. The
       bench's drivers and loads have their own VDDL source.
     - pdcurrent at ff_hot and VDDL 1.8 V, printing ``vddl_ua`` beside the
       total.
   * - R5
     - medium
     - Array leakage with pfet_01v8 loads was first put at 5 to 11 uA. A
       single-device operating point gives about 0.5 uA.
     - The bitcell loads are pfet_01v8_hvt.
     - pdcurrent at ff_hot, and snm after every change of load.
   * - R6
     - medium
     - In 2 us of power-down VDDP droops only tens of mV when cold, so a
       dropped read or a missing wordline clamp passes on stale DOUT.
     - The last read before power-down returns the complement of the first
       read after it. A second case starts with the periphery at 0 V.
     - retention (complement read on the third edge), and wake with
       ``wake_errors`` held to 0 by a project row. The planted late release is
       open.
   * - R7
     - medium
     - With VDDL absent the PD shifter's output floats, the sequencer can
       settle in RUN, and READY follows VDDL up.
     - The PD shifter is fail-safe and reads power-down through a weak VDDH
       device when VDDL is absent.
     - startup holds VDDL at 0 for 20 us with the sequencer flops started in
       RUN, and counts every cycle in which hdr_on is high or iso is low.
   * - R8
     - medium
     - SAE fired in write cycles, so the output latch took the write split and
       DOUT moved in a write cycle.
     - SAE is qualified by the registered !WE, and the output latch loads only
       while SAE is high.
     - march samples DOUT around every write and prints ``hold_errors``, held
       to 0 by a project row.
   * - R9
     - high
     - The bench table came to about 300 CPU-minutes, and ngspice's defaults
       made one march run about an hour.
     - Whole-macro benches use KLU and a largest step of tclk/20 (5 ns at
       10 MHz). The march runs as three runs chosen by its pattern. Gear
       integration and a reltol of 3e-4 were added later for accuracy (see
       the design failures, sections 5 and 6). Bypass, tried with Gear on
       the tt march at pattern 1 and VDDL 0.8 V, moved access_ns from 7.02
       to 6.92 ns (1.5 %), so it is not used.
     - The timing table in section 2.
   * - R10
     - medium
     - A bitcell at a mean read SNM of 190 mV and a sigma of 25 mV misses
       about one seed in twelve at the weakest corner.
     - The bitcell targets a mean of at least 210 mV and a sigma of at most
       25 mV.
     - snm at every process corner at 0 and 70 C, 30 samples each. The run
       with other seeds is open.

   * - R11
     - high
     - CI took 98 of its 120 minutes (683 CPU-minutes of benches) before
       the drawn bank, the mismatch benches and the faults were added.
     - The start-up bench is 99.5 cycles long instead of 285, ``make`` runs
       one typical march, and the bank's sign-off runs beside the macro's.
       Five trials of faster simulator settings flipped bitcells (design
       failures, sections 9 and 14), so every bench keeps Gear, KLU and
       reltol 3e-4. The limit of 60 minutes is out of reach with the
       locked rows (section 2.4) and is not met.
     - The run-time tables and the analysis in section 2 and the
       ``ci_time`` row of the open items.
   * - R12
     - medium
     - The leaf schematics were grids of devices joined by labels, so the
       shifter's mirror, diode device and OR stage could not be read.
     - Every leaf cell is drawn as a wired circuit, pull-ups above
       pull-downs and mirror and cross-coupled pairs side by side. Each
       netlist was compared with the earlier one, device by device, after
       sorting, and the eleven cells redrawn last gave byte-identical
       netlists.
     - The schematics, and doc/ls_up_schematic.png and
       doc/sense_amp_schematic.png in the datasheet.
   * - R13
     - medium
     - The start-up bench never ramped VDDH from 0 V with VDDL absent, and
       its 20 us hold with VDDL absent cost 116 CPU-minutes.
     - VDDH is up with VDDL absent from t = 0 (sequencer flops started in
       RUN), is cut and ramped again from 0 V with VDDL still absent for
       2.5 us, then VDDL comes up and PD is released; then both supplies
       are cut and come back VDDL first.
     - startup at every corner counts hdr_on high or iso low without VDDL,
       READY high in power-down and READY late, and prints ``failsafe_ns``,
       PD_H at 90 % of VDDH less VDDH at 90 % as it ramps.
   * - R14
     - medium
     - Both up-shifters stopped at VDDL 0.6 V at tt, and the fail-safe of
       ls_up_fs held power-down whenever VDDL was low.
     - Three recorded attempts (design failures, sections 10 to 12). The
       mirror keepers are 3 um long, the lvt pull-downs 3/0.15, and the
       fail-safe senses VDDL with an lvt device that is off once VDDL passes
       its threshold.
     - lowv at tt (low_vddl_errors), shifter at every corner, startup.
   * - R15
     - low
     - The skew at VDDL 1.2 V stood at 14.0 % at ff_hot before extraction
       added wire load to the outputs.
     - The drawn bank keeps the two balancing inverters side by side with
       wires of equal length, and the shifter bench of the macro simulates
       the extracted bank.
     - shifter_skew_pct on the extracted bank at every corner.
   * - R16
     - high
     - Only the bitcell's read SNM had a mismatch run, so an offset larger
       than the split would have passed.
     - Fixed-seed 30-sample runs at every corner of the sense amplifier's
       offset, a column slice read against 15 cells of the opposite value,
       the bitcell's write margin, and the shifter delay at ss_cold.
     - saoffset (sa_offset_sigma_mv), column (read_errors, split_mv),
       writemargin (write_margin_mv), shifter (shifter_mismatch_delay_ns).
       The split against the offset is in section 3.

2 Run time
==========

2.1 Benches of the CI run
-------------------------

The table below gives the processor time of ngspice's analysis in each
run of the clean clone CI run of commit dafbc54, as ``rusage time``
printed it in the run logs (the first settings, the extracted shifter bank
in every whole-macro bench). Parsing and model set-up, about 13 s a
whole-macro run, are not in it. A run of the model bench is the sum of
its block runs and its three whole-macro reads.

.. list-table::
   :header-rows: 1
   :widths: 20 12 30 30

   * - Bench
     - Runs
     - CPU minutes, slowest run at ss_cold
     - CPU minutes, all runs
   * - march
     - 17
     - 25.0
     - 373.8
   * - startup
     - 5
     - 21.5
     - 86.2
   * - model
     - 5
     - 13.8
     - 70.0
   * - retention
     - 5
     - 12.0
     - 58.3
   * - wake
     - 5
     - 8.1
     - 41.6
   * - power
     - 1
     - (not run at ss_cold)
     - 14.6
   * - pdcurrent
     - 2
     - (not run at ss_cold)
     - 7.6
   * - lowv
     - 1
     - (not run at ss_cold)
     - 10.7
   * - shifter
     - 40
     - 0.5
     - 17.2
   * - snm
     - 300
     - 0.0
     - 1.5
   * - saoffset
     - 150
     - 0.0
     - 0.3
   * - column
     - 150
     - 0.0
     - 2.5
   * - writemargin
     - 150
     - 0.0
     - 0.8

The benches took 685.1 CPU-minutes of analysis, and the whole ``.ci/run``
took 96.8 minutes (5,806 s) of wall time on 8 cores. The sign-off's
benches took 5,521 s, and the two planted faults that CI runs came after
them and took 272 s. The seqbench and seqflow benches add no ngspice time;
the stock flow took 95 s of wall time on two cores. The march alone took
373.8 CPU-minutes, against 382.9 in the clean clone CI run of commit
e1e84a9 on the same circuits and settings, and the start-up bench 86.2
against 74.4, so the same runs vary by about 15 % with the machine's
load. The saoffset figure, and the offset searches inside the model bench,
cover only the last step of each search, because ``rusage time`` after a
reset counts the last circuit alone. The limit of 60 minutes is not met.

2.2 Trials of simulator settings
--------------------------------

The trials below were run on copies of the sign-off decks of the first cut
(its netlists, before the shifters were resized), one ngspice process each
with signoff's own start-up file. Timepoints and Newton iterations come from
ngspice's ``rusage all`` and repeat exactly. The processor time of the
transient was taken while other simulations shared the machine, so it can
be about 20 % high. "First" is Gear, KLU and reltol 3e-4, the settings of
the first cut, and "fourth" adds trtol 20, bypass and the 50 ps breakpoints
around each header turn-on (design failures, section 9). The last three
rows were run on the ss_cold march deck of the clean clone CI run of commit
84dd082, with the resized shifters and the extracted bank, cut after 12
writes. A cut deck stops
early and counts the bitcells whose state differs from the preload, or
from what the writes before the stop should have left.

.. list-table::
   :header-rows: 1
   :widths: 24 26 11 11 10 18

   * - Deck
     - Setting
     - Timepoints
     - Iterations
     - CPU s
     - Figures
   * - power, tt, cut at 240 ns
     - first
     - 456
     - 2,187
     - 41
     - no cell flipped
   * - power, tt, cut at 240 ns
     - reltol 1e-3
     - 263
     - 1,551
     - 25
     - 96 cells flipped
   * - power, tt, cut at 240 ns
     - reltol 5e-4
     - 371
     - 1,842
     - 34
     - no cell flipped
   * - power, tt, cut at 240 ns
     - reltol 1e-3, header pull-down 4 um long
     - 268
     - 1,517
     - 22
     - no cell flipped
   * - power, tt, cut at 240 ns
     - trtol 20
     - 279
     - 1,656
     - 21
     - no cell flipped
   * - power, tt, cut at 240 ns
     - trtol 20, vntol 1e-4, abstol 1e-10
     - 272
     - 1,391
     - 18
     - no cell flipped
   * - wake, ss_cold, cut at 1 us
     - reltol 1e-3, header pull-down 4 um long
     - 1,929
     - 11,477
     - 179
     - 36 cells flipped
   * - wake, ff_hot, cut at 1 us
     - reltol 1e-3, header pull-down 4 um long
     - 1,950
     - 10,254
     - 170
     - 33 cells flipped
   * - wake, ss_cold, cut at 1 us
     - trtol 20
     - 2,161
     - 12,367
     - 152
     - no cell flipped
   * - wake, ff_hot, cut at 1 us
     - trtol 20
     - 2,221
     - 11,731
     - 146
     - no cell flipped
   * - wake, ss_cold
     - first
     - 7,502
     - 35,616
     - 505
     - 0 errors, READY -43.03 ns
   * - wake, ss_cold
     - trtol 20
     - 4,340
     - 24,460
     - 336
     - 0 errors, READY -43.09 ns
   * - wake, ss_cold
     - trtol 20, vntol 1e-4, abstol 1e-10
     - 4,355
     - 23,289
     - 314
     - 0 errors, READY -43.09 ns
   * - wake, ss_cold
     - fourth
     - 6,499
     - 31,037
     - 329
     - 0 errors, READY -43.08 ns
   * - retention, ss_cold
     - first
     - 11,112
     - 50,687
     - 789
     - 0 errors, READY -43.03 ns
   * - retention, ss_cold
     - trtol 20
     - 6,713
     - 35,940
     - 565
     - 48 errors
   * - retention, ss_cold
     - fourth
     - 10,859
     - 47,675
     - 514
     - 0 errors, READY -43.08 ns
   * - march, tt, pattern 1
     - first
     - 25,937
     - 120,204
     - 1,741
     - 0 bit and hold errors, 6.858 ns
   * - march, tt, pattern 1
     - trtol 20
     - 15,500
     - 85,749
     - 1,183
     - 0 bit and hold errors, 6.999 ns
   * - march, tt, pattern 1
     - trtol 20, bypass
     - 15,421
     - 84,870
     - 987
     - 0 bit and hold errors, 7.002 ns
   * - march, tt, pattern 1
     - fourth
     - 17,575
     - 90,749
     - 1,129
     - 0 bit and hold errors, 7.013 ns
   * - power, tt
     - first
     - 13,409
     - 62,707
     - 961
     - 0 errors, 66.57 uW
   * - power, tt
     - trtol 20
     - 8,094
     - 44,776
     - 682
     - 0 errors, 65.92 uW
   * - power, tt
     - fourth
     - 10,141
     - 50,228
     - 531
     - 0 errors, 65.35 uW
   * - pdcurrent, ff_hot, VDDL 0.8 V
     - first
     - 2,782
     - 9,150
     - 147
     - 0.2266 uA
   * - pdcurrent, ff_hot, VDDL 0.8 V
     - trtol 20, bypass
     - 2,131
     - 6,946
     - 91
     - 0.2319 uA
   * - march, ss_cold, pattern 1, cut at 1.45 us
     - first
     - 7,035
     - 27,199
     - 381
     - every cell right
   * - march, ss_cold, pattern 1, cut at 1.45 us
     - fourth
     - 4,990
     - 22,155
     - 242
     - 24 cells wrong
   * - march, ss_cold, pattern 1, cut at 1.45 us
     - trtol 20
     - 5,021
     - 21,310
     - 307
     - 16 cells wrong

The fourth settings passed every deck above that ran before the CI run,
but in that run the march read 116 and 80 bits wrong at ss_cold and 64 and
40 at sf_cold. No setting faster than the first is kept. vntol and abstol
saved 5 % of the iterations of the full wake deck and were not tried
further. The start-up bench was shortened from 285 to 99.5 cycles at the
same time, so it has no trial of its own.

2.3 Trials with rshunt
----------------------

The trials below were run on the same copies as section 2.2, one ngspice
process each with signoff's own start-up file, after saving the wordlines
beside the cells had shown flips with every wordline low (design failures,
section 14). Timepoints and Newton iterations come from ngspice's ``rusage
all``. The processor times were taken while up to twelve simulations
shared the machine, so they are left out; iterations stand for the cost.
"rshunt" is rshunt = 1e12. The low-VDDL rows are plain copies of the
low-VDDL deck of commit dc3b18c's netlists at tt, VDDL 0.6 V and 1 MHz, with
the first settings unless the row says otherwise; "saved" counts the
accepted timepoints of the waveforms such a copy wrote.

.. list-table::
   :header-rows: 1
   :widths: 26 28 12 12 22

   * - Deck
     - Setting
     - Timepoints
     - Iterations
     - Figures
   * - march, ss_cold, pattern 1, cut at 1.45 us
     - first
     - 7,035
     - 27,199
     - every cell right
   * - march, ss_cold, pattern 1, cut at 1.45 us
     - trtol 20
     - 5,021
     - 21,310
     - 16 cells wrong
   * - march, ss_cold, pattern 1, cut at 1.45 us
     - trtol 20, itl4 100
     - 5,021
     - 21,310
     - 16 cells wrong
   * - march, ss_cold, pattern 1, cut at 1.45 us
     - trtol 20, Sparse in place of KLU
     - 4,995
     - 21,143
     - every cell right
   * - march, ss_cold, pattern 1, cut at 1.45 us
     - first, rshunt
     - 7,044
     - 27,219
     - every cell right
   * - march, ss_cold, pattern 1, cut at 1.45 us
     - trtol 20, rshunt
     - 5,025
     - 21,375
     - every cell right
   * - march, ss_cold, pattern 1, cut at 1.45 us
     - trtol 20, bypass, rshunt
     - 5,031
     - 22,125
     - every cell right
   * - power, tt, cut at 240 ns
     - first
     - 456
     - 2,187
     - no cell flipped
   * - power, tt, cut at 240 ns
     - reltol 1e-3, rshunt
     - 255
     - 1,414
     - no cell flipped
   * - power, tt, cut at 240 ns
     - reltol 1e-3, trtol 20, bypass, rshunt
     - 181
     - 1,271
     - 112 cells flipped
   * - power, tt, cut at 240 ns
     - trtol 20, bypass, rshunt
     - 284
     - 1,658
     - 24 cells flipped
   * - power, tt, cut at 240 ns
     - trtol 20, rshunt
     - 287
     - 1,719
     - no cell flipped
   * - low-VDDL, tt
     - first
     - 5,777 saved
     -
     - words 0 and 3 lost at 4515.3 ns
   * - low-VDDL, tt
     - itl4 100
     - 5,777 saved
     -
     - the same
   * - low-VDDL, tt
     - largest step tclk/200
     - 8,776 saved
     -
     - a cell of word 0 flipped at the first wake
   * - low-VDDL, tt
     - rshunt
     - 5,884 saved
     -
     - both words kept

The rows without a cell flipped led to runs of ``signoff sim`` with trtol
20 and rshunt on the netlists of commit dc3b18c (schematic netlists, the
extracted bank), one run each:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Bench, corner
     - Figures with trtol 20 and rshunt
   * - march, ss_cold, pattern 1, VDDL 0.8 V
     - bit_errors 7, hold_errors 0, access_ns 13.62
   * - march, ss_cold, pattern 2, VDDL 0.8 V
     - bit_errors 0, hold_errors 0, access_ns 13.66
   * - march, sf_cold, pattern 1, VDDL 0.8 V
     - bit_errors 67, hold_errors 0, access_ns 12.53
   * - march, sf_cold, pattern 2, VDDL 0.8 V
     - bit_errors 142, hold_errors 0, access_ns 12.60
   * - retention, ss_cold
     - errors 0, ready_ns -41.39
   * - wake, ss_cold
     - errors 0, ready_ns -41.38
   * - power, tt
     - errors 0, total_uw 73.70
   * - low-VDDL, tt, VDDL 0.6 V, 1 MHz
     - bit_errors 8 (words 28 and 31 read 0x00 in the last two reads)

So trtol 20 with rshunt is not kept either, and every bench keeps Gear,
KLU and reltol 3e-4 (design failures, section 14).

2.4 Why 60 minutes is out of reach
----------------------------------

The locked rows need 17 march runs: bit_errors takes patterns 1 and 2 at
the five corners, function_tt adds both at VDDL 1.8 V at tt, and access_ns
adds pattern 0 at the five corners. That is 12 runs of 66.5 cycles and 5
of 34.5, 970.5 cycles of the whole macro on transistors at 10 MHz. In the
clean clone CI run of commit dafbc54 they took 373.8 CPU-minutes of
analysis, 46.7 minutes of all eight cores. The benches of the other locked
rows (startup, retention, power, pdcurrent, lowv, shifter, snm and the
model bench of model_error_pct) took 266.1 CPU-minutes more, so the locked
rows alone need 639.9 CPU-minutes, 80.0 minutes of eight cores with
nothing lost to set-up, the build, the planted faults or the packing of
runs onto cores.

A march cycle costs what its two bursts cost. In a copy of the first
cut's tt march deck (pattern 1, first settings) 7,407 of the 18,726
accepted timepoints fell in the 5 ns after the falling CLK edge, where the
inputs change and the shifters switch, and 1,756 in the 5 ns after those;
5,903 and 2,422 fell in the same two slots after the rising edge. Each of
the other sixteen 5 ns slots took about one timepoint a cycle, the largest
step. The steps inside a burst come from the error control at reltol
3e-4, and every setting that lengthened them flipped bitcells (design
failures, sections 9 and 14).

The other benches leave little to shorten. The start-up bench at tt
(``signoff sim`` on commit dc3b18c's netlists, 700 s of analysis) took 32
timepoints in each cycle with VDDL absent, 53 in each power-down cycle with
VDDL present and 250 to 310 in each access cycle: cutting every wait to 5
cycles would save about 7 % of it. Folding the wake bench into retention
would save its runs' set-up and two cycles each, since its 16 reads and the
first wake from VDDP at 0 V would still be simulated.

So with the locked rows, eight cores and the settings that keep every
cell, CI cannot come under 60 minutes; the ``ci_time`` row stays open
with the figure of the last clean clone run, 96.8 minutes. For the same
reason the model bench's planted fault is planted at a release only:
signoff reruns a fault's row at every corner after all other checks,
with the cores shared among the three faults, so it would add about 25
minutes to CI.

3 Split against offset
======================

R16 asks that the bitline split at SAE exceed six sigma of the sense
amplifier's offset plus its mean at the same corner. The table takes the
offset from the saoffset runs (30 samples a corner) and the split from the
column runs (mean less three sigma of 30 samples; signoff's values file
gives two such figures for each corner, and the table takes the lower,
the one the row judges), both from the clean clone CI run of commit
e1e84a9, on the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 20 20 12

   * - Corner
     - Offset mean
     - Offset sigma
     - Six sigma plus the mean's size
     - Split, mean less three sigma
     - Ratio
   * - tt
     - -1.14 mV
     - 8.61 mV
     - 52.8 mV
     - 909.8 mV
     - 17.2
   * - ss_cold
     - -0.98 mV
     - 8.37 mV
     - 51.2 mV
     - 715.9 mV
     - 14.0
   * - ff_hot
     - -1.27 mV
     - 9.12 mV
     - 56.0 mV
     - 1,142.9 mV
     - 20.4
   * - sf_cold
     - -1.04 mV
     - 8.37 mV
     - 51.3 mV
     - 933.9 mV
     - 18.2
   * - fs_hot
     - -1.19 mV
     - 8.92 mV
     - 54.7 mV
     - 889.7 mV
     - 16.3

The split clears the offset budget by 14 times or more at every corner,
and the project row split_mv holds it to the largest budget, 56 mV.
