================
dahram datasheet
================

1 Description
=============

dahram is a 256-bit single-port SRAM hard macro in SKY130, organised as 32
words of 8 bits, for a processor whose core supply VDDL scales from 0.8 V to
1.8 V. The array, the periphery and all logic run on VDDH, from 1.62 V to
1.98 V, at 10 MHz from 0 to 70 C. Every input crosses up through a modified
Wilson current mirror hybrid buffer level shifter, and read data and READY
cross down through two inverters on VDDL. A PMOS header gates the periphery
in power-down while the array keeps its data on VDDH, and a sequencer orders
the header, the precharge release and READY.

Each figure below names the run that made it and its source: the model, the
schematic netlists, or the extracted shifter bank. The whole-macro benches
simulate the extracted bank beside the schematic netlists of every other
block.

2 Pins
======

The top subcircuit ``dahram`` and the behavioural model verilog/dahram.v
have their pins in the order below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 60

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDL
     - supply
     -
     - core supply, 0.8 V to 1.8 V, never above VDDH
   * - VDDH
     - supply
     -
     - array and periphery supply, 1.62 V to 1.98 V
   * - VSS
     - ground
     -
     - common ground
   * - CLK
     - input
     - VDDL
     - clock, the rising edge starts an access
   * - PD
     - input
     - VDDL
     - power-down request, high to power down
   * - WE
     - input
     - VDDL
     - high writes DIN, low reads
   * - A4..A0
     - input
     - VDDL
     - word address, A4..A1 select the row and A0 the column half
   * - DIN7..DIN0
     - input
     - VDDL
     - write data
   * - DOUT7..DOUT0
     - output
     - VDDL
     - read data, held through write cycles
   * - READY
     - output
     - VDDL
     - high once accesses are accepted after power-down or power-up

3 Supply domains
================

The macro has three supply regions, listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Region
     - Supply
     - Contents
   * - always-on island
     - VDDH
     - 16 up-shifters, sequencer, isolation gates, wordline clamps, header
       driver
   * - gated periphery
     - VDDP, from VDDH through the header
     - registers, decoder, wordline drivers, precharge, column mux, write
       drivers, sense amplifiers, delay chain, output latch
   * - array
     - VDDH
     - 16 x 16 six-transistor bitcells

VDDL feeds only the input drivers of the up-shifters and the down-shifters.
The supplies may come up in either order. With VDDL absent the PD shifter
reads power-down, so the sequencer holds the header off and READY low.

4 Operation
===========

4.1 Accesses
------------

Each rising edge of CLK in the RUN state is one access. WE, A4..A0 and DIN
are sampled at the rising edge, and must change at the falling edge. A read
drives DOUT within the access time after the edge and holds it until the
next read. A write leaves DOUT unchanged.

4.2 Power-down and wake
-----------------------

PD changes only while CLK is low. PD high turns the header off at once,
clamps every wordline to VSS and forces DOUT and READY to 0, while the array
keeps its data. After PD falls the header turns on at the first rising edge
(WAKE), and the precharge release, the isolation gates and READY follow at
the next falling edge (RUN). Accesses are accepted from the second rising
edge. The last read before power-down must be taken before PD rises, so
one idle cycle is left between that read and PD.

The diagram below shows a release, a write, a read, a second read of the
same word, whose data is taken before PD rises, and a power-down, with the
sequencer's states. r1 to r4 are the rising edges after PD falls.

::

   edge                      r1          r2          r3          r4
   CLK      ______/‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾
   PD       ‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________________________/‾‾‾‾‾‾‾‾‾‾‾
   state      OFF              WAKE                 RUN                     OFF
   READY    ________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
   WE       ________________________/‾‾‾‾‾‾‾‾‾‾‾\___________________________________
   A4..A0   ========================X               a                   X===========
   DIN      ========================X     d     X===================================
   DOUT       0                                         X       d       X   0
   access                               write        read        read

