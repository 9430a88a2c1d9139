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
     - Every VDDL PMOS that is off in power-down is at least 1 um long,
       2 um in the up-shifter's PD inverter, 1.1 um in its second input
       inverter and 1.25 um in the down-shifter's output stage, for the current at VRET once the masks
       added eight up-shifters (design failures, section 31). The bench's
       drivers and loads have their own VDDL source.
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
     - startup holds VDDL at 0 for 4.5 us with the sequencer flops started
       in RUN, VDDH cut and ramped again in that time, and counts every
       cycle in which hdr_on is high or iso is low.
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
     - The start-up bench is 83.5 cycles long instead of 285, ``make``
       runs a short demonstration, and the bank's sign-off runs beside the
       macro's. Five trials of faster simulator settings flipped bitcells
       (design failures, sections 9 and 14), so every bench keeps Gear,
       KLU and reltol 3e-4. The limit of 60 minutes is out of reach with
       the locked rows (sections 2.4 and 2.10) and is not met.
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
   * - R17
     - medium
     - Every VDDH stage of the model was a time measured on a transistor run
       of the same read path, and the shifters were fitted at two of the
       VDDL values compared, so model_error_pct could hardly fail.
     - Each stage is an equation of the circuit's own quantities, with its
       parameters from block benches that run no read path: the wordline
       from the driver's current against the wordline's voltage and its
       capacitance, SAE as the chain's stage count, read from the netlist,
       times one stage's delay, the split as cell current over bitline
       capacitance up to what the mux passes, the sense amplifier's
       resolution from its time constant, and the shifters fitted at VDDL
       0.9, 1.1, 1.5 and 1.7 V with their thresholds from their own input
       devices (design failures, section 20).
     - model at every corner (model_error_pct against the whole-macro
       reads at VDDL 0.8, 1.2 and 1.8 V), and a test that applies the rule
       for a read path to every deck that feeds a parameter.
   * - R18
     - medium
     - The read-failure probability extended a Gaussian of the cell current
       to 10 sigma and compared an uncapped split of about 6 V with the
       offset, so a latch device at half width moved the margin only from
       13.8 to 13.7 sigma.
     - The margin is the threshold shift of the cell's access and pull-down
       devices, in sigma of the kit's mismatch for each (measured on 30
       single devices), that brings the weak cell's split at SAE down to the
       offset's mean plus k sigma, taken at its smallest over k. The model's
       split is checked against the column bench's (+4.4 % at tt, -6.5 % at
       ss_cold).
     - model at every corner (read_margin_sigma, at least 6.85, where
       array_fail_log10 reaches -9). Outside CI at tt, SAE two stages early
       moved the margin from 17.36 to 17.08 sigma and the latch device at
       half width to 16.40 sigma, neither past the row.
   * - R19
     - low
     - The fail-safe PD shifter drew 0.37 to 1.24 uA from VDDH through MFS1,
       MFS2 and MFS3 whenever PD was low with VDDL present.
     - Three 6 um hvt devices gated by VDDL at the foot of the sensing stack
       (design failures, sections 23 and 24), 0.059 uA at ff_hot.
     - failsafe at every corner (failsafe_active_ua, with PD_H's delay as
       VDDL is lost printed beside it), startup, power.
   * - R20
     - low
     - MP2 was four 0.5 um fingers about one 0.42 um MP1 finger, so the
       mirror's ratio was set by width.
     - MP1 is one 0.5 um finger, so the pair is five unit fingers with MP1
       in the centre and a dummy at each end (design failures, section 25).
     - LVS and bank_delay_ns in the bank's sign-off, the shifter rows, and
       the layout plot of the datasheet.
   * - R21
     - high
     - KLU with Gear and reltol 3e-4 lost two idle words of the low-VDDL
       deck that ngspice's Sparse solver kept, so a solver error could fail
       a row that the circuit meets.
     - The lowv deck chooses Sparse (``.option sparse``, "Using SPARSE 1.3"
       in its log). The whole-macro benches keep KLU, and the march was run
       once under Sparse at sf_cold with both patterns (section 2.5).
     - lowv in CI (low_vddl_errors); ``make sparse-march`` outside CI.
   * - R22
     - medium
     - ``make`` on a fresh clone printed nothing for 29 minutes, reported a
       met march, and exited 2 on a row taken at another pattern.
     - ``make`` runs a ten-cycle demonstration that prints each cycle as it
       is reached and exits 0 only when every read is right (design
       failures, sections 21 and 22).
     - the demonstration tests of tests/test_check.py, among them a wrong
       read that must fail; ``make`` on a fresh clone, timed (section 2.6).
   * - R23
     - high
     - The 512 ``.ic`` nodes of the array's preload cost every whole-macro
       run 289 to 389 s of operating point on the march deck, about 190
       Newton iterations at 1.5 to 2 s each, over a quarter of CI's
       analysis.
     - The preload ties each storage node to its level through a switch
       that opens 30 ps into the transient, so the operating point takes
       4 to 8 s (section 2.8). Every run with a preloaded array writes the
       256 cells' storage nodes a quarter cycle into the first access's
       cycle (benches/preload.ctl), and the bench's check fails the run
       if any cell is off its preload. The start-up bench, which cuts
       VDDH, is checked before the first cut.
     - The preload check in the march, retention, start-up, power,
       low-VDDL, power-down current and model reads; tests/test_preload.py,
       a copy of the march deck cut after the check with cell r5c3
       inverted, whose run must fail; the operating-point column of the
       run-time table (section 2.1).
   * - R24
     - high
     - The CI budget was set on one machine, and a machine 1.6 times
       slower ran the refused work past the 120-minute limit three times.
     - The budget is 60 minutes of a clean clone ``.ci/run``, and no tree
       is submitted whose clean clone run was not seen to end within 100
       minutes. The row pass runs at tt only, at VDDL 0.8 and 1.8 V, as
       the locked rows now hold it. The retention at VRET moved to
       ``make modes``, with its block rows kept in CI. The start-up
       bench and the model's whole-macro reads were shortened (section
       2.1).
     - The clean clone CI run of section 2.1, timed, with the march's tt
       pattern-1 analysis seconds as the machine's yardstick, and the
       ``ci_time`` row of the open items while it is over 60 minutes.
   * - R25
     - high
     - With the bit-write masks gating only the write drivers, a masked
       bit's column mux still opened onto a driver that holds its write
       bitlines at VDDP, so the cell drove its read current into it for
       the whole wordline pulse. The power bench drew 270.8 uW at tt
       against 68.5 uW (design failures, section 30).
     - Each bit slice derives its own write selects from its own write
       enable, which carries its registered mask, so a masked bit keeps
       its write path shut and its selected cell sees an ordinary read.
     - The power bench's random masks (power_uw, power_bound_uw); the
       retention bench's two masked writes at every corner
       (``mask_errors``); the row pass's sixteen masked writes at tt
       (``mask_errors_row_pass``); the write-path block bench at every
       corner (``mask_write_errors``), with the planted crossed mask lane.
   * - R26
     - medium
     - Every bitline, wordline, PCHB and SAE load of the macro was an
       estimate. Drawn and extracted, the wordline wire is 22.6 fF against
       7.5 fF estimated, SAE 47.7 fF against 6.0 fF and PCHB 19.1 fF
       against 6.0 fF, while the bitlines' 6.7 to 7.0 fF match the 7.2 fF
       estimated (section 2.12).
     - The array and its column periphery are drawn as the core, and every
       whole-macro bench simulates its extraction beside the drawn bank.
       The column, sense amplifier and model block benches take the
       extracted wires in place of the estimates.
     - The core's own configuration: DRC, LVS and ``core_read_errors`` on
       its extraction at every corner, with the planted bitline crossing;
       every whole-macro row of the macro's configuration.
   * - R27
     - medium
     - The first drawn sense amplifier gave sa twice the drain junction of
       sab, and an offset of -35.6 mV mean at tt on its extraction
       (design failures, section 34).
     - Each latch row is two mirrored strips, so sa and sab have equal
       junctions, on tracks of equal length.
     - The saoffset bench simulates the drawn sense amplifier extracted at
       every corner (``sa_offset_sigma_mv``), and the column bench reads
       through it (``read_errors``, ``split_mv``).

