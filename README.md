# Filsa

Filsa is a fully differential switched-capacitor sample-and-hold with gains of 1, 2 and 4 on IHP SG13G2. It drives the 12-bit SAR converter of a data-acquisition chip at 2 MS/s, with 2 pF per side in place of the SAR's array, and calibrates its own offset after every reset. The input is sampled on a fixed 4 pF per side, sized once from the sqrt(kT/C) budget at 125 C, and each gain is made by switching feedback capacitance, so the sampled noise does not change with the gain. A 6-bit trim DAC in the OTA's first stage is set by a successive-approximation search that runs on the sample clock after reset release.

Everything in the signal path is hand-written SPICE on the kit's sg13_lv transistors, cap_cmim capacitors and rppd resistors. The clock generator uses the kit's sg13g2_stdcell cells by instance. The search is synthesisable SystemVerilog, and it runs inside the same ngspice transient through d_cosim and Verilator.

## Block diagram

```
            CLK  RSTN  GAIN[1:0]                 IBIAS
             |    |      |                         |
        +----v----v------v----+   phases      +----v----+  VCMI, VCMO, bias lines
        |      clock_gen       |------------->|  bias   |-----------------------+
        +----^----------+------+               +---------+                       |
             | cal      | trim[5:0], cal, done                                   |
        +----+----------v-+  cmp   +------------+                                |
        |  calibration.sv |<-------| comparator |<------------+                  |
        |   (d_cosim)     |        +------------+             |                  |
        +--------+--------+                                   |                  |
                 | trim[5:0]   +-----------+                  |                  |
                 +------------>| trim_dac  |                  |                  |
                               +-----+-----+                  |                  |
 INP,INN  +------------+  X+,X-  +--v--+   OUTP,OUTN          |                  |
 ------->|  sc_array   |-------->| ota |--------------------+----> to SAR, 2 pF   |
          | Cs, Cf, TG  |<--------|     |<--+                        per side     |
          +------------+  OUT fb  +-----+   | vcmfb (second-stage sources)        |
                                   +------+ |                                     |
                                   | cmfb |-+<------------------------------------+
                                   +------+
```

CLK high is the track phase and CLK low the amplify phase. The top-plate switches open first, on an early phase, so the sampling instant does not depend on the input. The output and the OTA's first stage are reset in every track phase. During calibration the inputs are disconnected, the OTA integrates its own offset for 250 ns while CLK is high, and the comparator decides at the falling edge.

## Results

RESULTS_TABLE

## Getting started

You need the machine image with ngspice 45, Verilator, the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, builds the calibration logic, and runs the whole circuit at typical: start-up, calibration, then a 16-step full-scale ramp at gains 1, 2 and 4, printing every held sample |
| `make test` | installs and builds the same, runs the measurement tests with pytest, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the system packages and calls `make test`.

## Sign-off

`signoff` is a tool that the project needs. It is installed on the machine and is not part of this repository. It runs the benches of `signoff/filsa.toml` at the three corners below, with a fixed-seed mismatch run of 10 samples where the specification asks for one, and holds each figure to the specification's limits in `signoff/filsa.limits.toml`, a locked copy that is never edited here. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

| Corner | Process | VDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot | ff | 1.26 V | 125 C | bcs |

While you work on one bench, run it at one corner:

```
signoff sim signoff/filsa.toml settling --corner tt
```

## Benches

Every bench is a plain ngspice deck in `bench/` that includes the whole circuit, `circuit/filsa.spice`, ramps the supply from zero, feeds the clock through 100 ohm with 1 ns edges, the inputs through 50 ohm, and IBIAS from a current source with 10 Mohm and 1 pF. A Python script in `measure/` reads the waveforms that the deck writes and prints the figures.

The measured cost of each bench, from the sign-off run that made the results above (up to 8 runs in parallel on 8 cores):

| Bench | Runs | Simulated | Minutes each | CPU minutes |
|---|---|---|---|---|
| calibration | 30 | supply ramp, 29 cycles to DONE, two samples, 16.3 us | 1.8 | 55 |
| gain | 30 | start-up, two levels at each gain, 5.8 us | 0.8 | 24 |
| ramp | 3 | start-up, calibration, 48 held samples, 40.8 us | 4.2 | 13 |
| startup | 3 | supply ramp and 22 cycles, 12 us | 1.5 | 4 |
| power | 3 | start-up and ten cycles of alternating input, 9.1 us | 1.2 | 4 |
| noise | 3 | transient 6.1 us, then .noise to 1 THz | 0.7 | 2 |
| settling | 3 | start-up, three samples, 4.5 us | 0.7 | 2 |
| stability | 3 | transient 6.1 us, then four AC sweeps | 0.5 | 1 |
| planted fault | 3 | the settling bench with the fault | 0.7 | 2 |

The whole run took RUN_MINUTES minutes of wall-clock time on 8 cores. On 2 cores it would take about four times as long.


## Noise

The noise figure is an estimate, and the bench labels it so. ngspice has no periodic noise analysis and its devices are silent in a transient, so the bench adds two parts in power. The sampled part is the kT/C of the array, 2 kT (Cs + Cf + Cp) / Cs^2, with the unit capacitor measured at the corner and Cp = 0.5 pF taken from the noise budget. The amplify-phase part comes from .noise, integrated from 1 kHz, at the output as the SAR samples it (a noiseless 50 ohm and 2 pF probe, 1.6 GHz).

The amplify phase has nodes that only capacitors and gates reach (X, the shorted bottom plates and the CMFB node), so the noise and stability benches run ngspice twice. A transient ends in a long amplify phase and writes every node voltage. The second run holds those nodes through 1 GH inductors at their transient values, X against its output and the CMFB node against the output common mode, starts the operating point from the transient's node voltages, and runs .noise or the loop-gain sweeps. A run whose operating point differs from the transient by more than 5 mV is void.

## Open items

`signoff/pending` lists every row that is not met or not built yet, with its reason. In short, the behavioural model, the drift bench, the logic bench and its hardening, the layouts of the OTA, the CMFB and the trim DAC, and the faults that belong to them are not built yet. The noise and settling rows are specified with the extracted core, and until the core is drawn they are measured on the schematic.

## Repository

| Folder | Content |
|---|---|
| `circuit/` | one SPICE subcircuit per block, and the top level `filsa.spice` |
| `rtl/` | the calibration search and its d_cosim wrapper |
| `bench/` | sign-off benches; `bench/blocks/` has block decks for hand runs |
| `measure/` | measurement code that the benches call |
| `tests/` | pytest tests of the measurement code; `tests/cases/` their inputs; `tests/faults/` planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review table and design notes |