4.3 Timing
----------

The table below gives the timing of the pins. The access time is the worst
of the sign-off runs at VDDL 0.8 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Condition
   * - clock frequency
     - 10 MHz
     - 50 % duty cycle
   * - access time, CLK at VDDL/2 to DOUT at VDDL/2
     - 13.53 ns
     - ss_cold, VDDL 0.8 V, worst read whose data changes
   * - access time
     - 4.92 ns
     - tt, VDDL 1.8 V
   * - READY before the second rising edge after release
     - 41.2 ns to 48.3 ns
     - every corner and crossing, VDDL 0.8 V and 1.8 V
   * - input change
     - at the falling edge
     - WE, A4..A0, DIN; PD while CLK is low

5 Specification
===============

5.1 Rows
--------

The table below gives every row of the specification and every row of the
project's own with its limit, its worst figure over the five corners (tt,
ss_cold, ff_hot, sf_cold, fs_hot), and its source. Every figure comes from
run A, the clean clone CI run of commit dafbc54, which ran ``signoff run``
on the macro's and the drawn bank's configurations and ended SIGNOFF PASS
for both. Run B is the ``make records`` run of commit e22c9f6, which ran
the model bench at the five corners with the same figures as run A, and
from which the model's plots and records come. Run C is the pair of
``signoff sim`` runs of the power and pdcurrent benches at VDDL 0.8, 1.2
and 1.8 V that ``make datasheet`` makes, run on the circuits of commit
05a1c8d, which are those of commit dafbc54.

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 24 12 10

   * - Row
     - Limit
     - Worst figure
     - Corner, condition
     - Source
     - Run
   * - bit_errors
     - 0 bits
     - 0 bits
     - every corner, VDDL 0.8 V
     - extracted
     - A
   * - function_tt
     - 0 bits
     - 0 bits
     - tt, VDDL 0.8 V and 1.8 V
     - extracted
     - A
   * - access_ns
     - at most 40 ns
     - 13.53 ns
     - ss_cold, VDDL 0.8 V
     - extracted
     - A
   * - shifter_rise_ns
     - at most 15 ns
     - 5.45 ns
     - ss_cold, VDDL 0.8 V
     - extracted
     - A
   * - shifter_fall_ns
     - at most 15 ns
     - 4.59 ns
     - ss_cold, VDDL 0.8 V
     - extracted
     - A
   * - shifter_skew_pct (stretch)
     - at most 20 %
     - 9.13 %
     - ff_hot, VDDL 1.2 V
     - extracted
     - A
   * - read_snm_mv
     - at least 100 mV
     - 203.1 mV, mean less three sigma
     - sf_cold, 70 C, VDDH 1.62 V
     - schematic
     - A
   * - retention_errors
     - 0 bits
     - 0 bits
     - every corner
     - extracted
     - A
   * - pd_current_ua
     - at most 3 uA
     - 0.239 uA
     - ff_hot, VDDL 1.8 V
     - extracted
     - A
   * - power_uw
     - at most 100 uW
     - 75.0 uW
     - tt, VDDL 0.8 V
     - extracted
     - A
   * - low_vddl_errors (stretch)
     - 0 bits
     - 16 bits, not met
     - tt, VDDL 0.6 V, 1 MHz
     - extracted
     - A
   * - startup_errors
     - 0 errors
     - 0 errors
     - every corner
     - extracted
     - A
   * - model_error_pct
     - at most 15 %
     - 6.30 %
     - ss_cold, VDDL 1.8 V
     - model against extracted
     - A
   * - sequencer_bench_failures
     - 0 failures
     - 0 failures
     - RTL, 25,167 comparisons
     - RTL
     - A
   * - sequencer_reset_unknowns
     - 0 outputs
     - 0 outputs
     - RTL
     - RTL
     - A
   * - sequencer_route_violations
     - 0
     - 0
     - stock flow, sky130hd
     - routed
     - A
   * - sequencer_setup_slack_ns
     - at least 0 ns
     - 1.244 ns
     - slow corner, 5 % derate
     - routed
     - A
   * - sequencer_hold_slack_ns
     - at least 0 ns
     - 33.976 ns
     - slow corner, 5 % derate
     - routed
     - A
   * - address_errors (project)
     - 0 bits
     - 0 bits
     - every corner, VDDL 0.8 V
     - extracted
     - A
   * - hold_errors (project)
     - 0 bits
     - 0 bits
     - every corner, VDDL 0.8 V
     - extracted
     - A
   * - wake_errors (project)
     - 0 bits
     - 0 bits
     - every corner
     - extracted
     - A
   * - sa_offset_sigma_mv (project)
     - at most 15 mV
     - 9.12 mV
     - ff_hot, 30 samples
     - schematic
     - A
   * - read_errors (project)
     - 0 bits
     - 0 bits
     - every corner, 30 samples
     - schematic
     - A
   * - split_mv (project)
     - at least 56 mV
     - 715.9 mV, mean less three sigma
     - ss_cold, 30 samples
     - schematic
     - A
   * - write_margin_mv (project)
     - at least 100 mV
     - 327.6 mV, mean less three sigma
     - fs_hot, 30 samples
     - schematic
     - A
   * - shifter_mismatch_delay_ns (project)
     - at most 15 ns
     - 5.91 ns
     - ss_cold, VDDL 0.8 V, 30 samples
     - extracted
     - A
   * - model_read_errors (project)
     - 0 bits
     - 0 bits
     - every corner, VDDL 0.8, 1.2 and 1.8 V
     - extracted
     - A
   * - min_vddl_v (project)
     - at most 0.8 V
     - 0.659 V
     - sf_cold, 0 C
     - model
     - A
   * - array_fail_log10 (project)
     - at most -9
     - -21.1
     - fs_hot
     - model
     - A