2 Run time
==========

2.1 Benches of the CI run
-------------------------

Section 2.10 gives the run-time table of this release's clean clone CI
run. The table below gives the processor time of ngspice's analysis in each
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

2.4 The locked rows' share of CI
--------------------------------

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
cell, CI cannot come under 60 minutes. That target is withdrawn, and CI
has a budget of 105 minutes of wall time on a clean clone, against the hard
limit of 120. Every part added beyond the specification pays for its runs
by folding them into a run that exists or by shortening one. The model
bench's planted fault stays at a release only, because signoff reruns a
fault's row at every corner after all other checks, with the cores shared
among the faults, so it would add about 25 minutes to CI.

The parts added since the clean clone CI run of commit dafbc54 are paid
for as the table below shows, in CPU-minutes of analysis over the five
corners. The first column comes from single-corner ``signoff sim`` runs
made beside other runs, at a load of six to ten processes on the eight
cores, and the clean clone CI run of commit 462b566 below gives the
figures that count.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Part
     - CPU minutes
     - Paid by
   * - lowv under Sparse (R21)
     - about +20
     - the lowv sequence writes each of its four words once, to the
       complement of its preload, in place of twice, which halves its
       cycles
   * - retention at VRET in the retention bench
     - about +55
     - the wake bench's five runs are folded into the retention bench, and
       the folded wake reads one word in each quarter of the rows in place
       of all 16, since the bench then read every row after its first
       power-down and checks every cell at its end (since commit 18878ab
       it reads five words there, section 2.9)
   * - pd_current_vret_ua, one pdcurrent run at ff_hot
     - about +8
     - not paid by a cut
   * - hold_snm_mv, the hold SNM in the snm deck
     - about +1
     - the read SNM's own runs
   * - failsafe bench, five short runs
     - under +1
     - not paid by a cut
   * - model bench with block benches in place of the read-path runs
     - about -3
     - (a saving)
   * - the array preloaded through switches in place of ``.ic``
       (section 2.8)
     - 3 to 11 less for each of the 47 whole-macro runs
     - (a saving, which pays for every part above)

A clean clone CI run of commit bc427d1 on the same kind of eight-core
virtual machine was stopped after 55 minutes, when its first eight march
runs had taken 2,391 to 2,766 s of analysis each, against at most 1,500 s
for the same decks in the clean clone CI run of commit dafbc54. The CI run
of the next submission, commit 82798fb, did not end within 120 minutes
(design failures, section 26).

The clean clone CI run of commit 462b566, in which the array is preloaded
through switches (section 2.8), ended SIGNOFF PASS for both configurations
after 151.4 minutes of wall time (9,083 s) on this session's machine. For
its last 45 minutes one more whole-macro run, the retention with VDDL
switched off (section 2.7), shared the cores. The table below gives the
processor time of each bench beside that of the run of commit dafbc54.

