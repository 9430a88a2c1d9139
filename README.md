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

RESULTS

## 4 Use

Two commands build and check the macro:

| Command      | What it does                                                              |
|--------------|---------------------------------------------------------------------------|
| `make`       | netlists every leaf cell, synthesises the sequencer and runs the typical march |
| `make check` | the project's tests, then `signoff run signoff/dahram.toml`, as CI runs it |

`.ci/run` installs what CI needs and calls `make check`.

## 5 Tools

The flow needs the tools below, all on the machine image.

| Tool       | Use                                                        |
|------------|------------------------------------------------------------|
| `signoff`  | the project's sign-off, which runs every bench and judges every row |
| xschem     | netlists the leaf cells                                    |
| Yosys      | synthesises the sequencer to sky130_fd_sc_hd cells         |
| ngspice    | every bench                                                |
| Python 3, pytest | stimulus, waveform checks and their tests            |
| SKY130 PDK | device models and sky130_fd_sc_hd cells under $PDK_ROOT    |

Only the last line of `signoff run`, SIGNOFF PASS, means the macro is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.
