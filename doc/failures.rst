======================
dahram design failures
======================

Each design failure met on the way is kept here with its cause and its fix.
All were seen in schematic simulations run with ``signoff sim`` or in plain
ngspice copies of its decks.

1 Fail-safe PD shifter stopped the simulator at ss
===================================================

Seen
  The shifter bench stopped at ss_cold before its first timepoint when the
  weak VDDH device that holds the PD shifter's output in power-down with VDDL
  absent (MFS2 in ls_up_fs) was a pfet_01v8_hvt 8 um long.

Cause
  Not traced inside the model. The kit has a pfet_01v8_hvt bin that long,
  and the same deck runs at every corner once the device is 2 um long.

Fix
  MFS2 is 2 um long, and its weakness comes from its small width and the
  hvt threshold instead.

2 Output latch woke at a random state
=====================================

Seen
  After power-down the sense amplifier's output latch came up at whatever
  state the collapsing periphery left, so DOUT read neither the last word nor
  a known value until the first read.

Cause
  Nothing set the latch while the periphery was off or while it came back.

Fix
  An nfet_01v8 (MNCLR) clears Q while pch_hold is high, so DOUT wakes at 0
  and holds it until the first read after release. It is sized to beat the
  latch's keeper.

3 Power bench measured nodes it had not saved
=============================================

Seen
  The power bench printed a supply power far below the idle current of the
  macro.

Cause
  The deck computed the power from a vector built of nodes that its ``save``
  line left out, so ngspice used zeros for them.

Fix
  The deck saves the supply source currents and integrates those.

4 Retention and start-up reads sampled a clamped DOUT
=====================================================

Seen
  The retention bench counted errors in the last read before power-down, and
  the start-up bench 4 errors in the read just before its second power-down.

Cause
  PD rose in the cycle after the last read, and the sample of that read fell
  after the isolation gates had clamped DOUT.

Fix
  Both stimuli add one idle cycle between the last read and PD, so the read
  is sampled while DOUT is still driven. A read's data is valid until PD
  rises; the pin table of the README says so.

5 READY one cycle late after wake
=================================

Seen
  In the wake and retention benches at tt, READY rose one clock cycle late
  (``ready_ns`` 54.3 ns against about -46 ns), so the first read after
  release was lost (wake: 4 errors). The sequencer alone, in a small deck
  with the same kit flops and ideal edges, was on time.

Cause
  Numerical, not the circuit. With ngspice's default trapezoidal rule and a
  largest step of 5 ns, the fast CLK_H edge set the macro's nodes ringing
  from one timepoint to the next (CLK_H swung -0.12, +0.09 and -0.06 V after
  its fall). In the falling edge that should have loaded READY, the master
  latch of the sequencer's negative-edge flop flipped from the value it held,
  as seen by saving the flop's inner nodes.

Fix
  Every bench runs with Gear integration beside KLU in the sign-off
  configuration. In the same wake deck READY then rose at 204.1 ns, half a
  cycle after the header turned on, as planned.

6 Bitcells flipped when the periphery woke
==========================================

Seen
  With Gear integration alone, the power bench read 32 bits wrong and the
  retention bench 24, always whole words never written in the run. Saving
  the cells showed several of them (rows 3, 7 and 13 of columns 0 and 1
  among them) changing state, and one settling near 0.75 V, in a single
  0.57 ns timestep at 157.9 ns, while the header charged VDDP and the
  precharge pulled the bitlines up. Every wordline stayed below 0.01 V. A
  copy with the trapezoidal rule flipped a different cell (row 13), which
  was the one wrong word of the power bench before.

Cause
  Numerical. With every wordline low, nothing in the circuit can move a
  cell, and the same deck with a largest step of 50 ps kept every cell. The
  likely mechanism is that in a step much longer than a cell's own time
  constant the Newton solution of the step has both states of a bitcell as
  roots, and at ngspice's default reltol of 1e-3 it landed on the other one.

Fix
  reltol is 3e-4 for every bench. In a copy of the power deck cut at 165 ns,
  reltols of 1e-4 and 3e-4 (and trtol 1) kept every cell. At 3e-4 the full power deck read no
  bit wrong (66.6 uW) and the wake deck none, while the trapezoidal rule at
  the same reltol still read 16 bits wrong in the power deck, so Gear stays.

