# Filsa

Filsa is a fully differential switched-capacitor sample-and-hold with gains of 1, 2 and 4 on IHP SG13G2. It drives the 12-bit SAR converter of a data-acquisition chip at 2 MS/s, with 2 pF per side in place of the SAR's array, and calibrates its own offset after every reset. The input is sampled on a fixed 6 pF per side, sized once from the sqrt(kT/C) budget at 125 C, and each gain is made by switching feedback capacitance, so the sampled noise does not change with the gain. A 6-bit trim DAC in the OTA's first stage is set by a successive-approximation search that runs on the sample clock after reset release.

Everything in the signal path is hand-written SPICE on the kit's sg13_lv transistors, cap_cmim capacitors and rppd resistors. The clock generator uses the kit's sg13g2_stdcell cells by instance. The search is synthesisable SystemVerilog, and it runs inside the same ngspice transient through d_cosim and Verilator. The OTA, its CMFB and the trim DAC are drawn by klayout.db scripts, and every whole-circuit bench simulates their extracted layout.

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

CLK high is the track phase and CLK low the amplify phase. The top-plate switches open first, on an early phase, so the sampling instant does not depend on the input. The input transmission gates are 1300/1300 um, and the wells of their PMOS follow the input while tracking and return to VDD in the amplify phase. In the amplify phase the bottom plates of Cs are shorted and held at a half-supply tap of the array's own, so X cannot follow the output common mode. The output and the OTA's first stage are reset in every track phase. During calibration the inputs are disconnected, the OTA integrates its own offset for 250 ns while CLK is high, and the comparator decides at the falling edge.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.14 to 1.26 V |
| INP, INN | input | differential input, common mode 0.6 V, full scale plus or minus 0.5 V divided by the gain |
| OUTP, OUTN | output | common mode VDD/2, each side VDD/2 plus or minus 0.25 V at full scale, 2 pF load per side |
| CLK | input | 2 MHz sample clock, 50 percent duty; high is the track phase |
| RSTN | input | active low; its release starts the calibration |
| GAIN0, GAIN1 | input | static; 00 gain 1, 01 gain 2, 10 gain 4, 11 reserved for gain 8 |
| IBIAS | input | 10 uA bias current, sunk to VSS by the bench |
| DONE | output | calibration done; rises on the 29th clock edge after RSTN is released (two synchroniser edges and 27 logic cycles) |

## Results