.. list-table::
   :header-rows: 1
   :widths: 20 10 24 24 22

   * - Bench
     - Runs
     - CPU minutes, 462b566
     - CPU minutes, dafbc54
     - Longest run, 462b566
   * - march
     - 17
     - 769.2
     - 373.8
     - 56.2
   * - retention (with the wake and the retention at VRET)
     - 5
     - 160.2
     - 99.9 (retention and wake)
     - 35.5
   * - startup
     - 5
     - 61.7
     - 86.2
     - 14.0
   * - model
     - 5
     - 59.3
     - 70.0
     - 13.2
   * - shifter
     - 40
     - 35.5
     - 17.2
     - 1.6
   * - power
     - 1
     - 23.4
     - 14.6
     - 23.4
   * - pdcurrent
     - 3
     - 14.7
     - 7.6
     - 7.0
   * - lowv
     - 1
     - 13.5
     - 10.7
     - 13.5
   * - column, snm, writemargin, saoffset, failsafe
     - 755
     - 8.5
     - 5.1
     - 0.1
   * - all
     -
     - 1,145.9
     - 685.1
     -

The march decks changed only in their preload, and their runs took 2.06
times the processor time of the run of commit dafbc54, which still paid
the ``.ic`` operating point, so this machine is at least that much slower.
The benches whose runs are short beside their operating point gained most:
the start-up bench took less processor time here than on the faster
machine. At the processor speed of the run of commit dafbc54 the benches
of commit 462b566 would take at most about 556 CPU-minutes, some 80
minutes of CI with the build, the bank's configuration and the planted
faults. On this session's machine the march's 17 runs alone need 96
minutes of the eight cores, so CI cannot end within 105 minutes here
whatever the other benches cost, and ``ci_time`` stays open with these
figures.

2.5 The march under Sparse
--------------------------

The march was run once under ngspice's Sparse solver, outside CI, as a
cross-check of the KLU runs of the sign-off (``make sparse-march`` on the
netlists of commit c0d9a31, Gear and reltol 3e-4 in both, sf_cold, VDDL
0.8 V). The KLU runs are ``signoff sim`` of the sign-off's own march deck
on the same netlists. Each pair ran two at a time beside six to eight
other ngspice processes, so the processor times compare within this table
only. The table below gives each run.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 18 26

   * - Pattern
     - Solver
     - Bits wrong
     - Access
     - Timepoints
     - Analysis time
   * - 1, checkerboard
     - KLU
     - 0
     - 12.48 ns
     - 20,825
     - 2,518 s
   * - 1, checkerboard
     - Sparse
     - 0
     - 12.48 ns
     - 20,800
     - 4,359 s
   * - 2, inverse
     - KLU
     - 0
     - 12.49 ns
     - 20,871
     - 2,555 s
   * - 2, inverse
     - Sparse
     - 0
     - 12.49 ns
     - 20,866
     - 4,296 s

The two solvers agree to the bit and to 10 ps of access time, with the
same timepoints within 0.1 %, so the march figures of the sign-off do not
depend on KLU, and Sparse costs 1.7 times KLU's processor time here.
Under Sparse the low-VDDL bench read every bit right at tt (``signoff sim``
of lowv at commit c0d9a31, 1,945 s of analysis beside the runs above),
where KLU had lost words 0 and 3, so lowv chooses Sparse in CI.

2.6 The demonstration of make
-----------------------------

``make`` on a fresh clone of commit b476d8a, with an empty HOME and
two other ngspice runs on the machine, built every view and ran the
demonstration in 5 minutes 34 s of wall time, 5 minutes 29 s of it
processor time, and printed the cycle it had reached every 30 s or sooner.
Every read was right and the command exited 0. On a fresh clone of commit
8681ad1 with an empty HOME and an idle machine it took 6 minutes 2 s, with
every read right. The first cut, whose deck
preloaded the array with ``.ic`` like the other benches, took 10 minutes
30 s beside two other ngspice runs. In a copy of its deck the operating point of the
transient took 252 of 254 s of analysis, nearly all of it in matrix
loads, where the same deck without the 512 ``.ic`` nodes took 6 s, and
with the 256 nodes of one side alone 85 s. Every other whole-macro bench
paid that cost once a run, about 50 runs in CI. ``.nodeset`` in place of
``.ic`` left the cells at their metastable middle after gmin stepping. The
benches now preload the array through switches instead (section 2.8).

2.7 Runs of this release's changes
----------------------------------

The clean clone CI run of commit 462b566 (run G of the datasheet) ran
every bench of both configurations at every corner and ended SIGNOFF PASS
for each, with every row met and the three planted faults of CI caught,
the hold-SNM slip among them at 38.7 mV. Its figures are those of the
datasheet, section 5.1. It read every bit right in all 17 march runs, with
access at most 13.59 ns (ss_cold), as the stopped run of commit bc427d1
had with the ``.ic`` preload.

The retention with VDDL switched off was run once beside it, outside CI,
with ``signoff sim signoff/dahram.toml retention --corner ss_cold --at
vddl_off=1`` on the same commit (1,786 s of analysis): wake_errors,
retention_errors and ret_errors were 0 bits, and READY rose 41.3 ns before
the second rising edge after each release.

Before that CI run, while the circuits were being changed, the changed
benches were run with ``signoff sim`` at the corners their changes bear
on, one process each, up to nine at a time on the eight cores. The table
below lists them. The datasheet names them run E.

