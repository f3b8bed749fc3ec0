# Calibration logic in ngspice

The trim search in `rtl/calibration.sv` runs inside ngspice as an XSPICE `d_cosim` instance. Verilator compiles it, through the `vlnggen` script that ships with ngspice, into a shared library that the instance loads at the start of the run.

## Building the library

Run this from the project root:

```
make logic
```

The target links the wrapper into `build/logic/` as `calibration_cosim.v`, runs `ngspice vlnggen -- -sv -Wall --top-module calibration_cosim` on the wrapper and `rtl/calibration.sv`, and copies the result to `build/calibration_cosim.so`. The build takes about 10 s. `make clean-logic` removes it. You need Verilator, a C++ compiler and ngspice 45 on the path.

## Instantiating the logic

`vlnggen` reorders scalar ports, so `rtl/calibration_cosim.sv` packs them into one input and one output vector. In a `d_cosim` instance the first node of a vector is its top bit, which gives this fixed order:

| Vector | Nodes, first to last |
|---|---|
| input `in_bits[2:0]` | clk, rstn, cmp |
| output `out_bits[7:0]` | trim5, trim4, trim3, trim2, trim1, trim0, cal, done |

The analog nets reach the logic through an `adc_bridge` with its threshold at half the supply, and the outputs come back through a `dac_bridge` followed by one `sg13g2_buf_2` per output, so that the trim DAC, the comparator and the clock generator see real edges:

```
alogic_in [clk rstn cmp] [clk_d rstn_d cmp_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
alogic [clk_d rstn_d cmp_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d] logic_core
.model logic_core d_cosim simulation="$ROOT/build/calibration_cosim.so"
alogic_out [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d]
+ [trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a cal_a done_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n
xdrive_trim5 trim5 trim5_a vdd vss sg13g2_buf_2
```

Repeat the last line for the other seven outputs. Benches run by signoff replace `$ROOT` with the project root. In a deck that you run by hand, write the path relative to the folder that ngspice starts in, as `bench/blocks/cosim_smoke.spice` does with `../../build/calibration_cosim.so`. Note that the bridges and `d_cosim` each add 1 ns of delay by default, so the outputs follow the clock edge by about 2 ns plus the buffer delay.

## Sequence

Cycles are counted in rising clock edges after the reset synchroniser has released, which takes two edges after `rstn` rises.

| Cycle | cal | trim | Action |
|---|---|---|---|
| 1 to 13 | 0 | 32 | wait for the OTA and its common-mode loop to start |
| 14 | 1 | 32 | priming trial, decision dropped |
| 15 | 1 | 1xxxxx | trial of bit 5 |
| 16 to 20 | 1 | | keep the bit under test if cmp is 1, clear it if cmp is 0, and try the next bit |
| 21 | 0 | final | decision for bit 0, done rises and the code holds until the next reset |

The wait length is the parameter `WAIT_CYCLES` of `calibration`, set in the wrapper. `done` therefore rises on the 23rd clock edge after `rstn` is released.

## Smoke test

`bench/blocks/cosim_smoke.spice` runs the logic with the transistor-level comparator and a bench stand-in for the OTA, whose output changes sign between the codes `expected` and `expected + 1`. Run it from `bench/blocks/` after `make logic`, with the kit's `.spiceinit` beside it:

```
cd bench/blocks
PDK=ihp-sg13g2 ngspice -b cosim_smoke.spice
```

It prints the final code next to the expected one, the clock edge after reset release at which `done` rose, and the number of cycles in which any output sat between 10 and 90 percent of the supply.
