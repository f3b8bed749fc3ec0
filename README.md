# Filsa

Filsa is a fully differential switched-capacitor sample-and-hold with gains of 1, 2 and 4 on IHP SG13G2. It drives the 12-bit SAR converter of a data-acquisition chip at 2 MS/s, with 2 pF per side in place of the SAR's array, and calibrates its own offset after every reset. The input is sampled on a fixed 6 pF per side, sized once from the sqrt(kT/C) budget at 125 C, and each gain is made by switching feedback capacitance, so the sampled noise does not change with the gain. A 6-bit trim DAC in the OTA's first stage is set by a successive-approximation search that runs on the sample clock after reset release. The OTA's Miller capacitance is split into segments that the gain select switches (11.5, 7.5 and 4.6 pF at gains 1, 2 and 4), with a zero resistor in each segment, and its second stage is biased at constant gm from the same polysilicon resistor, so the zero follows the second stage over process, supply and temperature.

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

CLK high is the track phase and CLK low the amplify phase. The top-plate switches open first, on an early phase, so the sampling instant does not depend on the input. The gain select also switches the OTA's Cc segments and, at gains 1 and 2, a 3 pF load on each output. The input transmission gates are 1300/1300 um, and the wells of their PMOS follow the input while tracking and return to VDD in the amplify phase. The devices that pull a well to VDD sit in a well of their own on VDD, so no junction at a supply lies inside a well that follows the input, and at the end of the track phase an input pin draws only leakage. Every track phase also draws the charge of Cs from the pin. In the amplify phase the bottom plates of Cs are shorted and held at a half-supply tap of the array's own, so X cannot follow the output common mode. The output and the OTA's first stage are reset in every track phase. During calibration the inputs are disconnected, the OTA integrates its own offset for 250 ns while CLK is high, and the comparator decides at the falling edge.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.14 to 1.26 V |
| INP, INN | input | differential input, common mode 0.6 V, full scale plus or minus 0.5 V divided by the gain; leakage at most 0.13 uA at the end of the track phase (ss_cold), and each track phase also draws the charge of Cs from the pin |
| OUTP, OUTN | output | common mode VDD/2, each side VDD/2 plus or minus 0.25 V at full scale, 2 pF load per side |
| CLK | input | 2 MHz sample clock, 50 percent duty; high is the track phase |
| RSTN | input | active low; its release starts the calibration |
| GAIN0, GAIN1 | input | gain select, 00 gain 1, 01 gain 2, 10 gain 4, 11 reserved for gain 8; change them only in a track phase, and discard the sample of that cycle |
| IBIAS | input | 10 uA bias current, sunk to VSS by the bench |
| DONE | output | calibration done; rises on the 23rd clock edge after RSTN is released (two synchroniser edges and 21 logic cycles) |
| TLOAD | input | trim override, active high, with a 210 kohm pull-down; hold it high over at least two rising CLK edges. The code on TCODE lands on the third rising edge after TLOAD rises (the fifth after RSTN is released, if TLOAD is already high), any search ends and DONE rises. The code is then held until the next reset. |
| TCODE[5:0] | input | trim code to load, with 210 kohm pull-downs; hold it from TLOAD rising until two clock cycles after TLOAD falls |
| TREAD[5:0] | output | trim code in use, read back, including each trial code of a search |

## Results

Every figure below comes from one clean-clone run of `.ci/run` on commit 5c46a51 (2026-12-26), which ended in SIGNOFF PASS for both `signoff/core.toml` and `signoff/filsa.toml` after 24.4 minutes of wall-clock time on 8 cores, with 294 pytest tests passed. The tables are the two runs' spec/table.md, copied as signoff wrote them. Later commits change only documents (this README, the datasheet, its curves and the OTA's layout picture, the design notes, the review table, the records and the notes of the block benches), the wording of one open item in `signoff/pending`, and one comment in `circuit/filsa.spice`. A second clean-clone run on commit 9781ba4, which has those documents and that wording, gave the same two tables to the last digit and SIGNOFF PASS for both configurations in 27.3 minutes on 8 cores, with 179.2 CPU minutes of benches, faults and core benches.