.. list-table::
   :header-rows: 1
   :widths: 26 14 28 32

   * - Bench
     - Commit
     - Corners
     - Figures
   * - march, patterns 1 and 2, VDDL 0.8 V (the CI run)
     - bc427d1
     - tt, ss_cold, ff_hot, sf_cold
     - 0 bits wrong, 0 hold errors, access at most 13.59 ns (ss_cold)
   * - failsafe
     - 96e25e0
     - all five
     - failsafe_active_ua 0.0021 to 0.059 uA (ff_hot), PD_H 22 to 111 ns
       after VDDL falls through half its level
   * - ls_bank's own sign-off
     - 876da82
     - all five
     - DRC clean, LVS matched, bank_delay_ns 5.51 ns (ss_cold), the
       planted mirror fault caught
   * - shifter, nominal
     - 876da82
     - all five
     - rise 5.50 ns, fall 4.53 ns (ss_cold), skew 9.72 % (ff_hot, 1.2 V)
   * - startup
     - 96e25e0; bc427d1, tt at f5b39ba with the same circuits
     - ss_cold; tt, ff_hot, sf_cold and fs_hot
     - startup_errors 0 at every corner
   * - lowv, under Sparse
     - 6d30a76
     - tt
     - 0 bits wrong, 1,415 s of analysis
   * - model
     - e614974, 266d103
     - tt and ss_cold; ff_hot, sf_cold and fs_hot
     - model_error_pct at most 7.79 % (fs_hot), read_margin_sigma at least
       13.96 sigma (fs_hot), min_vddl_v 0.659 V (sf_cold), no read wrong
   * - retention
     - fa1f3a3, 6d30a76, bc427d1
     - ss_cold and ff_hot; tt; sf_cold and fs_hot
     - wake_errors, retention_errors and ret_errors 0 bits at every corner,
       READY 41.2 (ss_cold) to 46.4 ns (ff_hot) before the second rising
       edge after each release
   * - pdcurrent
     - bc427d1
     - ff_hot
     - pd_current_ua 0.239 uA (VDDL 1.8 V), pd_current_vret_ua 0.089 uA
   * - power
     - bc427d1
     - tt
     - power_uw 73.3 uW (75.0 uW in run A), no read wrong
   * - snm, with the hold SNM at VRET
     - 0694026
     - all five, 0 and 70 C, 30 samples
     - read_snm_mv 203.1 mV, hold_snm_mv 117.5 mV (sf_cold, 0 C)

The retention runs at ss_cold and ff_hot read one word of every row after
the wake. The benches not in the table (saoffset, column, writemargin,
seqbench, seqflow) and the march at fs_hot, its pattern 0 runs and its
runs at VDDL 1.8 V were not run in that way, and the CI run of commit
462b566 ran them all.

2.8 The array's preload
-----------------------

Every whole-macro bench that reads a word it has not written starts from a
preloaded array. Each of the 512 storage nodes is tied through a switch to
a source at its preloaded level (10 ohm on, 1e15 ohm off), and the switches
open 30 ps into the transient, so the cells start in their stored states
and are free from then on. The stimulus writer types the switches out in
place of the ``.ic`` lines of the earlier releases.

The table below compares the two on copies of the tt march deck (pattern 1)
of the stopped clean clone CI run of commit bc427d1, one ngspice process
each with signoff's start-up file. The 2 ns copies ran on an idle machine,
and the 400 ns copies (four cycles) ran beside the clean clone CI run of
commit 462b566, nine to ten processes on the eight cores. Processor times
compare within each pair only.

.. list-table::
   :header-rows: 1
   :widths: 28 12 18 18 24

   * - Preload
     - Cut at
     - Operating point
     - Transient
     - Iterations, timepoints of the transient
   * - ``.ic`` on both storage nodes
     - 2 ns
     - 204.8 s
     -
     -
   * - switches on both storage nodes
     - 2 ns
     - 4.8 s
     -
     -
   * - switches on q alone
     - 2 ns
     - 4.2 s
     -
     -
   * - none (cells at 0.747 V)
     - 2 ns
     - 4.5 s
     -
     -
   * - ``.ic`` on both storage nodes
     - 400 ns
     - 688 s
     - 145 s
     - 4,515 and 756
   * - switches on both storage nodes
     - 400 ns
     - 8 s
     - 166 s
     - 4,551 and 772

Nearly all of the ``.ic`` operating point is matrix load time (204.3 of
205.4 s), and it grows with the number of ``.ic`` nodes (section 2.6), so
every whole-macro run paid 3 to 11 minutes of processor time for it
depending on the load. With the switches the cells hold their states
through the operating point, and the transient takes the same iterations
and timepoints within 3 %. Both nodes of each cell are switched, as
``.ic`` set both, so the start does not lean on the cell's own inverters.

Every run that starts from the preload writes the storage nodes of the
256 cells at a quarter cycle into the cycle of its first access, after
that cycle's inputs change and before the rising edge that takes the
access (benches/preload.ctl, with the check time written into each
stimulus file), and the bench's check fails the run if a cell is not
above 75 % of VDDH on the side of its preload and below 25 % on the
other. The start-up bench, which cuts VDDH, is checked at cycle 3.25,
before the first cut. A run of power-down current, which makes no access,
is checked at its end. tests/test_preload.py copies the march deck and
its stimulus, cuts the run at 2.5 cycles, swaps the two switches of cell
r5c3 so that it starts inverted, and runs the copy with ``signoff sim``;
the run failed with "1 cells off their preload before the first access"
in 58 s, and the same copy without the swap passed the check. In the
clean clone CI run of commit 81caf1b every one of the 27 whole-macro
runs of the march, retention, start-up, power, low-VDDL and power-down
current benches and the model bench's five reads passed it.

2.9 Bypass and the retention bench's reads
------------------------------------------