7 Write margin read 0 mV on one side
====================================

Seen
  The first write-margin deck swept one bitline through both sides in a
  single DC sweep and gave 0 mV for the BLB side at every sample.

Cause
  ngspice's DC sweep returns to the nodeset state wherever that state still
  exists, so the cell flipped back at 0.69 V as BL rose again.

Fix
  Two downward sweeps, one for each side, with the cell's starting state set
  by a nodeset parameter that alterparam and reset move between them.

8 A plain ngspice copy drew other mismatch samples
==================================================

Seen
  A sense-amplifier sample rerun by hand in plain ngspice with the same seed
  gave an offset of 4.83 mV where the sign-off run gave 12.26 mV.

Cause
  The sign-off runs start ngspice with ``ngbehavior=hsa``, which changes the
  order of the mismatch draws.

Fix
  Copies of sign-off decks are run with ``SPICE_USERINIT_DIR`` pointing at
  the sign-off run's own start-up folder.

9 Faster simulator settings flipped bitcells
============================================

Seen
  Four trials to make the whole-macro benches faster all flipped bitcells
  somewhere, each in a single step in which several cells of unselected
  rows changed state together.

  1. The default reltol of 1e-3 flipped 96 cells of the cut power deck at
     tt in one 0.57 ns step at 157.9 ns, while the header charged VDDP.
  2. A header whose gate pull-down was 4 um long, so that it turns on over
     about 20 ns, kept every cell of that deck at reltol 1e-3, but the cut
     wake deck still flipped 36 cells at ss_cold and 33 at ff_hot, all in
     one 1.27 ns step at 166.5 ns.
  3. reltol 3e-4 with trtol 20 kept every cell of those decks, but the
     retention deck at ss_cold read 48 bits wrong, six words whose cells
     flipped in one step at 162.3 ns, 12 ns after the first header turn-on.
  4. trtol 20 with bypass, and a PWL source whose corners forced 50 ps
     steps from 1 ns before to 24 ns after each header turn-on, kept every
     cell of the retention and wake decks at ss_cold and read no bit wrong
     in the march at tt, in about 35 % less processor time. In the clean
     clone CI run of commit 84dd082 the march then read 116 and 80 bits
     wrong at ss_cold (patterns 1 and 2) and 64 and 40 at sf_cold, while tt
     and ff_hot read none. A copy of the ss_cold deck cut after 12 writes
     showed cells of rows not being written flipping 6 ns after a rising
     edge of a write cycle (rows 0 and 9 at 356.0 ns), and with trtol 20
     alone it still left 16 cells wrong (rows 1 and 3 at 1056.1 ns). The
     same copy with the first settings left every cell right.

Cause
  Numerical, as in section 6. While the header charges VDDP, and while a
  write driver and a wordline move a bitline pair, a long step lets Newton
  settle on the other state of cells that no wordline selects. A looser
  reltol, a larger trtol and bypass all lengthen or coarsen those steps,
  and the speed of the header's edge does not remove the hazard.

Fix
  None of the four is kept. Every bench runs with the first settings (Gear,
  KLU, reltol 3e-4), and CI time stays open (design review, R11). Section
  14 has a fifth trial, with rshunt.

10 Up-shifters stuck at VDDL 0.6 V, first attempt
=================================================

Seen
  At tt and VDDL 0.6 V, ls_up held OUT high after IN fell, with node a stuck
  at 1.25 V and 9.8 uA drawn from VDDH, and ls_up_fs never left power-down.
  These and the figures of the next two entries come from a deck of the
  shifters alone, each driven by the bench driver of the shifter bench and
  loaded like CLK_H. With the keeper MK and the y reset MPY lengthened from
  1 um to 3 um, ls_up switched at 0.6 V (11.7 ns rising, 7.0 ns falling) and
  met 3.15 ns at ss_cold and 0.8 V, but at 0.55 V its rising edge stuck with
  2.6 uA from VDDH.

Cause
  Both lvt pull-downs fight PMOS devices that are fully on: MN2 the keeper MK
  and MP2, MN1 the reset MPY and the diode MP1. With MK and MPY weaker the
  falling edge is free, but MN1 at 2/0.35 still limits the rising edge, and
  the margin below 0.6 V is 50 mV or less.