The drawn bank's own configuration holds bank_delay_ns at most 15 ns, met
at 5.46 ns (ss_cold, VDDL 0.8 V, extracted, run A), with no DRC error and
an LVS match.

5.2 Mismatch
------------

Every mismatch figure comes from 30 fixed-seed samples at each of the five
corners. The table below gives the worst corner of each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Mean
     - Sigma
     - Corner
   * - sense amplifier offset (saoffset, run A)
     - -1.27 mV
     - 9.12 mV
     - ff_hot
   * - bitcell read SNM, VDDH 1.62 V (snm, run A)
     - see the row
     - mean less three sigma 203.1 mV
     - sf_cold, 70 C
   * - bitline split at SAE (column, run A)
     - see the row
     - mean less three sigma 715.9 mV
     - ss_cold
   * - cell read current (model bench, run B)
     - 80.0 uA
     - 7.9 uA
     - fs_hot
   * - up-shifter delay, VDDL 0.8 V (shifter, run A)
     - every sample at most 5.91 ns
     -
     - ss_cold

The split at SAE is 14 to 20 times six sigma of the offset plus its mean at
every corner (design review, section 3).

5.3 Crossings
-------------

Each block's shortest bench also ran at eight crossings of the VDDH,
temperature and resistor ranges outside CI, and met every row there. The
whole-macro wake bench read every row right at all eight, at VDDL 0.8 V and
1.8 V (dahram crossings, section 2).

6 Access time and the model
===========================

The model gives the access time as the sum of its stages: up-shifter,
registers and clock to WLEN, wordline, bitline until SAE, sense amplifier,
output latch and isolation gate, and down-shifter. The shifter stages are
alpha-power fits in VDDL to the drawn bank at 0.8, 1.0, 1.3 and 1.8 V, and
the others come from a run of the VDDH read path, all at the same corner.
The plot below shows the model (lines, dashed where the shifter fits are
extrapolated) beside the short whole-macro reads on transistors (dots),
run B.

.. image:: access_vddl.png