The march, retention, start-up, power, model-read and demonstration decks
set ngspice's ``bypass``, which skips the evaluation of a device whose
terminal voltages have not moved since its last evaluation. The low-VDDL
deck (Sparse, section 2.5) and the power-down current deck, whose figure
is a leakage current, run without it.

The table below gives copies of the tt march deck (pattern 1) of the clean
clone CI run of commit 462b566, cut at 1 us (the wake and the first eight
writes), one ngspice process each with signoff's start-up file. Each copy
wrote the storage node q of all 256 cells at its end, compared with the
copy at the sign-off settings (KLU, Gear, reltol 3e-4, trtol 7). The first
four rows ran together, four processes on the eight cores; the fifth ran
in a later group of five; the last two are means of four copies each that
ran together, eight processes on the eight cores, as in CI. Processor
times compare within each group only.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 12

   * - Setting added to the sign-off's
     - Analysis
     - Timepoints
     - Iterations
     - Cells changed
   * - none
     - 287 s
     - 3,390
     - 14,671
     - 0
   * - ``bypass=1``
     - 240 s
     - 3,400
     - 14,682
     - 0
   * - ``reltol=5e-4``
     - 247 s
     - 2,718
     - 12,591
     - 0
   * - ``reltol=1e-3``
     - 202 s
     - 1,885
     - 10,063
     - 55
   * - ``chgtol=1e-13`` with ``bypass=1``
     - 131 s
     - 1,113
     - 7,565
     - 64
   * - none, eight together
     - 369 s
     - 3,390
     - 14,671
     - 0
   * - ``bypass=1``, eight together
     - 292 s
     - 3,400
     - 14,682
     - 0

``itl4`` of 30 and 100, ``maxord=3``, ``newtrunc``, ``abstol=1e-11``, a
largest step of 25 ns in place of 5 ns, and ``reltol=1e-3`` with
``trtol=2.1`` (the same truncation tolerance as now, with looser Newton
tolerance) each left the timepoints and iterations within 3 % of the
sign-off's and changed no cell. So the step is set by the truncation error
of the devices' small charges, whose tolerance rests on ``chgtol`` below
10 fC, and each setting here that loosens it flipped idle cells, most in
whole rows (under ``reltol=1e-3`` cells of rows 4, 5, 10, 11, 13 and 14,
none of them written; row 10 went over in one step at 453.6 ns with its
wordline below 0.012 V; design failures, section 6).
Those stay as they are. Bypass changes neither the steps nor the
iterations, and saved a fifth of the processor time with eight processes
on the machine, against a sixth with four, likely because the copies that
skip their idle devices read less of the memory that the processes share
(not measured: this machine gives no cache counters).

In the same copies the analysis of the first microsecond took 266 s alone
and 369 s with eight together, and a copy of the march deck of commit
dafbc54 took as many timepoints and iterations within 1 % as that of
commit 462b566, so the march's rise from at most 1,500 s of analysis a
run in the CI run of commit dafbc54 to 2,400 to 3,400 s here is the
machines' speed and the load of eight runs, not the circuit.

The retention bench reads five words after its power-down at the corner's
VDDH, in place of one in every row: the two written just before it (rows
0 and 1), the two that the retention at VRET then overwrites (rows 5 and
10) and one in row 15. Every other cell's state after that power-down is
still checked, at the storage nodes at the end of the run. This takes 11
read cycles of about 300 timepoints each out of each of the five runs,
about a quarter of the bench.

