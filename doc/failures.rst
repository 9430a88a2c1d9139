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