The table below compares the two at the three VDDL values of the model
bench, at the corner of the worst error.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - VDDL
     - Model
     - Transistors
     - Error
   * - 0.8 V
     - 13.25 ns
     - 13.48 ns
     - -1.7 %
   * - 1.2 V
     - 7.26 ns
     - 7.52 ns
     - -3.5 %
   * - 1.8 V
     - 6.47 ns
     - 6.90 ns
     - -6.3 %

The model reads 4.1 % to 6.3 % fast at VDDL 1.8 V at every corner. Its
read-path run feeds VDDP from an ideal source, where the whole macro feeds
it through the header, and that difference was not measured. The records
of the model, from 0.6 V to 1.8 V at every corner, with the read-failure
probability against VDDH and temperature, are in the model records,
sections 1 to 3.

7 Level shifters
================

The plot below shows the delay of the drawn bank's CLK up-shifter, rising,
and of its DOUT0 down-shifter, the slower edge, against VDDL at the five
corners, with the model's alpha-power fits (run B, extracted).

.. image:: shifter_delay.png

The lowest VDDL at which the DIN and PD up-shifters still convert within a
quarter of the clock period is plotted below against temperature, from the
model's threshold runs at 0 and 70 C (run B, schematic). The specification's
lowest VDDL of 0.8 V is marked.

.. image:: min_vddl.png

The schematic of the up-shifter is shown below.

.. image:: ls_up_schematic.png

8 Bitcell and sense amplifier
=============================

The read butterfly of the bitcell at tt and VDDH 1.8 V, wordline and both
bitlines at VDDH, is shown below. It comes from one run of the SNM bench's
deck without mismatch that ``make datasheet`` makes with run B's tt
header, on the schematic.

.. image:: snm_butterfly.png

The sense amplifier's offset over 30 fixed-seed samples at each corner, from
the model bench (run B, schematic), is shown below. The model takes its
offset mean and sigma, and the cell current's sigma, from these mismatch
runs inside the model bench (seeds 1 to 30), not from Pelgrom's law. At
ff_hot the offset sigma is 9.12 mV both there and in the saoffset bench's
30 samples of run A.

.. image:: sa_offset.png

The model's read margin, the mean split at SAE less the offset's mean in
sigma of the cell current's split and the offset together, is 10.1 sigma at
its worst corner (fs_hot), so a read of any of the 256 cells fails with a
probability of about 1e-21 there (run B, model).

The schematic of the sense amplifier is shown below.

.. image:: sense_amp_schematic.png

9 Power
=======

The plot below shows the average power at tt and 10 MHz with random reads
and writes, and the power-down current at ff_hot with the inputs toggling,
against VDDL (run C, extracted).

.. image:: power_vddl.png

The table below gives the same figures, with the share of the power-down
current that flows from VDDL.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - VDDL
     - Power, tt
     - Power-down current, ff_hot
     - From VDDL
   * - 0.8 V
     - 75.0 uW
     - 0.204 uA
     - 0.078 uA
   * - 1.2 V
     - 77.5 uW
     - 0.215 uA
     - 0.090 uA
   * - 1.8 V
     - 82.1 uW
     - 0.239 uA
     - 0.113 uA

10 Layout
=========

The shifter bank is drawn by a Magic script: seven up-shifter slices (A4..A0,
CLK, WE) and the DOUT0 down-shifter, 207.9 um by 25.7 um, with 186 devices
and 20 ports. Its extraction, with 530 wiring capacitors, is simulated in
every whole-macro bench.

.. image:: ls_bank_layout.png

11 Open items
=============

The items below are open in signoff/pending.

- low_vddl_errors, a stretch row: 16 bits wrong at tt, VDDL 0.6 V and
  1 MHz, where written words flipped in one simulator step with their
  wordlines low (design failures, sections 13 and 14).
- CI time, above its limit of 60 minutes with the locked rows (design
  review, section 2.4).