Fix
  Dropped. The next attempt also widens the pull-downs.

11 Up-shifter skew near its limit with wider pull-downs
=======================================================

Seen
  With MN1 at 3/0.15 (from 2/0.35) and MN2 at 3/0.15 (from 2/0.15) beside
  the longer MK and MPY, ls_up switched at 0.55 V (22.2 ns rising, 18.1 ns
  falling) and at 0.6 V (9.1 ns, 5.5 ns), and no edge at 0.8 V took more
  than 3.2 ns. At VDDL 1.2 V the skew reached 18.8 % at ss_cold (0.95 ns
  rising, 1.13 ns falling) and 17.7 % at sf_cold, close to the 20 % of the
  skew row before extraction adds wire load. For ls_up_fs, a VDDL sense
  device (nfet_01v8_lvt 0.42/1, gate on VDDL) against a single
  pfet_01v8_hvt pull-up stopped the simulator at ss when the pull-up was
  0.42/10 (the model fault of entry 1, which appears from 7 um at this
  width), and lost to the pull-up at 0.6 V when it was 0.42/4, holding the
  output in power-down with 105 uA.

Cause
  The falling edge at 1.2 V slowed: with MPY three times longer, y returns
  to VDDH more slowly once a starts to fall, so MP2 conducts against MN2 for
  longer.

Fix
  Dropped. The next attempt speeds the falling path in the balancing
  inverters and gives the fail-safe a weaker pull-up and a stronger sense
  device.

12 Up-shifters at VDDL 0.6 V, kept attempt
==========================================

Seen
  The skew of the previous entry left under 2 % of margin at ss_cold and
  1.2 V.

Cause
  The falling path, a through ab and c to the OR stage, was slower than the
  rising one at 1.2 V.

Fix
  MPI1 is 1.26 um wide (from 0.84 um) and MNI2 0.84 um (from 0.42 um), so ab
  rises and c falls sooner. ls_up keeps its ports, devices and nets. In
  ls_up_fs the old fail-safe (a diode-connected MFS1 feeding MFS2, gate on
  VDDL, which stayed on at 0.6 V) is replaced by a VDDL sense device MFS3
  (nfet_01v8_lvt 1/0.5, gate on VDDL) on node sense, pulled up by MFS1 and
  MFS2 (two pfet_01v8_hvt 0.42/6 in series, gates on a) only while a is low.
  While VDDL is absent, sense rises and MFS4 (nfet_01v8 1/0.15) pulls ab low,
  so the keeper sets a and OUT reads power-down. Once VDDL passes the
  threshold of MFS3, sense stays below 30 mV and MFS4 is off, and in
  power-down (a high) the pull-up is off. Its driver MPD1, off in power-down,
  is 1 um long (2/1, from 1/0.35). On the schematic the shifter bench gives
  at most 3.26 ns rising and 2.90 ns falling (both ss_cold) and 14.0 % of
  skew at 1.2 V (sf_cold). The extracted bank gives 5.45 ns, 4.59 ns (both
  ss_cold) and 9.1 % (ff_hot). With trtol 20 (section 13) low_vddl_errors was 0 bits at tt, VDDL 0.6 V
  and 1 MHz, startup_errors 0 at tt, and the power-down current at ff_hot
  0.238 uA, 0.113 uA of it from VDDL (0.364 uA before). Kept.

13 First writes lost at VDDL 0.6 V
==================================

Seen
  In the clean clone CI run of commit 050b02c the low-VDDL bench at tt, VDDL
  0.6 V and 1 MHz read words 0 and 3 inverted, 16 bits in all. They are the
  first two writes after PD is released, and the six accesses after them
  were right. A run of the same circuit with trtol 20 had read no bit wrong.

Cause
  Numerical (section 14), not the write. A plain copy of the deck with the
  sign-off settings, saving the cells, bitlines, wordlines and data flops,
  showed both words written right at 2.52 us and 3.53 us. At 4515.3 ns, 15
  ns after a rising edge at the CLK pin and 3 ns before CLK_H rose, the
  cells of both words and the data flop D0 went to mid-rail in one 0.49 ns
  step and settled on their other states, with WL0 and WL1 at 0 V and the
  write drivers idle.

