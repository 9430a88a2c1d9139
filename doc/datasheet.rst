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
schematic netlists, or the extracted layouts. The shifter bank and the core
(the array with its column periphery) are drawn, and the whole-macro
benches simulate both extracted beside the schematic netlists of every
other block. The block benches of the sense amplifier and the column
simulate the drawn sense amplifier extracted.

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
   * - WM7..WM0
     - input
     - VDDL
     - bit-write mask, high writes DIN bit i and low keeps bit i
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
     - 24 up-shifters, sequencer, isolation gates, wordline clamps, header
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
reads power-down, so the sequencer holds the header off and READY low. Its
fail-safe senses VDDL through a stack whose foot is gated by VDDL itself,
so while the macro is active it draws at most 0.059 uA from VDDH (ff_hot,
VDDL 0.8 V, failsafe bench, run N of section 5.1), and once VDDL is lost PD_H rises within
22 to 111 ns of VDDL falling through half its level.

4 Operation
===========

4.1 Accesses
------------

Each rising edge of CLK in the RUN state is one access. WE, A4..A0, DIN
and WM are sampled at the rising edge, and must change at the falling edge.
A read drives DOUT within the access time after the edge and holds it until
the next read, and ignores WM. A write leaves DOUT unchanged.

A write changes only the bits whose mask bit is high, so one bit or any set
of bits of a word can be written without a read-modify-write cycle. Each
mask bit crosses up through its own ls_up, gated by PD like DIN, and is
registered beside DIN. Bit i's write driver drives its bitlines only when
the write enable and mask bit i are both high. Otherwise it holds them at
VDDP through the cycle, so the masked cells of the selected row see a read
with their bitlines held high, which the read SNM row covers. With WM7..WM0
all high a write is a whole-word write.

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
   WM       ========================X     m     X===================================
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
     - 16.31 ns
     - ss_cold, VDDL 0.8 V, DOUT loaded by one VDDL gate and 10 fF, checkerboard, worst read whose data changes, with the first cut of the drawn core (run Q, section 5.4)
   * - access time
     - 5.07 ns
     - tt, VDDL 1.8 V, DOUT loaded by one VDDL gate and 10 fF, the row pass, before the core was drawn (run N)
   * - READY before the second rising edge after release
     - 41.2 ns to 48.3 ns
     - every corner and crossing, VDDL 0.8 V and 1.8 V
   * - input change
     - at the falling edge
     - WE, A4..A0, DIN, WM; PD while CLK is low

5 Specification
===============

5.1 Rows
--------

The table below gives every row of the specification and every row of the
project's own with its limit, its worst figure over the five corners (tt,
ss_cold, ff_hot, sf_cold, fs_hot), and its source. The figures come from
run N, the clean clone CI run of commit 8b8cc07, the first commit with the
bit-write masks, which ran ``signoff run`` on the macro's and the drawn
bank's configurations. The drawn bank's ended SIGNOFF PASS, and every
planted fault of CI was caught. The macro's met every row but bit_errors,
144 bits wrong in the inverse checkerboard at sf_cold, and the low-VDDL
stretch run failed its preload check. The checkerboard failed with the
up-shifter's MPD2 at 1.15 um and the pins switched at the falling CLK
edge together, and the low-VDDL run with that MPD2 alone (design
failures, section 32). The present commit has MPD2 at 1.1 um, with the
pins switched 2 ns after the falling CLK edge as before run N. The figures marked run O come from run O, the ``signoff
sim`` runs of the present netlists: the drawn bank's sign-off (DRC, LVS
and bank_delay_ns), the shifter bench at the five corners without
mismatch, the power-down current bench at ff_hot, the low-VDDL bench, and
the march at sf_cold (the inverse checkerboard), ss_cold and tt (the
checkerboard), at VDDL 0.8 V. ret_errors comes from run M, ``make modes`` on commit 81caf1b, before the masks (section 10.3).
Every whole-macro run of runs N and O checked the 256 cells against their
preload before its first access.

Runs G, H and J are the clean clone CI runs of the retention work, the
last of them (commit 81caf1b) before the masks. Run J gave access_ns of
13.59 ns, shifter_rise_ns of 5.50 ns and pd_current_vret_ua of 0.089 uA
at the shifter sizes of that commit.

