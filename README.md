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
| DONE | output | calibration done; rises on the 23rd clock edge after RSTN is released (two synchroniser edges and 21 logic cycles) |
| TLOAD | input | trim override, active high, with a 200 kohm pull-down; hold it high over at least two rising CLK edges. The code on TCODE lands on the third rising edge after TLOAD rises (the fifth after RSTN is released, if TLOAD is already high), any search ends and DONE rises. The code is then held until the next reset. |
| TCODE[5:0] | input | trim code to load, with 200 kohm pull-downs; hold it from TLOAD rising until two clock cycles after TLOAD falls |
| TREAD[5:0] | output | trim code in use, read back, including each trial code of a search |

## Results

Every figure below comes from one clean-clone run of `.ci/run` on commit c93ac7d (2026-12-25), which ended in SIGNOFF PASS for `signoff/core.toml` and SIGNOFF OPEN for `signoff/filsa.toml` after 25.6 minutes on 8 cores. The tables are the two runs' spec/table.md, copied as signoff wrote them. An earlier clean-clone run of commit 23b98cf, whose circuits and benches differ only by one printed figure of the power bench, gave the same figures. Later commits change documents and the list of open items, and simplify how the two-pass runner holds the logic, which gave the same noise figure at tt (127.498 uV).

In the whole-circuit table the OTA, the CMFB and the trim DAC are simulated from their extracted layout, and the capacitor array, the comparator, the clock generator and the bias block from their schematic, which is why signoff marks the rows "on the schematic". The calibration logic runs through d_cosim. Rows that are not measured belong to the behavioural model and the logic, which are not built yet, and stand on the list of open items.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise at gain 1, estimate from .noise plus sampled kT/C | at most 150 | 146.69 | uV | ff_hot | 121.88 | 146.69 | met on the schematic |
| Input-referred noise at gain 1, stretch goal | at most 110 | 146.69 | uV | ff_hot | 121.88 | 146.69 | missed on the schematic (stretch) |
| Output error 200 ns into amplification, gain 4, full-scale step | at most 122 | 85.562 | uV | ss_cold | 25.714 | 85.562 | met on the schematic |
| Input-referred offset after start-up calibration, magnitude | at most 1000 | 392.98 | uV | ff_hot sample 5 | 2.6431 | 392.98 | met on the schematic |
| Input-referred offset before trim, printed | no limit | -1481.6 | uV | tt sample 1 | -1739.7 | 879.53 | measured on the schematic (stretch) |
| Clock cycles from reset release to the done flag | at most 40 | 22.505 | cycles | ss_cold sample 1 | 22.505 | 22.505 | met on the schematic |
| Gain 1 error from nominal, magnitude | at most 1 | 0.056912 | % | ff_hot sample 5 | 0.017672 | 0.056912 | met on the schematic |
| Gain 2 error from nominal, magnitude | at most 1 | 0.096317 | % | ff_hot sample 9 | 0.016486 | 0.096317 | met on the schematic |
| Gain 4 error from nominal, magnitude | at most 1 | 0.1585 | % | ff_hot sample 10 | 0.028447 | 0.1585 | met on the schematic |
| Phase margin of the differential loop at gain 1 | at least 60 | 62.075 | deg | ff_hot | 62.075 | 75.745 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 87.349 | deg | ff_hot | 87.349 | 89.758 | met on the schematic |
| OTA and CMFB start from zero supply: output common mode within 10 mV of target | at most 10 | 4.8226 | us | ss_cold | 3.7461 | 4.8226 | met on the schematic |
| Supply power at 2 MS/s | at most 2 | 1.2522 | mW | tt | 1.2522 | 1.2522 | met on the schematic |
| Held output against gain times input, typical, whole circuit | at most 0.5 | 0.08069 | %FS | tt | 0.08069 | 0.08069 | met on the schematic |
| Held output against gain times input, every corner, whole circuit | at most 1 | 0.11689 | %FS | ff_hot | 0.071809 | 0.11689 | met on the schematic |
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
| Phase margin of the OTA's first-stage common-mode loop, amplify phase at gain 1 | at least 45 | 53.607 | deg | ff_hot | 53.607 | 59.863 | met on the schematic |
| Held output change with the sign of the previous sample, half an LSB of 12 bits on 1 V | at most 122 | 4.6635 | uV | ss_cold | 1.1228 | 4.6635 | met on the schematic |
| Third-harmonic share of the input switch's tracking error, 0.8 Vpp differential at 970.7 kHz | at most -76 | -76.178 | dBc | ss_cold | -117.49 | -76.178 | met on the schematic |

