# Calibration logic testbench

The calibration logic in `rtl/calibration.sv` is checked in Icarus against the comparator of the offset loop model (`model/offset_loop.sv`). A cocotb testbench drives the loop with a known input offset and compares the logic, edge by edge, with a reference model of the search written in Python. A plain SystemVerilog reset test then runs the logic from an unknown state.

## Running

Run this from the project root:

```
make logic-bench
```

The target installs cocotb 2.1.0 with the other Python packages and runs `bench/logic/run.py`, which works in `build/logic_bench/`. Under signoff the same script is the command bench `logic` and works in the run's own folder. It needs `iverilog` and `vvp` on the path, takes about 2 s of CPU time and prints two figures:

| Figure | Meaning | Limit |
|---|---|---|
| `failures` | checks of the cocotb testbench that disagree with the reference model | 0 |
| `unknown_outputs` | output bits of the logic seen at X or Z in the reset test | 0 |

The script exits with a non-zero status, and prints no figure, when a tool or cocotb is missing, a source does not compile, a test stops before writing its tally, or a result cannot be read.

## Reference model

The comparator keeps the bit under test while the trimmed offset is still positive, and the trim DAC is linear about mid-code. The final code is therefore the highest code below the point where the trimmed offset crosses zero, or 0 when there is none. The reference model works out that code in closed form, and separately the six bit trials that lead to it, and stops the run if the two disagree. The testbench uses a trim step of 0.4 mV and an integrator gain of 40 for the loop.

## Checks

| Test | Checks |
|---|---|
| `offsets_across_range` | every code from 0 to 63 and random offsets, each with its trial codes, the final code, the cal window (edges 16 to 22) and done on the 23rd rising edge after reset release, also with a comparator offset |
| `range_ends` | offsets at both ends of the trim range and far beyond them end at 0 or 63 and stay there |
| `priming_trial_dropped` | the loop is given the opposite offset for the priming trial only, and the result follows the true offset |
| `done_after_release` | done on the 23rd rising edge for six release instants across the clock cycle |
| `code_held_after_done` | code, cal and done hold for 200 cycles while the comparator output toggles at random |
| `override` | a code loaded through `trim_load` and `trim_code` is read back on `trim` on the third rising edge, with cal low and done high, and holds after `trim_load` falls, also when it is loaded during a search |
| `override_timing` | a request held through reset release lands on the fifth rising edge after release, and a request pulsed between two rising edges after a search is ignored while the code holds |
| `reset_mid_search` | reset at every stage of a search returns trim to 32 and cal and done to 0 at once, and a new search then reaches its own code on time |

The comparator is cut off while cal is low, so the testbench drives the comparator output directly (`cmp_forced` in `calibration_top.sv`) to check that the code holds. Every random draw uses a fixed seed.

## Reset test

`reset_test.sv` starts with every input and every register at X (the registers are forced to X at time 0 and released), asserts reset while the other inputs are still unknown, then drives the clock and inputs, releases reset, runs a search and loads a code through the override. Every output bit is sampled twice a cycle, and the test prints how many of the eight output bits were ever X or Z.