In the whole-circuit table the OTA, the CMFB and the trim DAC are simulated from their extracted layout, and the capacitor array, the comparator, the clock generator and the bias block from their schematic, which is why signoff marks the rows "on the schematic". The calibration logic runs through d_cosim. The THD, SNDR and agreement rows come from the real-number model, parameterised from block runs on the extracted core at each corner. The logic rows come from Icarus and the slack and route rows from the stock OpenROAD flow. The noise at gains 2 and 4 is printed and gates nothing, because at ff_hot most of it lies far below the sample rate (Design notes, "Noise at gains 2 and 4"). `doc/datasheet.md` sets every row out with its source.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise at gain 1, estimate from .noise plus sampled kT/C | at most 150 | 117.43 | uV | ff_hot | 85.962 | 117.43 | met on the schematic |
| Input-referred noise at gain 1, stretch goal | at most 110 | 117.43 | uV | ff_hot | 85.962 | 117.43 | missed on the schematic (stretch) |
| Output error 200 ns into amplification, gain 4, full-scale step | at most 122 | 38.038 | uV | ff_hot | 13.572 | 38.038 | met on the schematic |
| Input-referred offset after start-up calibration, magnitude | at most 1000 | 407.07 | uV | ff_hot sample 5 | 12.8 | 407.07 | met on the schematic |
| Input-referred offset before trim, printed | no limit | -1501.3 | uV | tt sample 1 | -1761.9 | 1204.5 | measured on the schematic (stretch) |
| Clock cycles from reset release to the done flag | at most 40 | 22.505 | cycles | ss_cold sample 1 | 22.505 | 22.505 | met on the schematic |
| Gain 1 error from nominal, magnitude | at most 1 | 0.079015 | % | ff_hot sample 4 | 0.0014745 | 0.079015 | met on the schematic |
| Gain 2 error from nominal, magnitude | at most 1 | 0.12232 | % | ff_hot sample 4 | 0.015943 | 0.12232 | met on the schematic |
| Gain 4 error from nominal, magnitude | at most 1 | 0.2064 | % | ff_hot sample 9 | 0.034549 | 0.2064 | met on the schematic |
| Phase margin of the differential loop at gain 1 | at least 60 | 71.707 | deg | ff_hot | 71.707 | 75.853 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 90.361 | deg | ff_hot | 90.361 | 92.259 | met on the schematic |
| OTA and CMFB start from zero supply: output common mode within 10 mV of target | at most 10 | 6.7895 | us | ss_cold | 5.0013 | 6.7895 | met on the schematic |
| Supply power at 2 MS/s | at most 2 | 1.1986 | mW | tt | 1.1986 | 1.1986 | met on the schematic |
| Held output against gain times input, typical, whole circuit | at most 0.5 | 0.086387 | %FS | tt | 0.086387 | 0.086387 | met on the schematic |
| Held output against gain times input, every corner, whole circuit | at most 1 | 0.12127 | %FS | ff_hot | 0.077184 | 0.12127 | met on the schematic |
| THD at gain 1, 0.8 Vpp differential, coherent tone at 970.7 kHz (model) | at most -70 | -76.082 | dBc | ss_cold | -97.97 | -76.082 | met on the schematic |
| THD at gain 1, stretch goal (model) | at most -76 | -76.082 | dBc | ss_cold | -97.97 | -76.082 | met on the schematic (stretch) |
| SNDR at gain 1, recorded (model) | no limit | 69.095 | dB | tt | 67.516 | 69.312 | measured on the schematic (stretch) |
| Model against transistors on a 16-step ramp, largest difference | at most 0.05 | 0.01727 | %FS | ff_hot | 0.0032127 | 0.01727 | met on the schematic |
| Residual offset, calibrated at 27 C, moved to -40 C | no limit | -111.81 | uV | tt sample 1 | -111.81 | 312.51 | measured on the schematic (stretch) |
| Residual offset, calibrated at 27 C, moved to 125 C | no limit | 471.39 | uV | tt sample 1 | -19.216 | 711.07 | measured on the schematic (stretch) |
| Self-checking cocotb bench against the model, failed checks | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack, slow corner | at least 0 | 198.29 | ns | tt | 198.29 | 198.29 | met |
| Worst hold slack, slow corner | at least 0 | 0.487 | ns | tt | 0.487 | 0.487 | met |
| Worst setup slack, fast corner | at least 0 | 198.73 | ns | tt | 198.73 | 198.73 | met |
| Worst hold slack, fast corner | at least 0 | 0.198 | ns | tt | 0.198 | 0.198 | met |
| Detailed-route violations of the hardened logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Phase margin of the OTA's first-stage common-mode loop, amplify phase at gain 1 | at least 45 | 63.954 | deg | ff_hot | 63.954 | 71.723 | met on the schematic |
| Output error 200 ns into amplification, gain 1, full-scale step | at most 122 | 41.067 | uV | ff_hot | 31.579 | 41.067 | met on the schematic |
| Output error 200 ns into amplification, gain 4, full-scale step, slow transistors at 1.14 V and 125 C with wcs passives | at most 122 | 30.813 | uV | ss_cold temp=125 | 30.813 | 30.813 | met on the schematic |
| Output error 200 ns into amplification, gain 2, full-scale step | at most 122 | 31.911 | uV | ff_hot | 12.064 | 31.911 | met on the schematic |
| Phase margin of the differential loop at gain 2 | at least 60 | 78.776 | deg | ff_hot | 78.776 | 86.16 | met on the schematic |
| Phase margin of the differential loop at gain 4 | at least 60 | 89.475 | deg | ff_hot | 89.475 | 101.1 | met on the schematic |
| Input-referred noise at gain 2, estimate from .noise plus sampled kT/C, printed | no limit | 73.862 | uV | tt | 64.169 | 141.99 | measured on the schematic (stretch) |
| Input-referred noise at gain 4, estimate from .noise plus sampled kT/C, printed | no limit | 65.73 | uV | tt | 56.83 | 155.25 | measured on the schematic (stretch) |
| Input-referred noise at gain 1, estimate, the design's aim below the specification's 150 uV | at most 120 | 117.43 | uV | ff_hot | 85.962 | 117.43 | met on the schematic |
| Supply power at 2 MS/s, the design's aim below the specification's 2 mW | at most 1.5 | 1.1986 | mW | tt | 1.1986 | 1.1986 | met on the schematic |
| Second-stage constant-gm bias within 5 mV of its final level after a start from zero supply | at most 10 | 2.2329 | us | ss_cold | 1.1348 | 2.2329 | met on the schematic |
| Held output change with the sign of the previous sample, half an LSB of 12 bits on 1 V | at most 122 | 1.3396 | uV | ff_hot | 0.8197 | 1.3396 | met on the schematic |
| Third-harmonic share of the input switch's tracking error, 0.8 Vpp differential at 970.7 kHz | at most -76 | -76.919 | dBc | ss_cold | -99.414 | -76.919 | met on the schematic |
| Current into an input pin held at 0.35 or 0.85 V, mean of the last 50 ns of the track phase, magnitude | at most 1 | 0.13037 | uA | ss_cold | 0.093663 | 0.13037 | met on the schematic |
| Input switch well against its input pin at the end of the track phase, magnitude | at most 20 | 0.021608 | mV | ff_hot | 3.9878e-06 | 0.021608 | met on the schematic |

