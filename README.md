# dahram

dahram is a 256-bit single-port SRAM hard macro in SKY130, 32 words of 8 bits,
for a processor whose core supply VDDL scales from 0.8 V to 1.8 V while the
array and periphery stay on VDDH (1.62 V to 1.98 V). It runs at 10 MHz from
0 to 70 C. Every input crosses up through a modified Wilson current mirror
hybrid buffer level shifter, and read data and READY cross down through two
inverters on VDDL. A PMOS header gates the periphery in power-down while the
array keeps its data on VDDH.

## 1 Block diagram

The macro has three supply regions: the always-on VDDH island, the gated
periphery VDDP and the array on VDDH.

```
 VDDL pins          always-on VDDH                gated VDDP                          VDDH
 CLK A4..A0 WE --> ls_bank (7 ls_up) --+--> registers, control (WLEN, PCHB, SAE, WEN)
 DIN7..DIN0 -----> 8 ls_up ------------+--> write drivers --+
 PD -------------> ls_up_fs --> dahram_seq --> hdr_on --> header --> VDDP
                              |  iso, pch_hold --> wordline clamps, isolation gates
                              |                   predecoders, row NAND2, WL drivers --> WL0..WL15 --> 16 x 16 bitcells
                              |                   precharge, 2:1 column mux <-- BL/BLB -------------------+
                              |                   sense amplifiers, output latch --> isolation gates --+
 DOUT7..DOUT0 <--- ls_down (DOUT0 in ls_bank), 7 ls_down <---------------------------------------------+
 READY <---------- ls_down <-- ready
```

## 2 Pins

The top subcircuit `dahram` has its pins in the order below, so that it can be
instantiated by position.

| Pin          | Direction | Domain | Function                                              |
|--------------|-----------|--------|-------------------------------------------------------|
| VDDL         | supply    |        | core supply, 0.8 V to 1.8 V, never above VDDH         |
| VDDH         | supply    |        | array and periphery supply, 1.62 V to 1.98 V          |
| VSS          | ground    |        | common ground                                         |
| CLK          | input     | VDDL   | clock; the rising edge starts an access               |
| PD           | input     | VDDL   | power-down request, high to power down                |
| WE           | input     | VDDL   | high writes DIN, low reads                            |
| A4..A0       | input     | VDDL   | word address (A4..A1 row, A0 column half)             |
| DIN7..DIN0   | input     | VDDL   | write data                                            |
| DOUT7..DOUT0 | output    | VDDL   | read data, held through write cycles                  |
| READY        | output    | VDDL   | high once accesses are accepted after power-down      |

Inputs change at the falling edge of CLK, and PD changes only while CLK is
low. Accesses are accepted from the second rising edge after PD falls. DOUT
and READY read 0 from the moment PD rises, so the data of the last read
before power-down is taken before PD rises: leave one idle cycle between that
read and PD.