The clean clone CI run of commit 18878ab (``.ci/run`` with an empty HOME
and CI=true, on this session's machine, nothing else running) ended
SIGNOFF PASS for both configurations, with all 32 rows met and the three
faults of CI caught, after 7,768 s (129.5 minutes). Its benches took 958
CPU-minutes of analysis, against 1,146 in the run of commit 462b566:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench
     - 462b566, CPU-min
     - 18878ab, CPU-min
     - Bypass
   * - march, 17 runs
     - 769.2
     - 597.9
     - yes
   * - retention, 5 runs
     - 160.2
     - 100.2
     - yes, and five reads in place of 16
   * - startup, 5 runs
     - 61.7
     - 58.5
     - yes
   * - model, 5 runs
     - 59.3
     - 82.6
     - on its whole-macro reads only
   * - power
     - 23.4
     - 23.2
     - yes
   * - shifter, 40 runs
     - 35.5
     - 47.9
     - no
   * - pdcurrent, 3 runs
     - 14.7
     - 17.8
     - no
   * - lowv
     - 13.5
     - 19.7
     - no
   * - the others
     - 8.5
     - 10.0
     - no

The benches without bypass took 18 to 46 % longer in the new run, so the
two runs met different machine speeds or loads, and the saving of the
decks with bypass is not read off this table alone. The march ended at 84
minutes and the last bench at 116.5; the faults then took 458 s. Every
figure that the two runs share is the same at the precision the datasheet
gives, except model_error_pct, 7.68 % against 7.79 % (fs_hot), whose
transistor-level access moved by about 0.1 %: access_ns 13.59 ns,
power_uw 73.35 uW, pd_current_ua 0.239 uA, pd_current_vret_ua 0.0889 uA,
failsafe_active_ua 0.0595 uA, every error count 0. So bypass moves the
figures of these benches by less than 1 %. The datasheet keeps run G's
figures.

2.10 The run-time table of this release
---------------------------------------

The clean clone CI run of commit 8b8cc07 (run N of the datasheet), the
first with the bit-write masks, ran ``.ci/run`` in a fresh clone with a
copy of the shared folder beside it and without write bits, an empty HOME,
CI=true and nothing else on the machine. It exited after 4,544 s (75.7
minutes), against 4,737 s for run J of commit 81caf1b. The drawn bank's
configuration ended SIGNOFF PASS, and the macro's spec check took 4,154 s
and failed bit_errors at sf_cold (design failures, section 32). The four
planted faults of CI were caught in 310 s. The machine's yardstick, the
march at tt, pattern 1, took 1,872 s of analysis with eight runs sharing
the cores, against 1,686 s in run J.

The table below gives each bench's processor time and the operating point
of its runs, the total analysis time less the transient's, from the run
logs of run N (``scripts/run_times.py`` on the run's spec folder, which
leaves out seqbench and seqflow, since they run no ngspice).

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 24 18 20

   * - Bench
     - Runs
     - CPU minutes
     - Slowest run, CPU minutes
     - Operating point, s
     - Largest operating point, s
   * - march
     - 12
     - 350.7
     - 34.5 (sf_cold_pattern_2_vddl_0.8)
     - 6.0
     - 9.8
   * - model
     - 5
     - 61.1
     - 13.5 (ss_cold)
     - 7.8
     - 9.6
   * - retention
     - 5
     - 55.8
     - 12.1 (sf_cold)
     - 5.6
     - 11.2
   * - startup
     - 5
     - 24.4
     - 6.3 (sf_cold)
     - 6.3
     - 7.8
   * - lowv
     - 1
     - 17.3
     - 17.3 (tt_tclk_1e-06_vddl_0.6)
     - 18.4
     - 18.4
   * - shifter
     - 40
     - 11.3
     - 1.0 (sf_cold_vddl_1.2)
     - not printed
     - not printed
   * - pdcurrent
     - 3
     - 10.4
     - 4.1 (ff_hot_vddl_1.8)
     - 6.7
     - 10.4
   * - power
     - 1
     - 9.3
     - 9.3 (tt)
     - 8.7
     - 8.7
   * - writemask
     - 5
     - 4.2
     - 0.9 (ff_hot)
     - not printed
     - not printed
   * - snm
     - 300
     - 2.6
     - 0.0 (fs_hot_temp_0_vdd_1.62_sample_25)
     - not printed
     - not printed
   * - column
     - 150
     - 2.1
     - 0.0 (tt_sample_10)
     - not printed
     - not printed
   * - writemargin
     - 150
     - 0.7
     - 0.0 (sf_cold_sample_17)
     - not printed
     - not printed
   * - failsafe
     - 5
     - 0.4
     - 0.1 (ss_cold_vddl_0.8)
     - not printed
     - not printed
   * - saoffset
     - 150
     - 0.3
     - 0.0 (tt_sample_7)
     - not printed
     - not printed

The runs took 550.4 CPU-minutes of analysis in all, against 561.9 in run
J. The march took 350.7 CPU-minutes against 332.7, with the pins switched
at the falling CLK edge, and the model bench 61.1 against 77.0 and the
shifter bench 11.3 against 24.3, though neither bench changed, so the same
runs still vary by 15 % or more between CI runs.

The masks add eight up-shifters, eight registers, eight three-input write
enables and sixteen write selects to every whole-macro netlist. Run side
by side, the row pass at tt and VDDL 0.8 V took 737 s of analysis with
the masks against 660 s on commit eb03493 before them (+11.7 %), and its
length in cycles did not change, since each row takes one masked write in
place of its plain one. The checks of the masks were folded into runs
that exist: the row pass at tt, the retention bench's two writes before
its power-down at every corner, and the power bench's random writes. The
row pass was not run at the other four corners, which would have added
four runs of about 18 CPU-minutes. The write-path block bench adds five
runs of 4.2 CPU-minutes in all. The pins switched at the falling CLK edge
were to pay for the rest and were given up again (section 2.11), so the
masks are not paid for, and ci_time stays open.

2.11 Trials of this release
---------------------------

The trials below were run on this release's netlists with ``signoff sim``
at one corner, or on copies of its decks, while other runs shared the
eight cores, so their processor times compare within each row only.

The march's time step was traced on copies of the tt march deck (pattern
1, VDDL 0.8 V). In an 11-cycle copy, 3,976 timepoints were taken and
1,125 of them rejected (28.3 %), with 17,162 Newton iterations, and the
full 66.5-cycle run took 26,546 timepoints, 7,594 rejected, 114,609
iterations and 1,763 s of analysis. The accepted points fall in two
windows of about 10 ns in each cycle. After the falling CLK edge, CLK_H
falls 3.7 ns later through its shifter, then the wordline, PCHB, the
bitline precharge and the address shifters' outputs switch between 4.3 and
6.3 ns; that window takes about 120 points a cycle with a median step of
30 ps. After the rising edge, CLK_H, WLEN, the wordline, the bitlines,
SAE and, in a read, the output latch and DOUT switch between 54 and 60 ns,
with about 115 points a cycle. Between the windows the step sits at the
largest step of 5 ns. The two windows hold 95 % of the iterations and
98 % of the rejected points, counted by running the copy to several stop
times. So the rejections come from the truncation error test as each
stage of the macro starts to move, which the step grows past before the
next stage is seen (inferred; ngspice names no node). Each source
breakpoint restarts the step at a tenth of the gap to the next one, but
that costs a few points a cycle. The table below gives the trials, each
on the 11-cycle copy at tt unless named, with the 256 storage nodes at
the end and DOUT's crossings compared with the same copy unchanged.