Fix
  None kept. The same copy with rshunt = 1e12 kept both words, but with
  rshunt and trtol 20 the sign-off deck read words 28 and 31 as 0x00 (8
  bits) at the end of the run. low_vddl_errors, a stretch row, stays open
  with 16 bits.

14 Bitcells and flops changed state with nothing driving them
==============================================================

Seen
  Copies of the ss_cold march deck of the clean clone CI run of commit
  84dd082, cut at 1.08 us, saved the wordlines beside the cells. With trtol
  20 the cells of rows 1 and 3 changed state in one 1.04 ns step (1055.56 ns
  to 1056.60 ns) while WL1 and WL3 stayed below 2 mV; with the first
  settings the same cells stayed within 1 mV of their rails. In the low-VDDL
  copy of section 13 the same happened with the first settings. An itl4 of
  100 changed nothing (the same 21,310 Newton iterations), and a largest
  step of tclk/200 in the low-VDDL copy only moved the flip: a cell of word
  0 flipped at the first wake instead.

  The march copy cut at 1.45 us with trtol 20 left 16 cells wrong with KLU
  and none with ngspice's Sparse solver. KLU with rshunt = 1e12, which ties
  every node to ground through 1 Tohm, left none either, and neither did the
  tt power copy cut at 240 ns (section 9, trial 1) with trtol 20 and rshunt.
  bypass beside rshunt flipped 24 cells of that power copy, so it was
  dropped. Runs of ``signoff sim`` with trtol 20 and rshunt on the netlists
  of commit dc3b18c then gave 0 errors in the wake and retention benches at
  ss_cold and in the power bench at tt (73.70 uW), but the march read 7 bits
  wrong at ss_cold (pattern 1), none at ss_cold (pattern 2), and 67 and 142
  at sf_cold (patterns 1 and 2), and the low-VDDL bench 8.

Cause
  Numerical, and not traced inside ngspice. With its wordline low a cell's
  access devices are off, so nothing in the circuit can move it, and each
  flip happens inside one step. The solver and the steps both bear on it:
  Sparse and rshunt removed the flips of one cut copy, but rshunt did not
  remove those of the full runs with trtol 20. Sections 6 and 9 saw the
  same symptom.

Fix
  None that makes the benches faster. Every bench keeps the first settings
  (Gear, KLU, reltol 3e-4), under which the clean clone CI runs of commits
  050b02c and e1e84a9 read no bit wrong but in the low-VDDL bench, and CI
  time stays open (design review, R11 and section 2.4). rshunt alone was
  tried on one cut march copy (the same timepoints, every cell right) and
  on the low-VDDL copy (both words kept), not on the full sign-off runs.

15 Threshold search stayed at the top of its bracket
=====================================================

Seen
  The model bench's conversion-threshold search printed 1.2 V at tt, the
  top of its bracket, though the shifters converted at every trial.

Cause
  ``destroy all`` after each transient also removed the search's own
  vectors, which ``let`` had placed in the transient's plot, so the bracket
  was read back at its starting values.

Fix
  Each trial's outcome is copied into a shell variable before the plot is
  destroyed and read back after it, as the offset search of the saoffset
  bench does. The search then gave 0.557 V at tt.

16 Read margin compared a capped split with an uncapped sigma
=============================================================

Seen
  The model's read margin came out at 2.1 sigma at tt, so the array
  failure probability was near 1, while the column bench read every one of
  its 30 samples right with a split of over 700 mV.

Cause
  The mean split was capped at what the column mux passes to the sense
  amplifier (941 mV at tt), but its sigma was taken from the cell current's
  sigma on the uncapped linear growth (437 mV).

Fix
  The failure tail uses the linear split for both its mean and its sigma,
  since the cap only limits strong cells and a failing read needs a weak
  one. The margin at tt is 13.8 sigma.

17 Power grid did not fit the sequencer's core
==============================================

Seen
  In the stock flow, the power grid step stopped with PDN-0185 on a core of
  30 um.

Cause
  The kit's met5 straps have a pitch of 27.2 um at an offset of 13.6 um, so
  no strap fits inside a 30 um core.