## 3 Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit
e1e84a9, which ran `signoff run` on signoff/dahram.toml and
signoff/ls_bank.toml. The whole-macro benches simulate the extracted shifter
bank and the schematic netlists of every other block, at the corners tt,
ss_cold, ff_hot, sf_cold and fs_hot. The mismatch rows are schematic (the
shifter's on the extracted bank). signoff's notes call a row of this
configuration "met on the schematic", but the run decks hold the bank's
extracted netlist with its 530 wiring capacitors. There is no model yet. The
worst corner of each row is given.

| Row                        | Limit           | Worst figure          | Corner, condition              | Source     | Status |
|----------------------------|-----------------|-----------------------|--------------------------------|------------|--------|
| bit_errors                 | 0 bits          | 0 bits                | every corner, VDDL 0.8 V       | extracted  | met    |
| function_tt                | 0 bits          | 0 bits                | tt, VDDL 0.8 V and 1.8 V       | extracted  | met    |
| access_ns                  | at most 40 ns   | 13.53 ns              | ss_cold, VDDL 0.8 V            | extracted  | met    |
| shifter_rise_ns            | at most 15 ns   | 5.45 ns               | ss_cold, VDDL 0.8 V            | extracted  | met    |
| shifter_fall_ns            | at most 15 ns   | 4.59 ns               | ss_cold, VDDL 0.8 V            | extracted  | met    |
| shifter_skew_pct (stretch) | at most 20 %    | 9.13 %                | ff_hot, VDDL 1.2 V             | extracted  | met    |
| bank_delay_ns              | at most 15 ns   | 5.46 ns               | ss_cold, VDDL 0.8 V            | extracted  | met    |
| read_snm_mv                | at least 100 mV | 203.1 mV (3 sigma)    | sf_cold, 70 C, VDDH 1.62 V     | schematic  | met    |
| retention_errors           | 0 bits          | 0 bits                | every corner                   | extracted  | met    |
| pd_current_ua              | at most 3 uA    | 0.239 uA              | ff_hot, VDDL 1.8 V             | extracted  | met    |
| power_uw                   | at most 100 uW  | 75.0 uW               | tt                             | extracted  | met    |
| low_vddl_errors (stretch)  | 0 bits          | 16 bits               | tt, VDDL 0.6 V, 1 MHz          | extracted  | open   |
| startup_errors             | 0 errors        | 0 errors              | every corner                   | extracted  | met    |
| address_errors             | 0 bits          | 0 bits                | every corner, VDDL 0.8 V       | extracted  | met    |
| hold_errors                | 0 bits          | 0 bits                | every corner, VDDL 0.8 V       | extracted  | met    |
| wake_errors                | 0 bits          | 0 bits                | every corner                   | extracted  | met    |
| sa_offset_sigma_mv         | at most 15 mV   | 9.12 mV (sigma)       | ff_hot                         | schematic  | met    |
| read_errors                | 0 bits          | 0 bits                | every corner, 30 samples       | schematic  | met    |
| split_mv                   | at least 56 mV  | 715.9 mV (3 sigma)    | ss_cold                        | schematic  | met    |
| write_margin_mv            | at least 100 mV | 327.6 mV (3 sigma)    | fs_hot                         | schematic  | met    |
| shifter_mismatch_delay_ns  | at most 15 ns   | 5.91 ns               | ss_cold, 30 samples            | extracted  | met    |

The drawn bank (doc/ls_bank_layout.png) is 207.9 um by 25.7 um, with no DRC
error in the kit's KLayout deck or Magic's rules, and its 186 devices and 20
ports match the schematic. READY crossed VDDL/2 between 41.2 ns (ss_cold)
and 46.4 ns (ff_hot) before the second rising edge after release in the wake
and retention benches. At VDDL 1.8 V and tt the access time is 4.92 ns. In
power-down at ff_hot, 0.113 uA of the 0.239 uA flows from VDDL. The offset
mean lies between -0.98 mV and -1.27 mV, so the split at SAE clears six
sigma of the offset plus its mean (56.0 mV at ff_hot) by more than ten
times at every corner. The short benches of every block also met their rows
at eight crossings of the ranges, and the whole-macro wake bench read every
row right there at VDDL 0.8 V and 1.8 V (doc/crossings.rst, runs of `signoff
sim` outside CI). The split at SAE against the offset, corner by corner, is in
section 3 of doc/design_review.rst.

Two items stay open in signoff/pending with their figures:
- low_vddl_errors, a stretch row. Words 0 and 3 were written right at VDDL
  0.6 V and then flipped in one simulator step with their wordlines low
  (design failures, sections 13 and 14).
- CI time. The clean clone run took 92.3 minutes of wall time, against 60
  minutes. The locked rows alone need 71 minutes of eight cores with the
  simulator settings that keep every cell (design review, section 2.4).

The model, the sequencer's bench, reset test and flow have no figures yet, so
model_error_pct and the five sequencer rows are open, as are the parts listed
in signoff/pending.

## 4 Use

The commands below build and check the macro.

| Command          | What it does                                                                 |
|------------------|------------------------------------------------------------------------------|
| `make`           | netlists every leaf cell, synthesises the sequencer, draws the shifter bank and runs one typical march (the checkerboard, pattern 1, at VDDL 0.8 V) |
| `make layout`    | draws the shifter bank with `layout/ls_bank.tcl` into build/layout          |
| `make check`     | the project's tests, then `signoff run` on signoff/ls_bank.toml and signoff/dahram.toml side by side, as CI runs it |
| `make crossings` | the short benches at the crossings of the ranges, outside CI, into doc/crossings_table.rst |

`.ci/run` installs what CI needs and calls `make check`. `make check` runs all
17 march runs of the sign-off, where `make` runs one.

## 5 Tools

The flow needs the tools below, all on the machine image.

| Tool             | Use                                                              |
|------------------|------------------------------------------------------------------|
| `signoff`        | the project's sign-off, which runs every bench and judges every row, DRC and LVS |
| xschem           | netlists the leaf cells                                          |
| Yosys            | synthesises the sequencer to sky130_fd_sc_hd cells               |
| Magic            | draws the shifter bank; with Netgen, extraction and LVS in the sign-off |
| KLayout          | the kit's DRC deck in the sign-off, and the layout plot          |
| ngspice          | every bench                                                      |
| Python 3, pytest | stimulus, waveform checks and their tests                        |
| SKY130 PDK       | device models, Magic technology and sky130_fd_sc_hd cells under $PDK_ROOT |

Only the last line of `signoff run`, SIGNOFF PASS, means the macro is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.