Runs A to F are earlier runs that other sections name. Run A is the clean
clone CI run of commit dafbc54. Run B is the ``make records`` run of commit
e22c9f6, which ran the model bench of that release at the five corners.
Run C is the pair of ``signoff sim`` runs of the power and pdcurrent
benches at VDDL 0.8, 1.2 and 1.8 V that ``make datasheet`` makes, run on
the circuits of commit 05a1c8d, which are those of commit dafbc54. Run D is
the pair of model bench runs at tt and ss_cold of the rebuilt model
(section 6). Run E is the set of ``signoff sim`` runs made while this
retention work's circuits were changed (design review, section 2.7). Run F
is the set of runs of ``make records`` on those circuits (section 6). The
commits of runs D to H other than dafbc54, e22c9f6 and 05a1c8d were made on
the branch of the retention work, which landed as a whole in commit
81caf1b.

.. list-table::
   :header-rows: 1
   :widths: 26 16 20 26 12

   * - Row
     - Limit
     - Worst figure
     - Corner, condition
     - Source
   * - bit_errors
     - 0 bits
     - 0 bits
     - every corner, VDDL 0.8 V (sf_cold inverse checkerboard, run O)
     - extracted
   * - function_tt
     - 0 bits
     - 0 bits
     - tt, VDDL 0.8 V and 1.8 V
     - extracted
   * - access_ns
     - at most 40 ns
     - 14.90 ns
     - ss_cold, VDDL 0.8 V, DOUT loaded by one VDDL gate and 10 fF, checkerboard, run O
     - extracted
   * - shifter_rise_ns
     - at most 15 ns
     - 5.85 ns
     - ss_cold, VDDL 0.8 V, run O
     - extracted
   * - shifter_fall_ns
     - at most 15 ns
     - 4.61 ns
     - ss_cold, VDDL 0.8 V, run O
     - extracted
   * - shifter_skew_pct (stretch)
     - at most 20 %
     - 13.39 %
     - ff_hot, VDDL 1.2 V, run O
     - extracted
   * - read_snm_mv
     - at least 100 mV
     - 203.1 mV, mean less three sigma
     - sf_cold, 70 C, VDDH 1.62 V
     - schematic
   * - retention_errors
     - 0 bits
     - 0 bits
     - every corner
     - extracted
   * - pd_current_ua
     - at most 3 uA
     - 0.287 uA
     - ff_hot, VDDL 1.8 V, run O
     - extracted
   * - power_uw
     - at most 100 uW
     - 69.6 uW
     - tt, VDDL 0.8 V, 16 random accesses
     - extracted
   * - low_vddl_errors (stretch)
     - 0 bits
     - 0 bits, under Sparse
     - tt, VDDL 0.6 V, 1 MHz, run O
     - extracted
   * - startup_errors
     - 0 errors
     - 0 errors
     - every corner
     - extracted
   * - model_error_pct
     - at most 15 %
     - 5.52 %
     - fs_hot
     - model against extracted
   * - sequencer_bench_failures
     - 0 failures
     - 0 failures
     - RTL, 25,167 comparisons
     - RTL
   * - sequencer_reset_unknowns
     - 0 outputs
     - 0 outputs
     - RTL
     - RTL
   * - sequencer_route_violations
     - 0
     - 0
     - stock flow, sky130hd
     - routed
   * - sequencer_setup_slack_ns
     - at least 0 ns
     - 1.244 ns
     - slow corner, 5 % derate
     - routed
   * - sequencer_hold_slack_ns
     - at least 0 ns
     - 33.976 ns
     - slow corner, 5 % derate
     - routed
   * - hold_errors (project)
     - 0 bits
     - 0 bits
     - every corner, VDDL 0.8 V
     - extracted
   * - hold_errors_row_pass (project)
     - 0 bits
     - 0 bits
     - tt, VDDL 0.8 V and 1.8 V
     - extracted
   * - power_bound_uw (project)
     - at most 100 uW
     - 84.4 uW
     - tt, VDDL 0.8 V
     - extracted
   * - wake_errors (project)
     - 0 bits
     - 0 bits
     - every corner
     - extracted
   * - mask_errors (project)
     - 0 bits
     - 0 bits
     - every corner
     - extracted
   * - mask_errors_row_pass (project)
     - 0 bits
     - 0 bits
     - tt, VDDL 0.8 V and 1.8 V
     - extracted
   * - mask_write_errors (project)
     - 0 bits
     - 0 bits
     - every corner
     - schematic
   * - sa_offset_sigma_mv (project)
     - at most 15 mV
     - 9.12 mV
     - ff_hot, 30 samples
     - schematic
   * - read_errors (project)
     - 0 bits
     - 0 bits
     - every corner, 30 samples
     - schematic
   * - split_mv (project)
     - at least 77 mV
     - 715.9 mV, mean less three sigma
     - ss_cold, 30 samples
     - schematic
   * - write_margin_mv (project)
     - at least 100 mV
     - 327.6 mV, mean less three sigma
     - fs_hot, 30 samples
     - schematic
   * - shifter_mismatch_delay_ns (project)
     - at most 15 ns
     - 6.43 ns
     - ss_cold, VDDL 0.8 V, 30 samples, MPD2 1.15 um
     - extracted
   * - model_read_errors (project)
     - 0 bits
     - 0 bits
     - every corner, VDDL 0.8, 1.2 and 1.8 V
     - extracted
   * - min_vddl_v (project)
     - at most 0.8 V
     - 0.659 V
     - sf_cold, 0 C
     - model
   * - array_fail_log10 (project)
     - at most -9
     - -41.5
     - fs_hot
     - model
   * - read_margin_sigma (project)
     - at least 6.85 sigma
     - 13.96 sigma
     - fs_hot
     - model
   * - hold_snm_mv (project)
     - at least 100 mV
     - 117.5 mV, mean less three sigma
     - sf_cold, 0 C, VRET 0.7 V, 30 samples
     - schematic
   * - ret_errors (modes, run M)
     - 0 bits
     - 0 bits
     - every corner, VRET 0.7 V
     - extracted
   * - pd_current_vret_ua (project)
     - at most 0.1 uA
     - 0.089 uA
     - ff_hot, VDDH and VDDL 0.7 V, run O
     - extracted
   * - failsafe_active_ua (project)
     - at most 0.1 uA
     - 0.059 uA
     - ff_hot, VDDL 0.8 V
     - schematic