Fix
  The core is 50 um square, in a 60 um die.

18 Padding named by Liberty cell
================================

Seen
  Detailed placement stopped with DPL-0039.

Cause
  ``set_placement_padding -masters`` takes master names, and it was given a
  Liberty cell.

Fix
  The tie cell's master is named.

19 Delay cells as port buffers
==============================

Seen
  The flow placed clkdlybuf4s15_1 on every port, which added 0.44 ns to
  the half-period path of hdr_on and left 0.98 ns of setup slack.

Cause
  Port buffering picks its cell by footprint.

Fix
  BUFFER_PORTS_ARGS names buf_2, and the setup slack is 1.244 ns.

20 Shifter fit with a free threshold
====================================

Seen
  With the shifters fitted at VDDL 0.9, 1.1, 1.5 and 1.7 V, the model read
  16.52 ns at ss_cold and VDDL 0.8 V against 13.48 ns on transistors, 22.5 %
  over the 15 % of model_error_pct. The CLK up-shifter alone was 7.5 ns in
  the fit and 5.45 ns in the shifter bench at 0.8 V.

Cause
  The alpha-power fit, with Vt free and no fixed part, set Vt at 0.748 V
  from four points well above it, so its delay rose too steeply below
  0.9 V.

Fix
  Each shifter's delay is t0 + k VDDL / (VDDL - Vt)^alpha, with a fixed
  part t0 for its VDDH stages and Vt read from its own VDDL input device in
  the model bench's run of single devices, and only t0, k and alpha fitted.

21 make reported a met march as a failure
=========================================

Seen
  On a fresh clone with an empty HOME, ``make`` printed nothing for 29
  minutes while its typical march ran, reported the march met (0 bits wrong,
  access 8.198 ns at tt), then exited 2.

Cause
  ``signoff sim --at pattern=1`` judges every row of the march, and the row
  address_errors is taken at pattern 0 alone, so it was reported as not
  measured. signoff's start-up file also sets ``norefvalue``, so ngspice
  printed no progress.

Fix
  ``make`` runs the demonstration bench through its own configuration,
  whose one row is on that bench. The deck stops at the end of every cycle
  to print a progress line, which ``python3 -m dahram.demo`` follows, and
  the command exits 0 only when the row is met and every read in the
  waveform table is right. The march stays in ``make check``.

22 Demonstration stopped one half cycle short
=============================================

Seen
  The first demonstration run ended at 1.0 us, before the last read was
  sampled at 1.049 us, and the command failed with the sample outside the
  run.

Cause
  The progress loop set a breakpoint at the end of the tenth cycle and
  resumed, and the run halted there with no resume after it, since the
  sequence lasts ten and a half cycles.

Fix
  No breakpoint is set at the last whole cycle, so the last resume runs to
  the end of the transient.

23 Fail-safe shifter's sensing stack drew current while active
==============================================================

Seen
  With PD low and VDDL present, ls_up_fs drew 0.37 to 1.24 uA from VDDH at
  the five corners (failsafe bench, VDDL 0.8 V), 0.75 uA at tt.

Cause
  The pull-up of the sense node, MFS1 and MFS2, is on whenever the mirror
  output a is low, and MFS3 holds the node low against it for as long as
  VDDL is present. A gate on VDDL cannot turn a VDDH device off when VDDL is
  0.8 V and VDDH 1.98 V.

Fix
  Three hvt devices with their gates on VDDL, MFS5 to MFS7, sit at the foot
  of the stack, where the body effect raises their threshold. With VDDL at
  0.8 V they leave 0.059 uA at ff_hot and less elsewhere, and with VDDL
  absent the stack still pulls the sense node up and PD_H rises 22 to 111
  ns after VDDL falls through half its level.

24 Long hvt devices rejected by the ss models
=============================================

Seen
  A first cut of MFS5 as one pfet_01v8_hvt 12 um and then 16 um long gave
  no operating point in a plain ngspice deck at ss, which stopped with a
  fatal BSIM4 parameter check. signoff's start-up file turns the model
  check off, so its runs went on with the same device.

Cause
  The ss models of pfet_01v8_hvt fail their own parameter check for a length
  of 7 um or more, as 6 um passes. The fail-safe's first failure
  (section 1) had the same cause at 8 um.