Every figure below comes from one `signoff run signoff/filsa.toml` on the schematic (no block is drawn yet), with every analog block as transistors and the calibration logic running through d_cosim. The table is spec/table.md of that run, copied as signoff wrote it. The run is `.ci/run` on a clean clone of commit b32eea9 (2026-12-25), which ended in SIGNOFF OPEN after 23.6 minutes on 8 cores. The same figures came from a run of commit 604e344, whose circuits and benches are the same.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise at gain 1, estimate from .noise plus sampled kT/C | at most 150 | 160.17 | uV | ff_hot | 137.23 | 160.17 | missed on the schematic |
| Input-referred noise at gain 1, stretch goal | at most 110 | 160.17 | uV | ff_hot | 137.23 | 160.17 | missed on the schematic (stretch) |
| Output error 200 ns into amplification, gain 4, full-scale step | at most 122 | 50.104 | uV | ss_cold | 0.96641 | 50.104 | met on the schematic |
| Input-referred offset after start-up calibration, magnitude | at most 1000 | 529.51 | uV | ss_cold sample 7 | 32.849 | 529.51 | met on the schematic |
| Input-referred offset before trim, printed | no limit | 620.87 | uV | tt sample 1 | -1489.3 | 2834.8 | measured on the schematic (stretch) |
| Clock cycles from reset release to the done flag | at most 40 | 28.505 | cycles | ss_cold sample 1 | 28.505 | 28.505 | met on the schematic |
| Gain 1 error from nominal, magnitude | at most 1 | 0.12374 | % | ff_hot sample 5 | 0.0025835 | 0.12374 | met on the schematic |
| Gain 2 error from nominal, magnitude | at most 1 | 0.18042 | % | ff_hot sample 6 | 0.027113 | 0.18042 | met on the schematic |
| Gain 4 error from nominal, magnitude | at most 1 | 0.31752 | % | ff_hot sample 5 | 0.075247 | 0.31752 | met on the schematic |
| Phase margin of the differential loop at gain 1 | at least 60 | 63.159 | deg | ff_hot | 63.159 | 73.929 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 74.493 | deg | ff_hot | 74.493 | 78.918 | met on the schematic |
| OTA and CMFB start from zero supply: output common mode within 10 mV of target | at most 10 | 4.3925 | us | ff_hot | 3.7368 | 4.3925 | met on the schematic |
| Supply power at 2 MS/s | at most 2 | 0.98048 | mW | tt | 0.98048 | 0.98048 | met on the schematic |
| Held output against gain times input, typical, whole circuit | at most 0.5 | 0.10463 | %FS | tt | 0.10463 | 0.10463 | met on the schematic |
| Held output against gain times input, every corner, whole circuit | at most 1 | 0.17809 | %FS | ff_hot | 0.10165 | 0.17809 | met on the schematic |
| THD at gain 1, 0.8 Vpp differential, coherent tone at 970.7 kHz (model) | at most -70 |  | dBc |  |  |  | not measured |
| THD at gain 1, stretch goal (model) | at most -76 |  | dBc |  |  |  | not measured (stretch) |
| SNDR at gain 1, recorded (model) | no limit |  | dB |  |  |  | not measured (stretch) |
| Model against transistors on a 16-step ramp, largest difference | at most 0.05 |  | %FS |  |  |  | not measured |
| Residual offset, calibrated at 27 C, moved to -40 C | no limit |  | uV |  |  |  | not measured (stretch) |
| Residual offset, calibrated at 27 C, moved to 125 C | no limit |  | uV |  |  |  | not measured (stretch) |
| Self-checking cocotb bench against the model, failed checks | at most 0 |  | failures |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route violations of the hardened logic | at most 0 |  | violations |  |  |  | not measured |
| Held output change with the sign of the previous sample, half an LSB of 12 bits on 1 V | at most 122 | 198.67 | uV | ss_cold | 0.52967 | 198.67 | missed on the schematic |

Rows that are missed or not measured stand on the list of open items with their reasons. The figures of the model rows will come from the behavioural model, which is not built yet.


## Getting started

You need the machine image with ngspice 45, Verilator, KLayout, the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, builds the calibration logic and the drawn cells, and runs the whole circuit at typical: start-up, calibration, then a 16-step full-scale ramp at gains 1, 2 and 4, printing every held sample |
| `make test` | installs and builds the same, runs the measurement and layout tests with pytest, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the system packages and calls `make test`. Three more targets are run by hand and are not part of CI:

| Command | What it does |
|---|---|
| `make thd` | the whole circuit on a coherent tone near Nyquist at tt and ss_cold |
| `make crossings` | each block's short benches at the crossings of the corner ranges |
| `make pictures` | redraws the layout pictures in `doc/` with `layout/picture.py` |

## Sign-off

