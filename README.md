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

Every figure below comes from one run of `.ci/run` on a clean clone
(`signoff run signoff/dahram.toml` on commit 4d6dc54), simulated on the
schematic netlists of every block at the corners tt, ss_cold, ff_hot, sf_cold
and fs_hot. No block is drawn yet, so no figure comes from an extracted
layout, and there is no model yet. The worst corner of each row is given.

| Row                | Limit           | Worst figure          | Corner, condition            | Status  |
|--------------------|-----------------|-----------------------|------------------------------|---------|
| bit_errors         | 0 bits          | 0 bits                | every corner, VDDL 0.8 V     | met     |
| function_tt        | 0 bits          | 0 bits                | tt, VDDL 0.8 V and 1.8 V     | met     |
| access_ns          | at most 40 ns   | 10.49 ns              | ss_cold, VDDL 0.8 V          | met     |
| shifter_rise_ns    | at most 15 ns   | 3.18 ns               | sf_cold, VDDL 0.8 V          | met     |
| shifter_fall_ns    | at most 15 ns   | 2.81 ns               | ss_cold, VDDL 0.8 V          | met     |
| shifter_skew_pct   | at most 20 %    | 14.0 %                | ff_hot, VDDL 1.2 V           | met     |
| read_snm_mv        | at least 100 mV | 203.1 mV (3 sigma)    | sf_cold, 70 C, VDDH 1.62 V   | met     |
| retention_errors   | 0 bits          | 0 bits                | every corner                 | met     |
| pd_current_ua      | at most 3 uA    | 0.380 uA              | ff_hot, VDDL 1.8 V           | met     |
| power_uw           | at most 100 uW  | 66.6 uW               | tt                           | met     |
| low_vddl_errors    | 0 bits          | 32 bits               | tt, VDDL 0.6 V, 1 MHz        | open    |
| startup_errors     | 0 errors        | 0 errors              | every corner                 | met     |
| address_errors     | 0 bits          | 0 bits                | every corner, VDDL 0.8 V     | met     |
| hold_errors        | 0 bits          | 0 bits                | every corner, VDDL 0.8 V     | met     |
| wake_errors        | 0 bits          | 0 bits                | every corner                 | met     |

READY crossed VDDL/2 between 42.7 ns (sf_cold) and 46.8 ns (ff_hot) before
the second rising edge after release in the wake and retention benches. At
VDDL 1.8 V and tt the access time is 4.50 ns. The shifter's skew at VDDL
0.8 V reaches 45.5 % (ff_hot), outside the row's condition. In power-down at
ff_hot, 0.364 uA of the 0.380 uA flows from VDDL.

The sign-off run ended SIGNOFF FAIL for one reason only: the missed stretch
row low_vddl_errors is printed as a note, not a failure, so its pending row
covered nothing and had to move under a key of the project's own. The model,
the sequencer's bench, reset test and flow have no figures yet, so
model_error_pct and the five sequencer rows are open, as are the parts listed
in signoff/pending. low_vddl_errors is open because the up-shifters do not
switch at VDDL 0.6 V, so the macro never leaves power-down.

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