The drawn cells alone, extracted, with the project's own rule script:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA open-loop differential gain, least over VCMO plus or minus 0.25 V per side | at least 66 | 69.655 | dB | ff_hot | 69.655 | 77.07 | met |
| Output common mode against vcmo after settling, drawn CMFB, magnitude | at most 10 | 6.7868 | mV | ss_cold | 2.5276 | 6.7868 | met |
| Trim DAC step between adjacent codes against the mean step, drawn trim DAC, worst of 63 | at most 0.5 | 0.0096593 | LSB | ss_cold | 0.0029265 | 0.0096593 | met |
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

`.ci/run` installs the system packages and calls `make test`. More targets are run by hand and are not part of CI:

| Command | What it does |
|---|---|
| `make thd` | the whole circuit on a coherent tone near Nyquist at tt, ss_cold, ff_hot and the three crossings, each beside the model's THD at the same corner |
| `make crossings` | each block's short benches at the crossings of the corner ranges |
| `make pictures` | redraws the layout pictures in `doc/` with `layout/picture.py` |
| `make figures RUN='...'` | redraws the datasheet's curves in `doc/` with `doc/figures.py` from the sign-off run in `build/signoff`, named by RUN |
| `make logic-bench`, `make flow` | the logic testbench and the hardening flow alone, outside signoff |