The drawn cells alone, extracted, with the project's own rule script:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA open-loop differential gain, least over VCMO plus or minus 0.25 V per side | at least 66 | 69.599 | dB | ff_hot | 69.599 | 75.58 | met |
| Output common mode against vcmo after settling, drawn CMFB, magnitude | at most 10 | 8.5386 | mV | ss_cold | 1.0614 | 8.5386 | met |
| Trim DAC step between adjacent codes against the mean step, drawn trim DAC, worst of 63 | at most 0.5 | 0.063708 | LSB | ss_cold | 0.0044848 | 0.063708 | met |
| N+ active outside NWell farther than 20 um from a substrate tie (LU.b), every drawn cell | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Metal1 space under 0.22 um beside a line wider than 0.3 um over a run above 1 um (M1.e), every drawn cell | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Metal1 space under 0.6 um beside a line wider than 10 um over a run above 10 um (M1.f), every drawn cell | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Metal2 to Metal5 space under 0.24 um beside a line wider than 0.39 um over a run above 1 um (Mn.e), every drawn cell | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Metal2 to Metal5 space under 0.6 um beside a line wider than 10 um over a run above 10 um (Mn.f), every drawn cell | at most 0 | 0 | violations | tt | 0 | 0 | met |
| TopMetal2 space under 5 um beside a line wider than 5 um over a run above 50 um (TM2.bR), every drawn cell | at most 0 | 0 | violations | tt | 0 | 0 | met |

## Getting started