The drawn bank's own configuration holds bank_delay_ns at most 15 ns, met
at 5.85 ns (ss_cold, VDDL 0.8 V, extracted, run O), with no DRC error and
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
   * - cell access device threshold, 100 nA per square (model bench,
       run D, tt and ss_cold only)
     - 740 mV
     - 62.1 mV
     - ss_cold
   * - cell pull-down threshold, 100 nA per square (model bench, run D,
       tt and ss_cold only)
     - 697 mV
     - 19.6 mV
     - ss_cold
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
1.8 V (dahram crossings, section 2). These runs predate the drawn core.

5.4 Figures with the drawn core
-------------------------------

The figures of sections 5.1 to 5.3 come from runs in which the whole-macro
benches simulated the schematic array and column with estimated wire
loads. Since then the core (section 11.2) replaces them in every
whole-macro bench. Run Q is the set of ``signoff sim`` runs made with the
drawn core, each at one corner, listed in the table below. The whole-macro
runs of run Q simulated the first cut of the core with every capacitor of
its extraction. Its sense amplifier had a systematic offset (design
failures, section 34), which the present core removes, and the macro's
configuration now folds the couplings under 0.2 fF to ground (design
review, section 2.12). The saoffset, column and core runs simulated the
present core. Every whole-macro run of run Q checked the 256 cells against their
preload before its first access.