Fix
  MFS5 to MFS7 are three devices 6 um long in series.

25 Mirror pair drawn from fingers of two widths
===============================================

Seen
  In the drawn bank MP2 was four 0.5 um fingers about one 0.42 um MP1
  finger, so the mirror's ratio of 4.76 was set by width and the
  common-centroid placement matched fingers that were not alike.

Cause
  The schematic sized MP1 at the kit's minimum width and MP2 for a ratio of
  about five, and the layout script split only MP2 into fingers.

Fix
  MP1 is one 0.5 um finger, so the pair is five fingers of one width with
  MP1 in the centre and a dummy at each end, and the ratio of 4 is set by
  count. The layout script now stops on a mirror whose fingers differ in
  width. The bank's delay moved from 5.46 to 5.51 ns at ss_cold (ls_bank
  sign-off run of this change).

26 CI past its limit
====================

Seen
  The clean clone CI run of commit 82798fb did not end within CI's 120
  minutes. Its march runs had taken 2,391 to 2,766 s of analysis each in a
  stopped clean clone run of commit bc427d1 on the same kind of machine,
  against at most 1,500 s in the CI run of commit dafbc54.

Cause
  The machines that CI runs on differ in speed by 1.6 times or more, and
  every whole-macro run paid for the ``.ic`` preload of the array's 512
  storage nodes in its operating point. In a copy of the tt march deck
  that operating point took 205 s of analysis on an idle machine and 688 s
  beside a CI run, nearly all of it in matrix loads, which grow with the
  number of ``.ic`` nodes (design review, section 2.6).

Fix
  Each storage node is now tied to its preloaded level by a switch that
  opens 30 ps into the transient (dahram stimulus writer), and the same
  operating point takes 6 to 8 s. The cells start in the states the
  ``.ic`` lines gave them, and the transient of the same copy took as many
  timepoints and iterations within 3 % (design review, section 2.8). The
  clean clone CI run of commit 462b566 ended SIGNOFF PASS after 151.4
  minutes on this session's machine, whose processor is at least 2.06
  times slower than that of the run of commit dafbc54, so CI's time stays
  open on machines this slow (design review, section 2.4).

27 CI past its limit again
==========================

Seen
  The clean clone CI run of commit 308dee6, on the machine that CI
  assigns, did not end within its 7,200 s. In a clean clone run of the same
  commit here the march's 17 runs took 600 CPU-minutes of analysis, and the
  run was past 107 minutes when the session ended.

Cause
  The preload switches (section 26) removed the operating point's cost,
  but the transient of a whole-macro run is still bound by device loads:
  3,381 MOSFETs, each with a model card of its own from the kit's
  per-instance models, 18,172 equations and about 290 timepoints of a
  few Newton iterations in each active cycle. Eight such runs together
  each took 1.4 times as long as one alone (design review, section 2.9).
  The step is set by the truncation error of small device charges, and
  every looser tolerance tried flipped idle cells (section 6), so the
  steps can't be made longer.

Fix
  The whole-macro decks other than the low-VDDL and power-down current
  decks set ngspice's ``bypass``, which saved a fifth of the processor time
  of eight copies of the march deck run together, with the same timepoints
  and every cell kept, and the retention bench reads five words after its
  first power-down in place of one in every row (design review, section
  2.9). The clean clone CI run of commit 18878ab on this session's machine
  ended SIGNOFF PASS after 129.5 minutes, with 958 CPU-minutes of
  analysis against 1,146, so CI's time stays open on machines this slow.

28 CI past its limit a third time
=================================

Seen
  Three clean clone CI runs of the retention work were stopped at 120
  minutes on a machine about 1.6 times slower than this one, so none of it
  landed.

Cause
  The budget of 105 minutes was set from one machine's clean clone run.
  Twelve march runs of 66.5 cycles each take about 40 minutes with eight
  runs sharing the cores, so they need two rounds of the eight cores
  whatever else is cut, and the retention at VRET, the longer start-up
  bench and the shifter bench's 20 ps step filled the rest.