.. list-table::
   :header-rows: 1
   :widths: 40 20 16 12 12

   * - Change
     - Timepoints, rejected, iterations
     - Against the copy unchanged
     - Cells changed
     - Largest access change
   * - none
     - 3,976, 1,125, 17,162
     -
     -
     -
   * - repeated PWL points dropped
     - the same
     - 0 %, 0 %
     - 0
     - 0 %
   * - tstep of 5 ns
     - the same
     - 0 %, 0 %
     - 0
     - 0 %
   * - largest step tclk/5
     - 3,909, 1,120, 17,186
     - -1.7 %, +0.1 %
     - 0
     - 0.05 %
   * - bypass off
     - 3,941, 1,100, 16,995
     - -0.9 %, -1.0 %, and slower
     - 0
     - 0.15 %
   * - pins but PD switched with the falling CLK edge
     - 3,782, 1,091, 16,517
     - -4.9 %, -3.8 %
     - 0
     - 0.01 %
   * - the same at ss_cold
     - 3,687, 1,013, 16,582
     - -6.5 %, -5.7 %
     - 0
     - 0.14 %
   * - the same at ff_hot
     - 3,587, 1,015, 15,364
     - -8.5 %, -8.2 %
     - 0
     - 0.01 %
   * - every pin with the falling edge, full run at tt
     - 24,943, 7,247, 109,267
     - -6.0 %, -4.7 %
     - 0
     - 0.17 %

Switching the pins with the falling CLK edge saves 5 to 8 % of the march,
because the address shifters then switch inside the falling edge's window
rather than after it. It moves every bench's stimulus, and it was run at
three corners on short copies and at tt in full only, so it was not taken
into that release. Commit 8b8cc07 took it in with the bit-write masks, PD
still 2 ns after the edge, and together with that commit's longer MPD2 it
lost writes at sf_cold, so it was given up again (design failures,
section 32).

The shifter bench ran with the step capped at its tstep of 20 ps, about
11,000 timepoints a run. The table below compares that cap with larger
ones at ss_cold (30 mismatch samples and the nominal runs at VDDL 0.8 and
1.2 V) and ff_hot (nominal runs).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - 20 ps
     - 50 ps
     - 100 ps
     - 250 ps
   * - shifter_rise_ns, ss_cold
     - 5.4993 ns
     - 5.5026 ns
     - 5.5065 ns
     - 5.5255 ns
   * - shifter_fall_ns, ss_cold
     - 4.5301 ns
     - 4.5266 ns
     - 4.5186 ns
     - 4.5004 ns
   * - shifter_mismatch_delay_ns, ss_cold
     - 5.9736 ns
     - 5.9761 ns
     - 5.9777 ns
     - 5.9998 ns
   * - skew at VDDL 1.2 V, ss_cold
     - 0.61 %
     - 0.84 %
     - 1.61 %
     - 1.88 %
   * - shifter_rise_ns, ff_hot
     - 2.0442 ns
     - 2.0463 ns
     -
     -
   * - shifter_fall_ns, ff_hot
     - 1.5617 ns
     - 1.5542 ns
     -
     -
   * - skew at VDDL 1.2 V, ff_hot
     - 9.72 %
     - 10.90 %
     -
     -
   * - analysis of the 32 runs at ss_cold
     - 4,758 s
     - 444 s
     - 721 s
     - 866 s

A 50 ps cap moves every delay by less than 0.5 %, but the skew, a small
difference of two delays under 1 ns, by 1.2 points at ff_hot. So the
bench caps the step at 50 ps below VDDL 1 V and keeps 20 ps above it,
where the skew row is taken. The ff_hot runs with that rule gave
shifter_skew_pct 9.72 % as before. The ss_cold times of each column ran
under different loads, between four and sixteen processes on the eight
cores.

The model bench's three whole-macro reads became one run a corner: a wake
at VDDL 0.8 V and two reads, then VDDL ramped in one cycle to 1.2 V with
the pin drivers' supply, the pin levels and the clock following it, a
settling cycle, two reads, and the same to 1.8 V. The access times agree
with the three separate runs within 0.5 % (8.205, 5.461 and 4.898 ns
against 8.207, 5.465 and 4.873 ns at tt), and model_error_pct was 2.37 %
at tt, 4.34 % at ss_cold and 4.28 % at ff_hot. Run side by side with the
three runs, the one run took 6 to 17 % more analysis (219 s against 195 s
at tt, 219 s against 198 s at ss_cold, 214 s against 184 s at ff_hot),
because its ramp and settling cycles are clocked cycles where the
separate runs' wakes at 1.2 and 1.8 V were power-down cycles. It is kept,
since it costs less than a minute of CI and reads all three VDDL values
after one wake.

The power bench reads and writes 16 random words in place of 32. Its
cycles average 50 to 60 uW in a read and 85 to 107 uW in a write at tt,
so the average of N accesses has a standard error of about 30/sqrt(N) %
of the mean. The bench prints the mean plus three standard errors of its
cycle averages as power_bound_uw, held to the limit of power_uw by a
project row. At tt, 32 accesses gave power_uw 73.35 uW with a standard
error of 5.2 % (825 s of analysis), and 16 accesses 68.53 uW with 8.3 %,
a bound of 86.9 uW (392 s).