.. list-table::
   :header-rows: 1
   :widths: 18 26 32 24

   * - Bench
     - Corner, condition
     - Figures
     - Netlist
   * - march
     - tt, checkerboard, VDDL 0.8 V, DOUT loaded by one VDDL gate and 10 fF
     - 0 bits and 0 hold errors, access 9.795 ns
     - first cut, full extraction
   * - march
     - ss_cold, checkerboard, VDDL 0.8 V, DOUT loaded by one VDDL gate and 10 fF
     - 0 bits and 0 hold errors, access 16.31 ns
     - first cut, full extraction
   * - march
     - sf_cold, inverse checkerboard, VDDL 0.8 V, DOUT loaded by one VDDL gate and 10 fF
     - 0 bits and 0 hold errors, access 15.00 ns
     - first cut, full extraction
   * - retention
     - tt
     - retention, wake and mask errors 0, READY 44.3 ns before the second edge
     - first cut, full extraction
   * - startup
     - ss_cold
     - 0 errors
     - first cut, full extraction
   * - power
     - tt, VDDL 0.8 V, 16 random accesses
     - 81.0 uW, bound 96.3 uW, mask errors 0
     - first cut, full extraction
   * - pdcurrent
     - ff_hot, VDDL 0.8 and 1.8 V, and VRET 0.7 V
     - 0.255, 0.287 and 0.089 uA
     - first cut, full extraction
   * - column
     - every corner, 30 samples
     - 0 bits read wrong, split 635.4 mV (ss_cold) to 1,064.7 mV (ff_hot), mean less three sigma
     - present sense amplifier, extracted, with the extracted wires
   * - writemask
     - tt
     - 0 wrong cell checks
     - first cut of the sense amplifier, extracted
   * - saoffset
     - every corner, 30 samples
     - offset sigma 11.67 to 12.25 mV (ff_hot), means -1.07 to +6.50 mV
     - present sense amplifier, extracted
   * - core
     - tt
     - 0 bits read wrong, split 852.8 mV
     - present core, full extraction
   * - core
     - tt
     - 0 bits read wrong, split 846.8 mV
     - present core, couplings under 0.2 fF folded
   * - core (``signoff run signoff/core.toml``)
     - every corner
     - 0 bits read wrong, split 643.0 mV (ss_cold) to 1,073.7 mV (ff_hot), DRC and LVS clean, planted crossing caught; SIGNOFF PASS
     - present core, full extraction

The access time at tt rose from 8.99 ns (run O) to 9.80 ns and at ss_cold
from 14.90 ns to 16.31 ns, and the power at tt from 69.6 uW (run N) to
81.0 uW. The drawn wordline, SAE and PCHB carry three to eight times the
wire that was estimated for them (design review, section 2.12). The bound
of power_bound_uw, 96.3 uW, is within 4 % of its limit of 100 uW.

6 Access time and the model
===========================

The model gives the access time as the sum of its stages, each an equation
of the circuit's own quantities. Every parameter comes from a block bench at
the same corner, and none of these benches simulates a read path, so the
whole-macro reads of the model bench, one run a corner with VDDL stepped
from 0.8 to 1.2 and 1.8 V between them, check the model and feed it
nothing. The stages and the source of their parameters are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Stage
     - Equation
     - Parameters
   * - up-shifter
     - t0 + k VDDL / (VDDL - Vt)^alpha
     - CLK shifter of the drawn bank at VDDL 0.9, 1.1, 1.5 and 1.7 V (t0,
       k, alpha), Vt of ls_up's mirror input device from single devices
   * - clock to WLEN
     - sum of the gate delays
     - clock buffer, two delay gates and WLEN gate alone, loaded by their
       fan-out (registers, delay chain, predecoder)
   * - wordline (to half VDDH)
     - t_dec + C_WL times the integral of dV / I_drv(V)
     - predecoder and row NAND alone, driver current against the wordline
       voltage, 16 cells and the wire charged by 10 uA
   * - SAE
     - N t_stage + t_tail
     - N, the equal stages of delay_chain read from the netlist, t_stage
       their mean delay in the chain alone, t_tail its output buffer and the
       SAE gate into the load of eight sense amplifiers
   * - split at SAE
     - bitline fall, C_BL dV/dt = I_cell(V_BL), from the wordline at half
       VDDH to SAE, no further than VDDH - V_stop
     - cell current against BL voltage, bitline capacitance (10 uA sink),
       V_stop where the mux select device passes 1 uA with BL at 0 V
   * - sense and output
     - t_ref + tau ln(800 mV / split) + t_out, the slower of a 0 and a 1
     - sense amplifier and isolation gate from ideal bitlines at 100 mV
       and 800 mV of split
   * - down-shifter
     - as the up-shifter
     - DOUT0 shifter of the drawn bank, slower edge, at the same four VDDL,
       Vt of ls_down's first n-device

The shifter fits take no point at 0.8, 1.2 or 1.8 V, the VDDL values of the
comparison. Their Vt is the gate voltage at 100 nA per square of 30
diode-connected copies of the device (mean), and t0 is the part of the delay
on VDDH that VDDL does not move. An alpha-power fit with Vt free, over the
same four points, set Vt within 60 mV of 0.8 V and read 22.5 % slow at
ss_cold and VDDL 0.8 V (design failures, section 20).