`signoff` is a tool that the project needs. It is installed on the machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/filsa.toml` | models | every row of the specification on the whole circuit, from `signoff/filsa.limits.toml`, a locked copy that is never edited here, and the project's own rows (memory, the input switch's third harmonic, the first-stage common-mode margin) |
| `signoff/core.toml` | analog | DRC, LVS and extraction of the drawn OTA, CMFB and trim DAC, one row on each block alone, and the project's own measure of LU.b and the wide-metal spacing rules |

Both run their benches at the three corners below, with a fixed-seed mismatch run of 10 samples where the specification asks for one.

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
| calibration | 30 | supply ramp, 29 cycles to DONE, two samples, 16.3 us | 2.8 | 85 |
| gain | 30 | start-up, two levels at each gain, 5.8 us | 1.0 | 30 |
| ramp | 3 | start-up, calibration, 48 held samples, 40.8 us | 6.5 | 19 |
| startup | 3 | supply ramp and 22 cycles, 12 us | 1.8 | 6 |
| power | 3 | start-up and ten cycles of alternating input, 9.1 us | 1.5 | 5 |
| noise | 3 | transient 6.1 us, then .noise to 1 THz | 1.1 | 3 |
| settling | 3 | start-up, three samples, 4.5 us | 1.0 | 3 |
| stability | 3 | transient 6.1 us, then four AC sweeps | 0.6 | 2 |
| planted fault | 3 | the settling bench with the fault | 1.0 | 3 |

The whole run took 23.6 minutes of wall-clock time and 155 CPU minutes on 8 cores. On 2 cores it would take more than an hour.


## Noise

The noise figure is an estimate, and the bench labels it so. ngspice has no periodic noise analysis and its devices are silent in a transient, so the bench adds two parts in power. The sampled part is the kT/C of the array, 2 kT (Cs + Cf + Cp) / Cs^2, with the unit capacitor measured at the corner and Cp = 0.5 pF taken from the noise budget. The amplify-phase part comes from .noise, integrated from 1 kHz, at the output as the SAR samples it (a noiseless 50 ohm and 2 pF probe, 1.6 GHz).

Cs was sized first, from the sampled term at 125 C with bcs capacitors. In the run above the sampled kT/C at ff_hot is 80.8 uV, which takes 29 percent of the power of the 150 uV budget (55.6 uV and 14 percent at ss_cold). The amplify phase takes 138.3 uV at ff_hot, more than the plan's 106 uV, and the total misses the limit there.

The amplify phase has nodes that only capacitors and gates reach (X, the shorted bottom plates and the CMFB node), so the noise and stability benches run ngspice twice. A transient ends in a long amplify phase and writes every node voltage. The second run holds those nodes through 1 GH inductors at their transient values, X against its output and the CMFB node against the output common mode, starts the operating point from the transient's node voltages, and runs .noise or the loop-gain sweeps. A run whose operating point differs from the transient by more than 5 mV is void.

## Drawn core

`layout/core.py` draws the OTA, the CMFB and the trim DAC with the kit's PCells, one cell per script in `layout/`, into `build/gds`. Each script reads its device sizes from the cell's file in `circuit/`, so a resize needs no edit of the layout. The OTA's input pair is a two-row common-centroid array (ABBA over BAAB) with a dummy at each row end, the other pairs are interleaved, and Cc, Rz and the common-mode sense parts are mirrored about the axis. The trim DAC's 63 unit sources form a common-centroid array with a ring of dummies.

| Cell | Area | Picture |
|---|---|---|
| ota | 33,674 um2 (133.9 x 251.4 um) | `doc/ota_layout.png` |
| cmfb | 2,805 um2 | `doc/cmfb_layout.png` |
| trim_dac | 4,598 um2 | `doc/trim_dac_layout.png` |

The areas are the figures of the `signoff/core.toml` run of the results above. The pictures are generated by `make pictures` (`layout/picture.py`) from the same GDS.

`signoff/core.toml` extracts each cell with Magic, and `layout/merge.py` then merges the parallel fingers of that netlist into one device per group, keeping every extracted capacitor. Magic writes one transistor per finger (393 for the OTA), which made every whole-circuit bench about 2.9 times slower. The merged netlist is the one that signoff checks against the schematic and simulates. `layout/rules.py` measures LU.b and the wide-metal spacing rules on each drawn cell, and the `rules` bench of `signoff/core.toml` holds their violation counts at zero.

## Open items

`signoff/pending` lists every row that is not met or not built yet, with its reason and best figure. Every locked transistor row is met with the extracted core. Open are the rows of the behavioural model, the logic bench and its hardening, the drift bench, the datasheet, and the model and logic faults. The project's own open items are the noise aim of 135 uV at ff_hot, the settling miss at the fast, hot, low-supply crossing, the whole-circuit THD record at ss_cold against its aim of -74 dBc, and the unequal route capacitances of the drawn OTA.

## Repository

| Folder | Content |
|---|---|
| `circuit/` | one SPICE subcircuit per block, and the top level `filsa.spice` |
| `rtl/` | the calibration search and its d_cosim wrapper |
| `layout/` | the layout scripts of the drawn cells, the finger merge, the rule script and the picture script |
| `bench/` | sign-off benches; `bench/core/` the benches of the drawn cells; `bench/records/` the configurations of `make thd` and `make crossings`; `bench/blocks/` block decks for hand runs |
| `measure/` | measurement code that the benches call |
| `tests/` | pytest tests of the measurement and layout code; `tests/cases/` their inputs; `tests/faults/` planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | the design review table, the design notes, the records and the layout pictures |