The start-up bench holds the bench clock at 0 while a supply is absent
and while only time passes (benches/startup_clock.spice), so that it runs
from each release to the read after it. A held cycle takes about 10
timepoints, against 32 to 53 with the clock running. The sequencer's flops
still start in RUN, but the periphery starts collapsed, as the header
has had no time to charge it, which cut the operating point from 1,808
Newton iterations to 170 at tt. The write now takes the second rising
edge after each release, the first that accepts an access. VDDH is first
cut at cycle 5 in place of 10, and PD is high with both supplies up for 2
cycles before each release in place of 5. The ramps of 0.5 us, the 0.5 us
at 0 V after each cut and the 2.5 us with VDDL absent after VDDH returns
are kept, so the run is 83.5 cycles long in place of 99.5. At tt it took
157 s of analysis against 329 s for the bench before the change, run side
by side (14,647 Newton iterations against 30,409, and 2,730 timepoints
against 6,081). At the five corners startup_errors was 0 and the runs
took 135 to 157 s. A largest step of 25 or 50 ns in place of 10 ns more
than doubled the processor time and left 48 and 150 cells off their
preload, so it was not kept.

2.12 The drawn core
-------------------

The core (the array with its column periphery) replaced the schematic
array, the schematic column and their estimated wire loads in every
whole-macro bench. The table below compares the estimates of the wire-load
netlist with Magic's extraction of the core, the wiring capacitance of
each net to every other net, summed. Junction and gate capacitance is in
the device models in both.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Net
     - Count
     - Estimate, fF
     - Extracted, fF
   * - BL and BLB
     - 32
     - 7.2
     - 6.66 to 7.03
   * - WL
     - 16
     - 7.5
     - 20.36 to 22.58
   * - PCHB
     - 1
     - 6.0
     - 19.13
   * - SAE
     - 1
     - 6.0
     - 47.67

The bitlines come out close to their estimate, although they are about
half of the 60 um assumed, because each crosses a VDDH rail, a VSS rail and
a wordline strap in every cell. The wordline is three times its estimate,
because its poly runs the whole row beside the cells' own poly and its
metal 1 strap runs close beside the VDDH rail. SAE runs the width of the
slices in metal 1 and drops through each sense amplifier's latch. The
column, sense amplifier and model block benches now take the extracted
figures.

The extraction holds 8,714 capacitors, against 2,232 devices in the core,
and ngspice spends time on each of them at every timepoint. On a copy of
the tt march deck cut to 12.5 cycles, with the first cut of the sense
amplifier (8,649 capacitors) and three copies run side by side, the
transient took 369.5 s with the full extraction (4,285 timepoints), 291.8
s with no capacitor of the core at all (4,265) and 310.2 s with every
coupling under 0.2 fF folded to ground on both of its nets (4,374), where
each net keeps its total capacitance and 2,169 capacitors remained (2,225
on the present core). A copy with every coupling folded to ground, 15,561
capacitors, took 500.5 s, so the count of capacitors, not the couplings
between nets, sets the cost. The macro's configuration
therefore simulates the folded extraction (scripts/fold_caps.py, run by
the Makefile on the netlist of ``signoff extract``), which keeps the
couplings of 0.2 fF and more, among them the bitlines' to RSELB and VDDH.
The core's own configuration simulates the full extraction. Its bench at
tt read every bit right both ways, with a split of 852.8 mV in 77.0 s of
analysis on the full extraction and 846.8 mV in 60.8 s on the folded one.

The core's bench reads the far row of every column against the other 15
cells of each bitline, writes over it and reads it back, at the five
corners without mismatch. With 30 samples at each corner it would take
about 150 runs of 60 to 80 s, more than the row pass, so the mismatch of
the read path is held instead by the saoffset and column benches, which
simulate the drawn sense amplifier from its own extraction, and by the
snm and writemargin benches on the schematic bitcell.

A planted crossing of one column's BL with its own BLB is not a fault that
LVS can see: the bitcell and the column are symmetric, so that layout is
the schematic with q and qb of the column's cells exchanged. A patched copy
of the core script with BL5 and BLB5 crossed passed DRC and LVS, so the
planted fault crosses BLB5 with BL6 instead, which LVS rejects.

Each whole-macro ngspice run with the core holds about 2.7 GB. Eight of
them fill this machine's 24 GB, and a ninth run started beside eight was
killed for want of memory, so ``make check`` runs the core's configuration
before the macro's, with only the short run of the bank beside it. The
first clean clone CI run with the core, of commit 7740991, was spoiled in
the same way: ``signoff sim`` runs started beside it outside CI ran the
machine out of memory, and the kernel killed 17 ngspice runs, the twelve
marches among them, so it gave no whole-macro figure and no run time. Its
core configuration had failed before that, because the fs_hot corner of
the core's limits lacked its clock period and the planted crossing's build
ran the folded extraction, which stops at the failed match. Both are
mended.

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
and the project row split_mv held it to the largest budget, 56 mV.

The table below gives the offset of the drawn sense amplifier, simulated
from its extraction with the extracted SAE wire (run Q of the datasheet,
section 5.4). Its sigma is 3.1 to 3.4 mV larger than the schematic's,
with the wiring of the latch nodes 0.39 fF apart (design failures,
section 34). The largest budget is 76.8 mV at fs_hot, so split_mv now
holds 77 mV. The column bench, which now reads through the drawn sense
amplifier with the extracted wires, gave splits of 635.4 mV (ss_cold) to
1,064.7 mV (ff_hot), mean less three sigma, 8.3 times that budget or more.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Offset mean
     - Offset sigma
     - Six sigma plus the mean's size
   * - tt
     - +2.02 mV
     - 11.92 mV
     - 73.5 mV
   * - ss_cold
     - +6.50 mV
     - 11.67 mV
     - 76.5 mV
   * - ff_hot
     - -1.07 mV
     - 12.25 mV
     - 74.6 mV
   * - sf_cold
     - +0.01 mV
     - 11.74 mV
     - 70.5 mV
   * - fs_hot
     - +4.04 mV
     - 12.13 mV
     - 76.8 mV