The plot below shows the model (lines, dashed where the shifter fits are
extrapolated, below 0.9 V and above 1.7 V) beside the short whole-macro
reads on transistors (dots), at the five corners, run F.

.. image:: access_vddl.png

The table below compares the two at the three VDDL values of the model
bench (run D, model against extracted bank).

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - VDDL
     - Model
     - Transistors
     - Error
   * - tt
     - 0.8 V
     - 8.37 ns
     - 8.23 ns
     - +1.7 %
   * - tt
     - 1.2 V
     - 5.40 ns
     - 5.47 ns
     - -1.3 %
   * - tt
     - 1.8 V
     - 4.80 ns
     - 4.87 ns
     - -1.6 %
   * - ss_cold
     - 0.8 V
     - 14.03 ns
     - 13.48 ns
     - +4.1 %
   * - ss_cold
     - 1.2 V
     - 7.38 ns
     - 7.52 ns
     - -1.9 %
   * - ss_cold
     - 1.8 V
     - 6.62 ns
     - 6.90 ns
     - -4.1 %

The model's split at SAE is limited by the column mux at both corners. It
is checked against the split of the column bench's nominal read, which the
model bench runs as a check beside its blocks (column_split_mv), and is
986 mV against 945 mV (+4.4 %) at tt and 707 mV against 756 mV (-6.5 %) at
ss_cold (run D).

Run D is the pair of ``signoff sim signoff/dahram.toml model`` runs at tt
and ss_cold of commit e614974, outside CI. Run F is the set of runs of the
two commands of ``make records`` on this release's circuits: the model
bench at tt and ss_cold at commit f5b39ba and at ff_hot, sf_cold and fs_hot
at commit 266d103, and its blocks over VDDH and temperature at tt at
commit f5b39ba. The model records and the access and minimum-VDDL plots
were written from run F by model/records.py. The figures of section 5 for
the model's rows come from run J, at the worst of the five corners.

7 Level shifters
================

The plot below shows the delay of the drawn bank's CLK up-shifter, rising,
and of its DOUT0 down-shifter, the slower edge, against VDDL at the five
corners. The dots are the model bench's block runs at 0.9, 1.1, 1.5 and
1.7 V, and the lines are the alpha-power fits of section 6 through them
(run F, extracted). The plot was drawn from run F's records with
``python3 scripts/datasheet_plots.py RECORDS --only shifter``.

.. image:: shifter_delay.png

The lowest VDDL at which the DIN and PD up-shifters still convert within a
quarter of the clock period is plotted below against temperature, from the
model's threshold runs at 0 and 70 C (run F, schematic). The specification's
lowest VDDL of 0.8 V is marked.

.. image:: min_vddl.png

Both plots predate the longer MPP and MPD2 of the up-shifter and MP2 of the
down-shifter (design failures, section 31), which slow the rising edges
of both. The rows of section 5.1 come from the present sizes. The schematic of
the up-shifter is shown below.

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
offset mean and sigma from these mismatch runs inside the model bench
(seeds 1 to 30), not from Pelgrom's law. At
ff_hot the offset sigma is 9.12 mV both there and in the saoffset bench's
30 samples of run A.

.. image:: sa_offset.png

The model's read margin is the distance, in sigma, to the most likely read
that fails. A read fails when the split of a weak cell at SAE stays below
the offset's mean plus k of its sigma, taken against the offset's sign. The
weak cell's split is its current, less the leak of the 15 other cells on its
bitline, times the develop time over the bitline capacitance. Its current
against a threshold shift of the access device alone (wordline lowered) and
of the pull-down alone (cell ground, wordline and BL raised together) comes
from quasi-static ramps of single cells in the model bench. For each k, the
two shifts that bring the split down to the target are joined by a line, and
the margin is the least, over k, of the root sum of squares of k and the
line's distance from the origin in threshold sigma of the two devices.

