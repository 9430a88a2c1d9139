==================
dahram crossings
==================

1 Crossings run
===============

The five sign-off corners take each process corner at one end of the VDDH
and temperature ranges. The crossings below take the other combinations
that the specification's ranges allow, and each block's shortest bench is
run there once, outside CI, by ``make crossings`` (configuration
crossings/crossings.toml). The rows of that configuration restate the
specification's limits and the project's own rows for the same figures.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 22

   * - Crossing
     - Process
     - VDDH
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.98 V
     - 0 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ss_hot
     - ss
     - 1.62 V
     - 70 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - 0 C
     - low
   * - sf_hot
     - sf
     - 1.98 V
     - 70 C
     - typical
   * - fs_cold
     - fs
     - 1.62 V
     - 0 C
     - typical
   * - ff_rc_high
     - ff
     - 1.98 V
     - 70 C
     - high
   * - ss_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low

The benches are the shifter bench on the extracted bank (VDDL 0.8 V and
1.8 V, and 1.2 V for the skew), the bitcell's read SNM, the sense
amplifier's offset, the column read and the write margin, each with 30
fixed-seed mismatch samples, and the wake bench of the whole macro (VDDL
0.8 V and 1.8 V). Every figure is from the schematic netlists but for the
shifter bank, which is extracted. The benches ran with the sizes of
commit 24c028c, the same circuits as now.

2 Results
=========

Every row was met at every crossing. The worst figures are
5.45 ns of shifter delay (rising, ss_rc_low, VDDL 0.8 V) against 15 ns,
9.1 % of skew at VDDL 1.2 V (ff_rc_high), a read SNM of 237 mV (sf_hot,
mean less three sigma) against 100 mV, an offset sigma of 9.1 mV
(ff_rc_high) against 15 mV, a bitline split of 716 mV (ss_rc_low, mean
less three sigma) against 56 mV with no read error, and a write margin of
325 mV (fs_cold) against 100 mV.

The whole-macro wake bench ran at all eight crossings, at VDDL 0.8 V and
1.8 V, with the extracted shifter bank: every one of the 16 runs read all 16
rows right after the first release (wake_errors 0), and READY crossed VDDL/2
between 41.2 ns (ss_rc_low, VDDL 0.8 V) and 48.3 ns (ff_cold, VDDL 1.8 V)
before the second rising edge. That run of ``signoff sim`` on commit
dc3b18c's netlists took 2,071 s of wall time with four runs at a time.

The block figures were made by two runs of ``signoff sim`` on commit
24c028c's netlists. The first ran the shifter, snm, saoffset, column and
writemargin benches before ``corners`` was added to the sampled rows of
the configuration, so it took those rows at the first crossing alone. The
second ran the four sampled benches at every crossing.

The table below gives the worst figure of each row at each crossing. It
was written by scripts/crossings_table.py from the runs named in its first
line.

.. include:: crossings_table.rst