Fix
  The lock now holds the row pass at tt at both ends of the VDDL range in
  place of the checkerboard at VDDL 1.8 V, which leaves 12 march runs. The
  retention at VRET moved to ``make modes``, the start-up bench holds its
  clock while only time passes, the power bench takes 16 accesses and the
  shifter bench caps its step at 50 ps below VDDL 1 V (design review,
  section 2.11). The clean clone CI run of commit 81caf1b ended SIGNOFF
  PASS for both configurations after 79.0 minutes on this session's
  machine, inside the hard limit but not the budget of 60 minutes, which
  the two rounds of checkerboard runs alone nearly fill (design review,
  section 2.10).

29 Fail-safe delay taken at the first picosecond
================================================

Seen
  The start-up bench printed failsafe_ns of -2,449.9 ns at tt, a fail-safe
  output that settled long before VDDH ramped.

Cause
  The measure took the first time PD_H crossed 90 % of VDDH, which it does
  in the first picoseconds of the run, when VDDH is already up with VDDL
  absent, and not the crossing after VDDH is cut and ramped again.

Fix
  The measure starts at the ramp of VDDH from 0 V, and gives 0.020 to
  0.034 ns at the five corners. No row holds failsafe_ns, so the error hid
  no failure; startup_errors counts hdr_on, iso and READY through the whole
  run as before.

30 Masked bits held their bitlines against the cell
===================================================

Seen
  With the first cut of the bit-write masks, the power bench at tt, whose
  random writes carry random masks, drew 270.8 uW on average, against 68.5
  uW before the masks, with a cycle-to-cycle sigma of 227.8 uW. Every read
  was right.

Cause
  The mask gated only each write driver's enable. The column mux's write
  selects were still shared by all eight bits, so a masked bit's mux opened
  its selected column onto a write driver that held both write bitlines at
  VDDP. The cell then pulled its low bitline against that driver through
  the mux for the whole wordline pulse, a read current of tens of
  microamperes for each masked bit.

Fix
  Each bit slice derives its own pair of write selects from its own write
  enable, which carries the mask, and the column half (two and2b gates
  beside the mux), so a masked bit keeps its write path shut and its cell
  sees an ordinary read. The power bench then drew 70.3 uW at tt, with a
  bound of 85.3 uW, and read every word right.

31 The mask shifters took the power-down current at VRET over its limit
=======================================================================

Seen
  With the eight mask up-shifters added, the power-down current bench at
  VDDH and VDDL 0.7 V (ff_hot, every input toggling) gave 0.121 uA against
  the limit of 0.1 uA of pd_current_vret_ua, 0.110 uA of it from VDDL
  (schematic netlists with the drawn bank, ``signoff sim``).

Cause
  In power-down each up-shifter's VDDL input stage holds its PD inverter
  and its second input inverter with their PMOS off at full VDDL, and each
  down-shifter its output PMOS. At ff, 70 C and 0.7 V an operating point of
  one cell of each gave 3.55 nA for an up-shifter, 2.70 nA of it in MPD2
  (3/1 lvt) and 0.82 nA in MPP (0.42/1 lvt), whatever its input, and 2.21
  nA for a down-shifter, in its MP2 (2/1 lvt). Eight more up-shifters added
  about 28 nA. The leakage of these lvt devices falls steeply with length
  just above 1 um (MPD2 gives 3.00 nA at 1.1 um and 2.45 nA at 1.25 um).

Fix
  Three lengths were tried on MPD2 alone, each through the drawn bank's
  sign-off (DRC, LVS and bank_delay_ns at its five corners): 2 um gave a
  bank delay of 9.15 ns, 1.5 um 7.37 ns, and 1.25 um 6.41 ns with a shifter
  skew of 19.2 % at ff_hot and VDDL 1.2 V, against 5.51 ns and 9.72 %
  before. A fourth try, MPP 2 um, MPD2 1.1 um and the down-shifter's MP2
  2 um, gave 0.082 uA but more than doubled the down-shifter's rising
  delay (1.53 to 3.73 ns at tt and VDDL 0.8 V). Kept: MPP 2 um long, whose
  pull-up acts only when PD falls, MPD2 1.1 um (1.15 um in run N, see
  section 32) and MP2 1.25 um. With MPP
  longer at the old start of the bank's VDDL PMOS row, the devices after it
  moved under the IN feed and LVS found each input pin shorted to the
  stage, so the row now starts 1 um further left and MPP grows to the left.
  With MPD2 at 1.1 um the bench gave 0.089 uA at VRET and 0.287 uA at
  ff_hot and VDDL 1.8 V, the bank passed DRC and LVS with a bank delay of
  5.85 ns, and the shifter bench gave 5.85 ns rising, 4.61 ns falling and
  13.4 % of skew at worst, and a down-shifter rise of 2.05 ns at tt and
  3.89 ns at ss_cold (VDDL 0.8 V, against 1.53 and 2.98 ns).