The threshold sigma of each device comes from one run of 30 diode-connected
copies at 100 nA per square with the kit's mismatch models on (seed 1), not
from the bench's other mismatch samples. The table below gives the margin
and its parts (run D, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss_cold
   * - develop time, wordline at half VDDH to SAE
     - 1.28 ns
     - 1.89 ns
   * - offset mean and sigma (30 samples)
     - -1.14 mV, 8.61 mV
     - -0.98 mV, 8.37 mV
   * - k at the failing point
     - 3.17
     - 2.95
   * - split that fails
     - 28.4 mV
     - 25.7 mV
   * - cell current that gives it
     - 0.552 uA
     - 0.317 uA
   * - cell current, nominal
     - 133.0 uA
     - 83.7 uA
   * - access shift that fails, alone
     - 1162 mV
     - 908 mV
   * - pull-down shift that fails, alone
     - 800 mV
     - 906 mV
   * - access and pull-down threshold sigma
     - 61.9 mV, 19.5 mV
     - 62.1 mV, 19.6 mV
   * - read margin (read_margin_sigma)
     - 17.35 sigma
     - 14.26 sigma
   * - array_fail_log10
     - -64.6
     - -43.3

The pull-down alone never lowers the split that far: the cell flips first,
at the pull-down shift given in the table, and the flip counts as a failure.
In patched copies of the tree run at tt outside CI (model bench, blocks
alone), the latch device MNL at half width moved the offset to -67.2 mV with
a sigma of 12.0 mV and the margin from 17.36 to 16.40 sigma, and a delay
chain two stages shorter, which fires SAE 0.46 ns early, moved it to 17.08
sigma. Neither comes near read_margin_sigma's limit of 6.85 sigma, the
margin at which array_fail_log10 reaches -9.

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

Run C took 32 random accesses. The power bench of CI now takes 16, each
with a random mask, whose average at VDDL 0.8 V is 69.6 uW with a standard
error of 6.6 %, so the bound of three standard errors, 84.4 uW, stays
under the limit of 100 uW (run N, project row power_bound_uw). A write
draws more than a read, so the average follows the share of writes.

10 Retention at VRET
====================

While PD is high, VDDH may be lowered from its operating range to the
retention level VRET, 0.7 V, and brought back. VDDL never rises above
VDDH, so during retention it is at most VRET or switched off, and the
fail-safe PD shifter then holds power-down. The array, the sequencer, the
PD shifter, the wordline clamps, the isolation gates and the header driver
stay on VDDH and keep their state, while the periphery stays collapsed.
Once VDDH is back within 1.62 V to 1.98 V, PD may fall, and accesses follow
as after any power-down (section 4.2).

10.1 Sequence
-------------

The table below gives the sequence as the retention bench at VRET of
``make modes`` runs it at every corner, in cycles of 100 ns. The ramps take 0.5 us, 1.84 V/us from 1.62 V
and 2.56 V/us from 1.98 V, and slower ramps were not simulated. CLK keeps
toggling and the other inputs are held throughout.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Step
     - VDDH
     - VDDL
     - Time
   * - last access, then one idle cycle
     - operating
     - operating
     - 1 cycle
   * - PD rises, periphery collapses
     - operating
     - operating
     - 200 ns
   * - ramp down
     - to 0.7 V
     - to 0.7 V where above
     - 0.5 us
   * - hold
     - 0.7 V
     - 0.7 V or less
     - 2 us
   * - ramp up
     - to operating
     - to operating
     - 0.5 us
   * - wait, then PD falls
     - operating
     - operating
     - 100 ns
   * - first access
     - operating
     - operating
     - second rising edge after PD falls

10.2 Choice of VRET
-------------------

VRET is set by the bitcell's hold margin, the static noise margin with the
wordline low and both bitlines at VRET. The table below gives its mean less
three sigma over 30 fixed-seed mismatch samples at VRET, and the data
retention voltage, the VDDH at which the hold margin of the weakest of the
30 samples reaches zero, found by bisection to 3 mV. Both come from the SNM
bench on the bitcell schematic (runs R1 and R2 of section 10.5).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Hold margin at 0 C
     - Hold margin at 70 C
     - Retention voltage at 0 C
     - Retention voltage at 70 C
   * - tt
     - 222.5 mV
     - 245.2 mV
     - 375 mV
     - 189 mV
   * - ss_cold
     - 179.3 mV
     - 216.3 mV
     - 481 mV
     - 276 mV
   * - ff_hot
     - 251.2 mV
     - 248.7 mV
     - 257 mV
     - 142 mV
   * - sf_cold
     - 117.5 mV
     - 145.1 mV
     - 495 mV
     - 369 mV
   * - fs_hot
     - 216.8 mV
     - 195.1 mV
     - 290 mV
     - 263 mV

The retention voltage is higher at 0 C than at 70 C at every corner, and
highest at sf_cold. The hold margin of 100 mV as mean less three
sigma, the margin of the read SNM row, is the tighter bound. It is met at
0.7 V with 117.5 mV at sf_cold and 0 C, and missed at 0.65 V with 89.9 mV
and at 0.6 V with 59.5 mV there (run R3), so VRET is 0.7 V, 205 mV above
the highest retention voltage. The whole-macro retention bench then shows
that the sequencer, the fail-safe PD shifter, the clamps, the isolation
gates and the header driver hold power-down at 0.7 V (section 10.3).

10.3 Results
------------

The table below gives the rows of the retention at VRET. The whole-macro
figures come from the retention bench at VRET (benches/retention_vret.sp,
modes/modes.toml), which ``make modes`` runs outside CI. In one run per
corner it first wakes the macro from a collapsed periphery and reads one
word in each quarter of the rows, then holds 2 us of power-down at the
corner's VDDH and reads five words, at least one in each quarter of the
rows, from the third edge after release, and then runs the sequence of
section 10.1 on two words written to the complement of their preload.
ret_errors counts the 256 storage nodes at the end that differ from what
was written, and the bits wrong in the two reads from the third edge
after release. The first two parts are the retention bench of CI, which
gives wake_errors and retention_errors and checks every cell at its end.

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 24 12 10

   * - Row
     - Limit
     - Worst figure
     - Corner, condition
     - Source
     - Run
   * - hold_snm_mv (project)
     - at least 100 mV
     - 117.5 mV, mean less three sigma
     - sf_cold, 0 C, 30 samples
     - schematic
     - N
   * - ret_errors (modes)
     - 0 bits
     - 0 bits
     - every corner
     - extracted
     - M
   * - ret_wake_errors and ret_power_down_errors (modes)
     - 0 bits
     - 0 bits
     - every corner
     - extracted
     - M
   * - wake_errors (project)
     - 0 bits
     - 0 bits
     - every corner
     - extracted
     - N
   * - retention_errors
     - 0 bits
     - 0 bits
     - every corner
     - extracted
     - N
   * - pd_current_vret_ua (project)
     - at most 0.1 uA
     - 0.089 uA
     - ff_hot, VDDL 0.7 V
     - extracted
     - O

Runs N and O are those of section 5.1, and run M is the ``make modes`` run
of commit 81caf1b, before the masks, which ``make modes`` has not repeated
since. In run M READY rose 41.3 ns (ss_cold) to
46.4 ns (ff_hot) before the second rising edge after each release, both
after the power-down at the corner's VDDH and after the retention at VRET.

The retention with VDDL switched off was run once, outside CI, at ss_cold
(run R7), where the cells have the least margin at 0 C and VDDL-gated
stages have the least drive. VDDL falls to 0 V with VDDH and comes back
with it, and the bench is otherwise the same. wake_errors, retention_errors
and ret_errors were 0 bits, and READY rose 41.3 ns before the second
rising edge after each release, as with VDDL at VRET.

The power-down current at VRET comes from the power-down current bench at
VDDH and VDDL 0.7 V, ff_hot, with every input toggling (run O). Of its
0.089 uA, 0.077 uA flows from VDDL, which feeds only the input stages of
the 24 up-shifters and the 9 down-shifters, and the rest from VDDH. The
eight mask up-shifters took it to 0.121 uA before their off VDDL PMOS were
lengthened (design failures, section 31). It is not taken from
the retention bench, because there VDDH still took back current from the
macro 0.5 us after the ramp down (0.55 uA averaged over the last 1.5 us of
the hold at ff_hot, 0.53 uA at ss_cold, runs of commit fa1f3a3).

10.4 Behavioural model
----------------------

The behavioural model carries the level of VDDH in its integer variable
``vddh_mv``, 1800 from the start, which a testbench sets through the
hierarchical name to model the retention. Below 1620 mV the array is kept
while PD is read as high and lost (unknown) if PD falls, and below 700 mV
it is lost at once, with the sequencer and DOUT unknown.

10.5 Runs
---------

The runs below were made with ``signoff sim`` on the commits named. R1 to
R6 came before the wake of the retention bench was cut to four reads, and
R7 after it. All seven came before the reads after the first power-down
were cut from one word in every row to five words (commit 18878ab). R4,
R6 and R7 ran the retention bench of that time, which held the retention
at VRET that the retention bench at VRET of modes/modes.toml runs now. The
commits named here, other than that of run M, were made on the branch of
the retention work, which landed as a whole in commit 81caf1b.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Run
     - Command
     - Commit
     - Corners
   * - R1
     - ``signoff sim signoff/dahram.toml snm``
     - 0694026
     - all five, 30 samples, 0 and 70 C
   * - R2
     - ``signoff sim signoff/dahram.toml snm --at search=1 --at temp=0,70``
     - 0694026
     - all five, 30 samples
   * - R3
     - ``signoff sim signoff/dahram.toml snm --corner sf_cold --at vret=0.6,0.65 --at temp=0``
     - 0694026
     - sf_cold, 30 samples
   * - R4
     - ``signoff sim signoff/dahram.toml retention --corner CORNER``
     - fa1f3a3
     - ss_cold, ff_hot
   * - R5
     - ``signoff sim signoff/dahram.toml pdcurrent --corner ff_hot --at vdd=0.7 --at vddl=0.7``
     - 0694026
     - ff_hot
   * - R6
     - ``signoff sim signoff/dahram.toml retention --corner tt``
     - 392b8dd
     - tt
   * - R7
     - ``signoff sim signoff/dahram.toml retention --corner ss_cold --at vddl_off=1``
     - 462b566
     - ss_cold, VDDL switched off
   * - M
     - ``make modes``, which runs ``signoff sim modes/modes.toml retention_vret -j 5``
     - 81caf1b
     - all five

11 Layout
=========

11.1 Shifter bank
-----------------

The shifter bank is drawn by a Magic script: seven up-shifter slices (A4..A0,
CLK, WE) and the DOUT0 down-shifter, 207.9 um by 25.7 um, with 186 devices
and 20 ports. Its extraction, with wiring capacitance only, is simulated in
every whole-macro bench. In each up-shifter the mirror pair is five
fingers of one width, 0.5 um by 0.15 um: MP1 in the centre, two fingers
of MP2 on each side with their drains towards it, and a dummy at each end,
so the ratio of 4 is set by count.

.. image:: ls_bank_layout.png

11.2 Core
---------

The core is the 16 by 16 array with the column periphery under it, drawn
under the kit's standard logic rules by four Magic scripts: the array, the
upper column slice, the sense amplifier and the core that places them. It
measures 65.9 um by 62.5 um (4,118 um\ :sup:`2`), with 2,232 devices and
56 ports, and its extraction, with wiring capacitance only, is simulated
in every whole-macro bench in place of the array and column netlists. In
those benches each coupling under 0.2 fF is folded to ground on both of
its nets, which keeps every net's capacitance and cuts the run time by a
sixth (design review, section 2.12). The core's own configuration simulates
the full extraction.

The bitcell is 4.00 um by 1.65 um (6.60 um\ :sup:`2`). Each row is the
mirror of the one below it, so that a pair of rows shares the bitline
contacts and n-tap on one edge and the VSS rail and p-tap on the other.
The wordline is one straight poly line through both access gates, with a
contact in every cell to its metal 1 strap. The bitlines run vertically
in metal 2, and VDDH and VSS horizontally in metal 1 to straps at the
array's right edge, beside a p-tap strip that holds the substrate of the
last column.

Each data bit has one column slice, 8.00 um wide, under its two columns:
precharge and the column mux of both columns, the write driver and its two
and2b_1 write selects, and under them the sense amplifier. The devices of
BL and BLB mirror each other about the column's centre. The sense
amplifier's latch pairs are split into two fingers each, laid out dummy,
A, B, B, A, dummy about the slice's centre line, and the isolation pair
and the buffers of sa and sab sit symmetrically about the same line with
equal wires. D and WEN pass through the sense amplifier on metal 2 tracks
kept clear for them. The upper slice's VDDP well and the array's VDDH
wells are 1.70 um apart, against the 1.27 um that the rules ask between
wells on different nets, and the bitlines cross that gap in metal 2.

.. image:: core_layout.png

12 Open items
=============

The items below are open in signoff/pending.

- CI takes 75.7 minutes on a clean clone (run N), against its budget of
  60 minutes.
- The whole-macro retention at VRET runs in ``make modes``, outside CI.
- The model bench's planted fault runs at a release only.