## Sign-off

`signoff` is a tool that the project needs. It is installed on the machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/filsa.toml` | models | every row of the specification, from `signoff/filsa.limits.toml`, a locked copy that is never edited here: the whole circuit's rows, the model's THD, SNDR and agreement, the drift, the logic's testbench and reset test and its hardening, and the project's own rows (settling at gains 1 and 2, settling at gain 4 with slow transistors at 1.14 V and 125 C and wcs passives, the differential margin at gains 2 and 4, the noise and power aims, the start of the second stage's constant-gm bias, memory, the input switch's third harmonic, the first-stage common-mode margin, the input current and the input well, and the noise at gains 2 and 4, printed). Four planted faults (a CMFB reference on the wrong tap, an input gate's PMOS on the wrong phase, a well-hold PMOS with its bulk on the switched well, the search's keep decision inverted) must each fail their row |
| `signoff/core.toml` | analog | DRC, LVS and extraction of the drawn OTA, CMFB and trim DAC, one row on each block alone, and the project's own measure of LU.b and the wide-metal spacing rules; a planted missing via in the CMFB must fail LVS |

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

Most benches are plain ngspice decks in `bench/` that include the whole circuit, `circuit/filsa.spice`, ramp the supply from zero, feed the clock through 100 ohm with 1 ns edges, the inputs through 50 ohm, and IBIAS from a current source with 10 Mohm and 1 pF. That board, `bench/board.spice`, also sets ngspice's charge tolerance to 5e-14, five times its default, for about a fifth fewer Newton iterations (Design notes, "Time steps for CI time"). A Python script in `measure/` reads the waveforms that the deck writes and prints the figures. The noise, stability, drift, model and agreement benches are commands in `measure/` that write their own decks around the cells that signoff supplies. The model bench simulates block decks (`bench/model/`) and then the real-number model in Icarus. The logic bench (`bench/logic/`) runs cocotb and Icarus, and the flow bench runs `flow/harden.sh`. The drawn cells' own benches are in `bench/core/`. Every whole-circuit deck except the THD record sets `xtrtol` back to ngspice's default trtol of 7, which ngspice lowers to 1 whenever XSPICE devices are present. The only XSPICE devices are the logic's bridges and d_cosim, which hold no charge, and the change halved the time points while the held outputs moved by a few microvolts at most (calibration at tt and ss_cold, drift, agreement, start-up, power and settling at tt, each against the same run with trtol 1).

The measured cost of each bench in the run above (one run on each of the 8 cores, `make signoff`), each run's minutes taken from the times of the files in its run folder:

| Bench | Runs | Simulated | Minutes each | CPU minutes |
|---|---|---|---|---|
| calibration | 30 | supply ramp, 23 cycles to DONE, two offset samples, two levels at each gain, 16.3 us | 2.63 | 78.9 |
| drift | 5 | calibration at 27 C to DONE, 12.6 us, then the code held at -40 C and at 125 C, 7.3 us each | 3.69 | 18.4 |
| agreement | 3 | start-up, calibration, 48 held samples, 37.8 us, then the model's block runs and the model on the same ramp | 5.96 | 17.9 |
| settling | 4 | start-up and three samples, each with an amplify phase of 750 ns, 10.75 us; the fourth run is ss_cold moved to 125 C | 1.99 | 8.0 |
| startup | 3 | supply ramp and 22 cycles, 12 us | 1.77 | 5.3 |
| noise | 3 | one transient of 10.1 us through a held amplify phase at gains 1, 2 and 4 in turn, then at each gain .noise to 1 THz and the held track phase for Cp, and at gain 1 .noise twice more with each OTA stage noiseless | 1.68 | 5.1 |
| power | 3 | start-up and ten cycles of alternating input, 9.1 us | 1.69 | 5.1 |
| input_current | 3 | supply ramp, start-up and both ends of the input range on each pin, 8.1 us | 1.31 | 3.9 |
| stability | 3 | one transient of 10.1 us through a held amplify phase at gains 1, 2 and 4 in turn, then six AC sweeps at each gain | 1.05 | 3.2 |
| model | 3 | switch, amplifier and step block decks, the model on 1024 samples twice | 0.45 | 1.4 |
| flow | 1 | the stock OpenROAD flow on the calibration logic (not a simulation) | 1.40 | 1.4 |
| switch | 3 | DC and AC of the input switch from its source at 21 levels | 0.04 | 0.1 |
| logic | 1 | cocotb testbench and reset test in Icarus | 0.02 | 0.0 |
| planted faults | 10 | the settling, model and input-current benches at three corners each, the logic bench once | 1.07 | 10.7 |
| core benches | 10 | OTA gain, CMFB common mode and trim steps of the drawn cells, and the rule script | 0.21 | 2.1 |

The benches total 161.3 CPU minutes, 159.9 without the flow. The whole run, with the builds, extraction, DRC, LVS and pytest, took 24.4 minutes of wall-clock time on 8 cores, so a 2-core machine needs about 85 minutes. The machine's own speed moves these figures: the clean-clone run of commit f10d67d, whose noise and stability benches still ran a transient for each gain, took 223.8 CPU minutes and 35.4 minutes, and in the same hour eight calibration decks of the run of commit 2679f62, run again unchanged, took a quarter longer than they had in that run (Design notes, "Time steps for CI time"). The power bench also prints o1p - o1n at the end of each track phase, at most 17.3 uV (ss_cold).

## Noise

The noise figure is an estimate, and the bench labels it so. ngspice has no periodic noise analysis and its devices are silent in a transient, so the bench adds two parts in power. The sampled part is the kT/C of the array, 2 kT (Cs + Cf + Cp) / Cs^2, with the unit capacitor and Cp measured at the corner in the state whose charge is sampled: a third pass holds the track phase, where X sits at VCMI through the top-plate switches, and reads the capacitance at X at 1 MHz with a differential probe. The bench prints Cp as cp_ff. The amplify-phase part comes from .noise, integrated from 1 kHz, at the output as the SAR samples it (a noiseless 50 ohm and 2 pF probe, 1.6 GHz).

Cs was sized first, from the sampled term at 125 C with bcs capacitors. In the run above the sampled kT/C at ff_hot is 66.1 uV with Cp at 800 fF, which takes 19 percent of the power of the 150 uV budget (45.8 uV and 9 percent at ss_cold, where Cp reads 954 fF). The amplify phase takes 97.0 uV at ff_hot, and the total is 117.4 uV against the specification's 150 uV and the design's aim of 120 uV. The bench splits the amplify phase by running .noise again with each OTA stage on noiseless copies of the kit's cells (the PSP noise parameters and the r3_cmc noise switch at zero, copied into the run folder): at ff_hot the first stage gives 66.4 uV, the second stage with the Cc segments' switches and zero resistors 66.8 uV, and the rest (switches, CMFB, bias) 23.6 uV. With one Cc of 5.6 pF for every gain the same bench read 146.7 uV, with 93.8 and 85.6 uV from the two stages (clean-clone CI run of commit 3fab76f).

The bench runs at gains 2 and 4 as well, where Cf and the feedback factor are smaller. At tt it reads 73.9 and 65.7 uV at the input. At ff_hot it reads 142.0 and 155.3 uV, most of it between 1 and 100 kHz, far below the sample rate, where the held amplify phase of .noise has no reset (Design notes, "Noise at gains 2 and 4"). These two figures are printed and gate nothing.

The amplify phase has nodes that only capacitors and gates reach (X and the CMFB node), so the noise and stability benches run ngspice twice. One transient holds a long amplify phase at gains 1, 2 and 4 in turn, with two track phases at the next gain between them, and writes every node voltage at the end of each. The second run holds those nodes through 1 GH inductors at their transient values, X against its output and the CMFB node against the output common mode, replaces the calibration logic with sources at the levels that the transient left on its outputs, starts the operating point from the transient's node voltages, and runs .noise or the loop-gain sweeps. Both passes print their trim code, and a run fails when the codes differ, when its operating point differs from the transient by more than 5 mV, or when a kept state is not an amplify phase with the gain pins at its setting. The stability bench also opens the OTA's first-stage common-mode loop at the load gates, in its own copy of the OTA netlist.

## Drawn core

`layout/core.py` draws the OTA, the CMFB and the trim DAC with the kit's PCells, one cell per script in `layout/`, into `build/gds`. Each script reads its device sizes from the cell's file in `circuit/`, so a resize needs no edit of the layout. The OTA's input pair is a two-row common-centroid array (ABBA over BAAB) with a dummy at each row end, the other pairs are interleaved, and the Rz segments, the load capacitors and the common-mode sense parts are mirrored about the axis in the bottom row. The Cc segments and the 1 pF decoupling capacitors hang beside the device rows in mirrored pairs, and the constant-gm bias cell has a row of its own. The trim DAC's 63 unit sources form a common-centroid array with a ring of dummies.

| Cell | Area | Picture |
|---|---|---|
| ota | 72,514 um2 (273.7 x 264.9 um) | `doc/ota_layout.png` |
| cmfb | 3,172 um2 (91.4 x 34.7 um) | `doc/cmfb_layout.png` |
| trim_dac | 4,598 um2 | `doc/trim_dac_layout.png` |

The areas are the figures of the `signoff/core.toml` run of the results above. The pictures are generated by `make pictures` (`layout/picture.py`) from the same GDS.

The build extracts each cell with `signoff extract` (Magic), and `layout/merge.py` then merges the parallel fingers of that netlist into one device per group, keeping every extracted capacitor. Magic writes one transistor per finger (393 for the OTA of one Cc), which made the start-up bench at tt 2.9 times slower (638 s against 223 s with the fingers merged, and the same figure). The merged netlist is the one that signoff checks against the schematic and simulates in both configurations. `layout/rules.py` measures LU.b and the wide-metal spacing rules on each drawn cell, and the `rules` bench of `signoff/core.toml` holds their violation counts at zero.

## Open items

`signoff/pending` lists every row that is not met or not built yet, with its reason and best figure. Every acceptance row of the specification is built, and every binding row is met with the extracted core. The specification's later gain-8 setting with a bootstrapped input switch is not built yet and is listed. The project's own open items are two. The model's THD at ss_cold_bcs reads 2.1 dB above the whole circuit against the 2 dB agreement that `make thd` holds wherever the whole circuit reads above -90 dBc (two recorded attempts; Records, "Whole-circuit THD"), and `make thd` has not been run again since the compensation was split into segments. At fast transistors, 1.14 V and 125 C with bcs passives, a crossing of the specification's ranges outside the sign-off corners, the gain-1 and gain-2 steps read 136.1 and 146.5 uV at 200 ns against 122 uV (Records, "Crossings").

`make crossings` meets every row at the three crossings of transistors against passives, the settling at every gain and the OTA's gain among them. Its settling sweep over 1.14 and 1.26 V and -40 and 125 C, at tt, ss and ff transistors with their own passives, holds the gain-4 step within 122 uV at every crossing against a line fitted to the held output from 400 to 700 ns, at most 35.3 uV. At fast transistors, 1.14 V and 125 C the held output droops by 0.73 mV/us with wcs passives and 0.84 mV/us with bcs passives, so against its value 400 ns into the phase, as the settling rows read it, the gain-4 step reads 118.6 and 210.6 uV there. The droop has not been traced, and it is listed with the gain-1 and gain-2 steps.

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