32 Writes lost with the longer MPD2 and the pins at the falling edge
====================================================================

Seen
  The clean clone CI run of commit 8b8cc07 (run N of the datasheet), with
  MPD2 1.15 um long and every pin but PD switched with the falling CLK
  edge, read 144 bits wrong in the inverse checkerboard at sf_cold, VDDL
  0.8 V, in 24 of the 26 words from word 6 on, although the preload check before the
  first access passed. Its low-VDDL stretch run (tt, VDDL 0.6 V, 1 MHz)
  found the eight cells of word 27 written to 0 before the first access,
  a word the sequence never addresses.

Cause
  Not traced to a node. Copies of that commit run with ``signoff sim``
  isolate the two changes. At sf_cold the inverse checkerboard read right
  with MPD2 at 1.15 um and the pins 2 ns after the edge, and with MPD2 at
  1 um and the pins at the edge, so only the two together fail it. The
  low-VDDL run failed with MPD2 at 1.15 um whichever way the pins switched
  (a lost write of word 28 once MPP was also back at 1 um), and passed with
  the sizes before the masks and with MPD2 at 1.1 um. At 0.6 V the
  up-shifter's VDDL inverter is the weakest stage of a pin edge, so its
  length moves the edge by far more than its share at 0.8 V.

Fix
  MPD2 is 1.1 um long and the pins switch 2 ns after the falling CLK edge
  again, so the saving of section 2.11 of the design review is given up.
  With these netlists (run O of the datasheet) the inverse checkerboard at
  sf_cold and the checkerboard at ss_cold and tt read every bit right, with
  no hold error and access times of 14.27, 14.90 and 8.99 ns, and the
  low-VDDL run read every bit right.

33 Periphery supply open in the first drawn core
================================================

Seen
  The first build of the core passed DRC, but LVS found the VDDP port on
  no device, with the wells and sources of the sense amplifiers and of the
  upper column slices on two nets of their own.

Cause
  The core script drew each via1 at the cut's own 0.15 um. Magic draws
  its contact types as the cut with its enclosure and writes no cut into
  the GDS for an area smaller than that, 0.26 um for via1, so the VDDP
  buses never reached their strap in the GDS that the sign-off extracts.
  DRC had nothing to flag there.

Fix
  Every via1 of the core script is drawn 0.26 um square, as in the bank's
  script, and LVS matched the 2,232 devices of the core.

34 Systematic offset of the first drawn sense amplifier
=======================================================

Seen
  Simulated from its extraction, the first drawn sense amplifier had an
  input offset of -35.6 mV mean and 10.7 mV sigma at tt over the 30
  samples of the saoffset bench, against about -1 mV mean on the
  schematic.

Cause
  Each latch row was one strip, sa, A, VDDP, B, sab, B, VDDP, A, sa, so sa
  had two end diffusions and sab one shared middle diffusion: 1.130 um\ :sup:`2`
  of drain junction against 0.755 um\ :sup:`2`. Its wires gave sa 6.69 fF
  against 6.05 fF for sab as well.

Fix
  Each latch row is now two mirrored strips, sa, A, VDDP, B, sab and sab,
  B, VDDP, A, sa, still common-centroid with a dummy at each end, so both
  nodes have 1.130 um\ :sup:`2` of junction and 10.79 um of perimeter. The
  sa and sab tracks are equal in length, and SAE and iso pass between an
  sa and an sab node. The wiring still gives sa 0.39 fF more than sab (7.39
  against 7.00 fF), mostly to the rails beside the outer dummies, but the
  couplings to the nets that switch while the latch decides largely cancel,
  and the mean offset at tt became +1.44 mV with 11.98 mV sigma.
