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
     - Whole-macro benches except pdcurrent raise trtol to 20 and bypass idle
       devices, and their stimulus forces 50 ps steps for 25 ns around each
       header turn-on (design failures, section 9). The start-up bench is
       99.5 cycles long instead of 285. ``make`` runs one typical march.
     - The run-time table in section 2 and the ``ci_time`` row of the open
       items until CI is at most 60 minutes.
   * - R12
     - medium
     - The leaf schematics were grids of devices joined by labels, so the
       shifter's mirror, diode device and OR stage could not be read.
     - ls_up, ls_up_fs and ls_down are drawn as wired circuits, pull-ups
       above pull-downs and the mirror pair side by side. Their netlists
       were compared with the earlier ones, device by device, after sorting.
     - The schematics and doc/ls_up_schematic.png. The other leaf cells are
       not redrawn yet.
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

The table below gives the processor time of one run of each bench at
ss_cold, as ngspice's ``rusage time`` printed it in the run logs of the CI
sign-off run of commit 4d6dc54 (schematic netlists, KLU, Gear integration,
reltol 3e-4). The last columns give the runs of each bench at all corners and
their processor time together.

.. list-table::
   :header-rows: 1
   :widths: 16 36 16 12 20

   * - Bench
     - Run at ss_cold
     - CPU minutes
     - Runs
     - CPU minutes, all runs
   * - march
     - pattern 1, VDDL 0.8 V (pattern 0: 17.5, pattern 2: 27.0)
     - 27.2
     - 17
     - 420.4
   * - startup
     - both supply orders, 28 us
     - 34.9
     - 5
     - 116.2
   * - retention
     - 2 us of power-down
     - 13.1
     - 5
     - 63.4
   * - wake
     - every row read after a collapsed periphery
     - 10.7
     - 5
     - 49.2
   * - power
     - tt only
     - (17.6 at tt)
     - 1
     - 17.6
   * - pdcurrent
     - ff_hot only
     - (4.3 at ff_hot, mean)
     - 2
     - 8.6
   * - lowv
     - tt only
     - (3.2 at tt)
     - 1
     - 3.2
   * - shifter
     - ls_bank, VDDL 0.8 V
     - 0.3
     - 10
     - 3.4
   * - snm
     - one mismatch sample
     - 0.004
     - 300
     - 1.3

The benches took 683 CPU-minutes in all, and the whole ``signoff run`` took
98 minutes of wall time on 8 cores (687 CPU-minutes of user time for all of
``.ci/run``). That is 2.9 times the aim of 240 CPU-minutes (30 minutes on 8
cores). The march alone is 420 CPU-minutes, about 25 s of processor time a
clock cycle, where the plan had budgeted 3.4 s from a probe that ran with
bypass and the trapezoidal rule. Gear integration and the tighter reltol,
which the design failures show to be needed for correct results, cost about
2 to 4 times the timepoints of the first settings. The aim is not met and
stays open.