You need the machine image with ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD, KLayout, OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`. The Python packages (numpy, scipy, pytest, klayout and cocotb) are installed by the make targets. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, builds the calibration logic and the drawn cells, and runs the whole circuit at typical: start-up, calibration, then a 16-step full-scale ramp at gains 1, 2 and 4, printing every held sample, and then the model on the same ramp |
| `make test` | installs and builds the same, runs the measurement and layout tests with pytest, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the system packages and calls `make test`. Three more targets are run by hand and are not part of CI:

| Command | What it does |
|---|---|
| `make thd` | the whole circuit on a coherent tone near Nyquist at tt and ss_cold |
| `make crossings` | each block's short benches at the crossings of the corner ranges |
| `make pictures` | redraws the layout pictures in `doc/` with `layout/picture.py` |
| `make figures RUN='...'` | redraws the datasheet's curves in `doc/` with `doc/figures.py` from the sign-off run in `build/signoff`, named by RUN |
| `make logic-bench`, `make flow` | the logic testbench and the hardening flow alone, outside signoff |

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

Every bench is a plain ngspice deck in `bench/` that includes the whole circuit, `circuit/filsa.spice`, ramps the supply from zero, feeds the clock through 100 ohm with 1 ns edges, the inputs through 50 ohm, and IBIAS from a current source with 10 Mohm and 1 pF. A Python script in `measure/` reads the waveforms that the deck writes and prints the figures. The drawn cells' own benches are in `bench/core/`.

The measured cost of each bench in the run above (up to 8 runs in parallel on 8 cores), each run's minutes taken from the times of the files in its run folder:

| Bench | Runs | Simulated | Minutes each | CPU minutes |
|---|---|---|---|---|
| calibration | 30 | supply ramp, 23 cycles to DONE, two offset samples, two levels at each gain, 16.3 us | 3.46 | 103.7 |
| agreement | 3 | start-up, calibration, 48 held samples, 37.8 us | 7.82 | 23.5 |
| startup | 3 | supply ramp and 22 cycles, 12 us | 2.28 | 6.8 |
| power | 3 | start-up and ten cycles of alternating input, 9.1 us | 1.92 | 5.8 |
| noise | 3 | transient 6.1 us, then .noise to 1 THz | 1.30 | 3.9 |
| settling | 3 | start-up, three samples, 4.5 us | 1.25 | 3.7 |
| stability | 3 | transient 6.1 us, then six AC sweeps | 0.78 | 2.3 |
| switch | 3 | DC and AC of the input switch | 0.02 | 0.1 |
| planted circuit fault | 3 | the settling bench with the fault | 1.06 | 3.2 |
| core benches | 9 | OTA gain, CMFB common mode and trim steps of the drawn cells | 0.18 | 1.6 |

The simulations total 154.6 CPU minutes. The whole run, with the builds, extraction, DRC, LVS and pytest, took 155.2 minutes of user CPU time and 25.6 minutes of wall-clock time on 8 cores, so a 2-core machine needs about 80 minutes. The power bench also prints o1p - o1n at the end of each track phase, at most 38.8 uV (ss_cold).

## Noise

The noise figure is an estimate, and the bench labels it so. ngspice has no periodic noise analysis and its devices are silent in a transient, so the bench adds two parts in power. The sampled part is the kT/C of the array, 2 kT (Cs + Cf + Cp) / Cs^2, with the unit capacitor measured at the corner and Cp = 0.75 pF taken from the noise budget. The amplify-phase part comes from .noise, integrated from 1 kHz, at the output as the SAR samples it (a noiseless 50 ohm and 2 pF probe, 1.6 GHz).

Cs was sized first, from the sampled term at 125 C with bcs capacitors. In the run above the sampled kT/C at ff_hot is 66.0 uV, which takes 19 percent of the power of the 150 uV budget (45.4 uV and 9 percent at ss_cold). The amplify phase takes 131.0 uV at ff_hot, and the total is 146.7 uV against the specification's 150 uV.

The amplify phase has nodes that only capacitors and gates reach (X and the CMFB node), so the noise and stability benches run ngspice twice. A transient ends in a long amplify phase and writes every node voltage. The second run holds those nodes through 1 GH inductors at their transient values, X against its output and the CMFB node against the output common mode, replaces the calibration logic with sources at the levels that the transient left on its outputs, starts the operating point from the transient's node voltages, and runs .noise or the loop-gain sweeps. Both passes print their trim code, and a run fails when the codes differ or when its operating point differs from the transient by more than 5 mV. The stability bench also opens the OTA's first-stage common-mode loop at the load gates, in its own copy of the OTA netlist.

## Drawn core

`layout/core.py` draws the OTA, the CMFB and the trim DAC with the kit's PCells, one cell per script in `layout/`, into `build/gds`. Each script reads its device sizes from the cell's file in `circuit/`, so a resize needs no edit of the layout. The OTA's input pair is a two-row common-centroid array (ABBA over BAAB) with a dummy at each row end, the other pairs are interleaved, and Cc, Rz and the common-mode sense parts are mirrored about the axis. The trim DAC's 63 unit sources form a common-centroid array with a ring of dummies.

| Cell | Area | Picture |
|---|---|---|
| ota | 33,674 um2 (133.9 x 251.4 um) | `doc/ota_layout.png` |
| cmfb | 2,805 um2 | `doc/cmfb_layout.png` |
| trim_dac | 4,598 um2 | `doc/trim_dac_layout.png` |

The areas are the figures of the `signoff/core.toml` run of the results above. The pictures are generated by `make pictures` (`layout/picture.py`) from the same GDS.

The build extracts each cell with `signoff extract` (Magic), and `layout/merge.py` then merges the parallel fingers of that netlist into one device per group, keeping every extracted capacitor. Magic writes one transistor per finger (393 for the OTA), which made the start-up bench at tt 2.9 times slower (638 s against 223 s with the fingers merged, and the same figure). The merged netlist is the one that signoff checks against the schematic and simulates in both configurations. `layout/rules.py` measures LU.b and the wide-metal spacing rules on each drawn cell, and the `rules` bench of `signoff/core.toml` holds their violation counts at zero.

## Open items

`signoff/pending` lists every row that is not met or not built yet, with its reason and best figure. Every row of the specification is built, and every binding row is met with the extracted core. The project's own open items are three cases that analysis and at least three recorded attempts each show out of reach with this design: the plan's noise aim of 135 uV at ff_hot, the settling at the crossing of fast transistors, 125 C and 1.14 V with wcs passives, and the OTA's gain at the same crossing. Each is described in the design notes.

## Repository

| Folder | Content |
|---|---|
| `circuit/` | one SPICE subcircuit per block, and the top level `filsa.spice` |
| `rtl/` | the calibration search and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model and the calibration's offset loop |
| `flow/` | the hardening script of the calibration logic, its flow settings and its figure reader |
| `layout/` | the layout scripts of the drawn cells, the finger merge, the rule script and the picture script |
| `bench/` | sign-off benches; `bench/core/` the benches of the drawn cells; `bench/model/` the block decks of the model's parameters; `bench/logic/` the logic testbench and reset test; `bench/records/` the configurations of `make thd` and `make crossings`; `bench/blocks/` block decks for hand runs |
| `measure/` | measurement code that the benches call |
| `tests/` | pytest tests of the measurement and layout code; `tests/cases/` their inputs; `tests/faults/` planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | the datasheet, the design review table, the design notes, the records, the curves and their script, and the layout pictures |
