# Design notes

Each note records a design failure met while building Filsa, its cause and its fix. Figures name the deck and corner that gave them.

## Whole-circuit transient too slow for CI

The first whole-circuit run simulated 4 us in 191 s at tt (`bench/ramp.spice`, 15,578 time points, a median step of 8.5 ps). Almost every step fell in the first 20 ns after a clock edge. The cause was the non-overlap generator, whose delay was a chain of eight `sg13g2_dlygate4sd3_1` cells in each feedback path, with `reltol=1e-4`. Every edge rippled through some thirty fast gate transitions in sequence.

The delay chains were replaced by one RC delay each (rppd into a 100 fF cap_cmim between two inverters), and the decks use ngspice's default `reltol` with gear integration. The held outputs at 2.74, 3.24 and 3.74 us agreed with the `reltol=1e-4` run to 0.1 uV, and the same 4 us then took 96 s before the RC change.

## Non-overlap gap below 2 ns

With two delay cells in each feedback path the phi1-to-phi2 gap was 0.88 ns at ff_hot and the phi1e lead 0.46 ns. The RC delays give a gap of 2.97 ns and a lead of 1.49 ns at ff_hot, and 4.85 ns and 2.51 ns at ss_cold (clock generator alone, 2 MHz clock through 100 ohm, switch loads as estimated).

## Holds in the AC and noise benches

The AC and noise benches hold the capacitor-only nodes of the amplify phase through inductors. Four attempts failed before the benches worked.

1. With 1 GH holds in the transient, ngspice stopped at its first step ("timestep too small", trouble with node ibias).
2. With 1 MH holds the transient ran, but the input sources stood at 0.6 V while the supply was zero, so the PMOS of each input switch conducted into a bottom plate that its hold tied to 0 V, and 2.35 mA stayed in the inductor for the whole run.
3. Holding X and the CMFB node at absolute values left both loops open at DC. Newton, gmin and source stepping all failed at full supply, from scratch and from nodesets on the 21 main nodes.
4. ngspice's transient operating point (optran) converged, but a 3 us transient treats a large inductor as open, so the holds did nothing and the outputs fell by 441 mV.

The benches now run ngspice twice (`measure/twopass.py`). The first run is a plain transient that ends in a 1 us amplify phase and writes every node voltage. The second run holds X against its output and the CMFB node against the output common mode, both through 1 GH, sets a nodeset on every node from the first run, and takes the operating point, which then converges in about a second. The operating point differs from the transient by 5 uV at tt in the stability bench. An ideal source senses the output common mode, because the leakage of the CMFB's off switches moved a resistive sense by 160 mV.

## Noise tail above the sampling bandwidth

Taken at the outputs, the noise density still held 4 percent of its power in the decade below 100 GHz, from the 55 mohm series resistance of each load cap_cmim. Across the load capacitance the tail still fell only as f^-0.8 up to 10 THz (17 percent of the power above 1 GHz at tt), from switch and plate resistances, so the integrator refused both sweeps as truncated. The noise is now taken as the SAR samples it, through a noiseless 50 ohm and 2 pF probe (1.6 GHz) driven by an ideal copy of the voltage across each load capacitance.

## Settling figure read against a drooping output

At ff_hot the first settling run gave 132 uV against 122 uV (`bench/settling.spice`). The output had settled to 498.275 mV by 150 ns and then fell by about 34 uV every 200 ns through junction leakage at 125 C, and the bench took its final value 1.2 us into the phase. The error was the droop, not the settling. The final value is now read 400 ns into the phase, more than 20 time constants of the loop, which gives 5.5 uV from the same waveform.

## OTA gain with plain NMOS loads

With plain NMOS loads the first stage gave A0 = 71.6 dB at tt (`bench/blocks/ota_open_loop.spice`), because gm/gds of the kit's NMOS is only 30 to 40. An NMOS cascode over mirror-biased loads then failed at ff_hot (A0 63.6 dB, GBW 37.6 MHz, output common mode 13.6 mV low), since the NMOS threshold falls to about 0.09 V at 125 C and left no headroom under the first-stage outputs. The first stage now has PMOS cascodes, long-channel loads whose gates are driven by a small common-mode amplifier against a replica of the second stage, and a bleed at the pair drains biased from a tail replica. A0 is 74.5, 75.8 and 69.4 dB at tt, ss_cold and ff_hot.

## Output common mode off by 38 mV at ff_hot

Unequal finger widths between the tail, its replica and the bleed, and a bleed current that drifted against the tail, moved the first-stage common-mode amplifier off balance. Every mirror now uses the same finger width, and the bleed is biased from the tail replica. The output common mode is within 3.5 mV of VCMO at every corner in the block deck.

## Trim DAC switches starved at ss_cold

NMOS-only steering switches lost their overdrive through body effect at ss_cold, starved the current sources and loaded the first-stage outputs, which pulled A0 to 66 dB. The steering switches are transmission gates.

## CMFB too slow from zero supply

With the refresh capacitors equal to the sense capacitors the common-mode loop settled with a time constant of about 0.8 us. The refresh capacitors are three times the sense capacitors (750 fF against 250 fF), and the start-up bench reaches the 10 mV band at 3.9 us at tt.

## First-stage common-mode loop margin

A slow pole at the load gates left the first-stage common-mode loop with 35 degrees at ff_hot. Smaller loads and a 20 uA amplifier tail raised it to 54 degrees (injection at the load gates, block deck run outside the project).

## Comparator hysteresis and offset

The hold latch first sat directly on the StrongARM nodes, and its state-dependent input capacitance loaded the two sides unequally, giving 11.6 mV of hysteresis. Two inverters on each side now isolate it. The first preamplifier (20/2 um pair, 40 kohm loads) ran in moderate inversion with a gain of 2, and the offset sigma was near 2 mV. An 80/1 um pair with 100 kohm loads gives a gain of 9.2 at tt, and the offset sigma is 0.81 mV over 20 seeds (`bench/blocks/comparator.spice`). At ff_hot both latch nodes dip to about 0.55 V before they split, which fired mid-rail buffers on both sides, so the first buffers switch low, at 0.38 V at ff_hot and 0.51 V at ss_cold, against 0.64 and 0.57 V for a unit inverter. With en low the operating point left the hold latch metastable and drawing 40 uA, so en also forces the second NAND.

## OTA noise above its share of the budget

The block noise deck gave 130, 124 and 148 uV input-referred for the OTA alone at tt, ss_cold and ff_hot, against about 105 uV left beside the sampled kT/C at ff_hot. The largest parts at ff_hot are the input pair, the second-stage PMOS sources, Rz and the second-stage NMOS, and the kit's models give about 1.5 times the excess noise that the plan assumed. A larger Cc (7.95 pF) with a 480 uA tail brought the OTA to 134 uV, but GBW fell to 55.8 MHz at tt and the gain-1 phase margin to 49 degrees at ss_cold, so that sizing was not kept. The noise row stays open in signoff/pending.

## Output reset too weak at ss_cold

The first full run at ss_cold gave offsets of up to 5.8 mV after calibration, gain errors of 3.9 to 6.8 percent and a memory error of 60 mV (10 mismatch samples, `bench/calibration.spice`, `bench/gain.spice`, `bench/power.spice`). The trim search itself had nulled the OTA as the comparator saw it. The output reset was a 10/20 um transmission gate, a few kohm at mid-rail at ss_cold. In the track phase the second stage's mismatch current flowed through it, and the voltage it left between the outputs was stored on Cf with the sample and added to the held output (3.5 mV in sample 1). In calibration that voltage is absent, so the search could not see it. The switch is now 200/400 um, near 120 ohm, and the same ten samples at ss_cold give 93 to 389 uV after calibration.

## Timestep too small in one calibration sample

One of the 30 calibration runs (ff_hot, sample 10) stopped at 12.0 us, a comparator decision, with "timestep too small" under gear integration and the default tolerances. The same run completed with trapezoidal integration, so every transient bench uses it.

## CMFB loop at ss_cold

The stability bench (`bench/stability.spice`) gave the common-mode loop 28.4 degrees at ss_cold, with a low-frequency loop gain of +8.9 dB at -175 degrees, so the loop at the CMFB node was positive feedback there. In the amplify phase the bottom plates of Cs float, so X follows the output common mode (0.93 of it at gain 1). The OTA tail sat at the edge of triode at ss_cold (0.193 V across it against a saturation voltage of 0.195 V, 269 uS of output conductance). A rise of X therefore cut the tail current, the bleed at the pair drains stayed fixed, and the whole change reached the loads. The first-stage common-mode amplifier can only hold that to about 0.18 V per volt of X, and the second stage multiplies it by about 30. This inner loop from the outputs through X and the first stage was positive with a gain of 5.0 at ss_cold, 1.6 at tt and 0.9 at ff_hot (hand runs of the bench's amplify-phase deck with the OTA's vcmfb input held). With X held at AC ground the CMFB loop alone had about 13 dB and 86 to 92 degrees at every corner.

Two changes in the OTA were tried before the fix was kept.

| Change | Inner loop gain (ss_cold, tt, ff_hot) | CM margin at ss_cold |
|---|---|---|
| none | 5.0, 1.6, 0.93 | 28 degrees |
| bleed replica gates on the inputs | 1.9, 0.61, 0.38 | 59 degrees, loop gain peaking near 56 dB at -95 degrees |
| the above, and a 2 um tail at half density | 0.82, 0.36, 0.28 | 78 degrees |

The fix has two parts. The bleed replica takes its gates from the OTA inputs, so the bleed follows the tail when X moves and only the load share of the change is left. The tail is 2 um long and runs at half the reference density from its own diode (xtbd, fed 10 uA from vrep), which keeps it 40 mV above saturation at ss_cold and raises its output resistance. With 128 tail fingers instead of 136 the noise came back below the earlier figures, but the differential margin at ff_hot fell to 57.0 degrees, so 136 fingers were kept.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| stability | pm_cm_deg | 77.3 | 74.6 | 73.1 |
| stability | CM loop gain at 10 kHz | +14.4 dB, 0.3 degrees | +19.6 dB, -0.8 degrees | +13.1 dB, 4.6 degrees |
| stability | pm_dm_deg | 74.0 | 78.7 | 60.0 |
| settling | error_uv | 27.0 | 33.5 | 9.0 |
| noise | input_uv | 136.0 | 132.2 | 159.3 |
| startup | time_us | 4.50 | 5.03 | no value |

Before the change the same noise bench gave 135.2, 130.1 and 159.0 uV. The higher tail current raises the loop bandwidth, and the extra noise lies between 100 and 300 MHz. At ff_hot the start-up bench ends with the output common mode at 616 mV, outside 630 mV plus or minus 10 mV, where it settled to within the band before the change. The final common mode was 596, 569 and 616 mV at tt, ss_cold and ff_hot, low at every corner, so the second-stage PMOS sources needed vcmfb below vbp to match the NMOS. With 20 fingers instead of 18 the start-up bench gave 580 mV at ss_cold (10.1 mV high), and with 19 fingers it passes at every corner (3.7, 4.4 and 4.4 us).

## Timestep too small at no fixed place

Whole-circuit runs stopped now and then with "timestep too small", most often naming the node ibias: the ramp at ss_cold at 30.75 us with trapezoidal integration, and the stability transient at ss_cold at 1.25 us with trapezoidal integration and a 1 Tohm shunt on every node, in a circuit variant that was not kept. Each failing run completed with a small change of settings (gear, a shorter step limit, a tighter reltol or the shunt), so the failures are numerical and not tied to one place. About one run in 80 failed with the looser settings. Every bench now uses trapezoidal integration with `reltol=1e-4` and `rshunt=1e12`, the tightest of the settings that passed, at about 1.6 times the run time. The shunt moves X by about 12 nV over an amplify phase.

## Differential margin at ff_hot after the wider output reset

The 200/400 um output reset added junction capacitance to each output, and the gain-1 margin at ff_hot fell from 60.5 to 59.3 degrees (stability bench). With Rz at 2.0 kohm it was 65.5 degrees at ff_hot but 61.7 at ss_cold, where the wcs resistors move the zero further down. With Rz at 1.85 kohm the margin is 63.2 degrees at ff_hot and 69.8 at ss_cold.

## Input switch linearity at ss_cold

At ss_cold the thresholds of the two TG devices nearly fill the 1.14 V supply, so the TG's resistance peaks at mid-input, and the peak is symmetric, which gives a third harmonic. The switch deck (`bench/switch.spice`, third-harmonic share of tau(v) dv/dt on a 0.8 Vpp differential tone at 970.7 kHz, Cs = 6 pF) gave -54.1 dBc at ss_cold for the first cut's 80/160 um gate. Scaling the width alone lowers it by 20 dB a decade, and with the PMOS well at VDD no width up to 60 times met -76 dBc, because the gate's own capacitance grows with it.

The PMOS well now follows the input in the track phase, which removes the PMOS body effect, and returns to VDD in the amplify phase. A well left at the input forward-biases the bottom-plate junctions once the plates are shorted, and drew 0.46 uA from each plate at ff_hot (a DC sweep of one 1200 um PMOS, bottom plate at 0.6 V, input at 0.35 V). The well's step to VDD couples into the bottom plates after the top plate has opened, so it moves only the common mode of X.

With an 800/1600 um gate the clock feedthrough of the PMOS is twice that of the NMOS, and with the well step it lifted the X common mode by 337 mV at gain 4 (settling bench, tt), which broke the amplify phase. Equal widths cancel the feedthrough. 1200/1200 um gave -75.7 dBc at ss_cold, just outside the project's own -76 dBc, and 1300/1300 um gives -76.2 dBc (switch deck, ss_cold).

## Common-mode latch in the amplify phase

With the first stage scaled by 1.5 at constant density (510 uA tail, 240 um pair, 36/8 um loads), the noise and stability benches, whose inputs rise with the supply, ended their transients with the outputs near VDD, X near 0.93 V and the pair drains near 0 V. In the amplify phase the bottom plates floated, so X followed the output common mode almost one for one. A rise of X starved the tail, the bleeds pulled the pair drains down, o1 fell, the second stage let the outputs rise, and X rose further. The CMFB stored the runaway, so the next track phase started off centre and the latch repeated in every cycle. Bisection on the noise bench at tt put the cause in the first stage and its common-mode amplifier, which was too slow to hold o1 against the larger load gates. Doubling the amplifier's current removed the latch at tt but not at ss_cold, and lowering VCMI to 0.30 VDD did not remove it either.

The bottom plates now also return to a half-supply tap in the amplify phase, which cuts the gain from the output common mode to X to Cf/(Cs + Cf + Cp), 0.47 at gain 1 and 0.18 at gain 4. A first version took the tap from VCMO, and the plate charge pulled VCMO toward the input common mode by 12 to 37 mV through the high-impedance divider (start-up bench), so sc_array has a 14 kohm tap of its own with 10 pF. The OTA keeps the first cut's first stage (below), and the start-up, noise and stability benches start cleanly at every corner.

## OTA resized for noise

The scaled first stage above also gave an output common mode 18 to 28 mV off in the OTA block deck, and its first-stage common-mode loop fell to 27 degrees at ff_hot once its amplifier was slowed again. The OTA therefore keeps the first cut's first stage (340 uA tail, 160 um pair). The noise is lowered through the load instead: Cs of 6 pF raises the second stage's effective load, the second stage runs 280 uA per side, and Cc is 5.6 pF. A first resize to Cc = 7.8 pF with the old 1.85 kohm Rz put the Miller zero near 14 MHz, below the gain-1 crossover, and the gain-1 margin fell to 33 degrees at tt (OTA block deck). Rz is 1.45 kohm.

Cc trades settling at ss_cold against noise at ff_hot on the schematic:

| Cc | Rz | settling, ss_cold | noise, ff_hot | gain-1 margin, ff_hot |
|---|---|---|---|---|
| 6.0 pF | 1.35 kohm | 103.8 uV | 144.7 uV | 65.5 deg |
| 5.6 pF | 1.35 kohm | 44.8 uV | 146.9 uV | 62.5 deg |
| 5.6 pF | 1.45 kohm | 61.6 uV | 147.7 uV | 64.3 deg |

The last line was kept. The plan's aim of 135 uV at ff_hot was not reached with one Cc for every gain. With the Cc segments ("Compensation that follows the gain" below) the extracted OTA reads 117.3 uV at ff_hot.

## OTA gain at the swing ends at ff_hot

With 50 uA in each 24/8 um load, the OTA's gain fell to 64.7 dB at VCMO plus or minus 0.25 V at ff_hot (`bench/core/ota_gain.spice`, schematic), against 66 dB. Fourteen bleed fingers leave 30 uA in each load, which raised the gain, but moved the output common mode 31 to 35 mV high because the first-stage common-mode amplifier ran off balance against its 4 um diode. A diode balanced for 20 uA put o1 on vrep and the output 12 to 31 mV low, and the gain at the swing end fell to 61.5 dB. The output common mode sets where the low output's NMOS leaves saturation. A 5.5 um diode with the second-stage PMOS at 113 um gives 74.7, 75.9 and 69.0 dB at tt, ss_cold and ff_hot, with the output common mode 8.3, 8.5 and 0.9 mV off in the CMFB block bench and 5.5, 4.1 and -3.2 mV off VDD/2 in the whole-circuit start-up bench.

The SC CMFB is a level shift with no gain of its own, so its common-mode error is the offset from vbp that the second stage needs on vcmfb. Doubling its sense and refresh capacitors left the error at 11.38 mV (CMFB block bench, tt), and only the second stage's PMOS-to-NMOS ratio moves it.

## Logic state in the second pass of the noise bench

With $ROOT substituted in the included top level, the logic library loaded in both passes of the noise bench. The transient ended with trim code 32, and the operating point of the second pass, with the clock stopped, started the Verilator model from its power-on state, which gave code 0. The second pass now replaces the d_cosim logic with sources at the voltages that the transient left on its outputs, and the bench prints the code of each pass and fails when they differ.

## OTA block deck at ss_cold

The OTA block deck stopped at its first time point at ss_cold ("timestep too small", node ibias), with the ideal 10 uA source straight into the reference diode. The deck now gives IBIAS the board's 10 Mohm and 1 pF. A supply ramp was tried first, but the 1 GH servo then held the OTA inputs at their zero-supply operating point through the transient, which made its figures void.

## Settling at the fast, hot, low-supply crossing

At the crossing of fast transistors at 125 C and 1.14 V with wcs passives, the gain-4 step overshoots. Its error passes zero near 165 ns, peaks at +265 uV at 200 ns and decays by 400 ns (settling bench through `make crossings`, OTA schematic, CMFB and trim DAC extracted). The gain-1 loop there has 73.6 degrees (stability bench, same crossing). Rz is an rppd, so it follows the resistor corner, while 1/gm2 follows the transistor corner. With fast transistors and wcs resistors the Miller zero falls below its place, and the pole-zero doublet leaves a slow tail. More gm1 (a 420 uA tail) made it worse (369 uV), and Rz trades it against ss_cold:

| Rz (w = 2 um) | crossing | ss_cold | gain-1 margin, ff_hot | gain-1 margin, ss_cold |
|---|---|---|---|---|
| l = 8 um | 366 uV | 9.6 uV | 55.7 deg | 89.1 deg |
| l = 9 um | 334 uV | 25.2 uV | 58.9 deg | 88.5 deg |
| l = 10.7 um (kept) | 265 uV | 61.6 uV | 64.3 deg | 74.8 deg |
| l = 12 um | 199 uV | 97.7 uV | 66.1 deg | 65.8 deg |
| l = 13.5 um | 106 uV | 151 uV | 67.8 deg | 55.0 deg |

No rppd value meets both with a fixed second-stage current. The second stage is now biased at constant gm from an rppd, so gm2 Rz holds over the corners ("Constant-gm second stage" below), and the gain-4 step at this crossing settles to 49.8 uV on the schematic.

## Simulation time with the drawn core

The first clean-clone run with the drawn cells projected about 450 CPU minutes, against the 200 that let a 2-core machine finish CI in 120 minutes. Magic writes one transistor per finger, 393 for the OTA and 124 for the trim DAC, against 27 and 31 devices in their schematics. About 95 percent of the time points fall in the 25 ns after each clock edge, so the cost is set by the work of one time step. With the fingers of each extracted cell merged into one device a group (`layout/merge.py`, every extracted capacitor kept), the start-up bench at tt took 223 s against 638 s, and gave the same figure (3.75 us against 3.78 us).

The next run measured 5.2 minutes for each of the 30 calibration runs (19.3 us) and came to about 220 CPU minutes in all. The search's 19 wait cycles were set when start-up was not yet known. The start-up bench now reaches its band 3.8 to 4.9 us after the supply starts, at most 3.9 us after reset release, so 13 wait cycles (7.5 us after release to the priming trial) keep twice that. DONE rises on the 23rd edge after release, and every calibration and agreement run is 3 us shorter. The solver settings are unchanged.

## OTA gain and CMFB error at the other crossings

At fast transistors, 125 C and 1.14 V with wcs passives, the OTA's gain at VCMO plus or minus 0.25 V is 64.3 dB against 66 dB, and 69.0 dB at mid-swing (core bench on the extracted OTA). The output common mode there is 0.57 V, so the low output sits at 0.32 V. The second-stage NMOS needs 0.30 V to stay saturated at 2 um a finger, and its output conductance rises from 37 to 106 uS at that end. The PMOS of the high output has 0.32 V against 0.27 V and rises from 11 to 67 uS, so both devices lose gain together.

Three changes were tried, each on the extracted OTA (scratch copies, `signoff sim bench/records/core.toml ota_gain cmfb_cm --corner ff_hot_low` and the sign-off benches at tt, ss_cold and ff_hot):

| Change | Gain at the crossing | Gain at tt, ss_cold, ff_hot | Noise at ff_hot |
|---|---|---|---|
| none | 64.3 dB | 74.6, 75.6, 69.6 dB | 146.7 uV |
| first-stage sense resistors at 580 kohm | 65.1 dB | 76.3, 77.0, 70.9 dB | not run |
| second-stage NMOS at 3 um a finger | 67.5 dB | 75.1, 76.1, 70.0 dB | 151.2 uV |
| second-stage NMOS at 2.5 um a finger, xcmd at 5.55 um | 67.3 dB | 74.9, 75.8, 70.7 dB | 149.0 uV |

The NMOS was widened at the same current, with xrpn and xtbs widened by the same amount. Note that xtbs must follow xrpn. With xrpn alone at 2.5 um, the tail ran at 80 percent of its current and the gain-4 step at ss_cold settled to 237 uV. A wider NMOS lowers its saturation voltage only by moving toward weak inversion, which raises gm2 at the same current, and the noise rises with it. The 2.5 um NMOS meets every row at the three corners, but it leaves 1.0 uV of the noise row at ff_hot and moves away from the 135 uV aim, so it was not kept. The sense resistors add little because the loads and the cascode set the first stage's output resistance at this crossing. The case stayed open until the compensation was split into segments. Cc at gain 1 then no longer set the noise, and the 3 um NMOS came back with the constant-gm bias ("Window for o1 with a constant-gm second stage" below).

At slow transistors, 125 C and 1.26 V, the CMFB block bench read 10.004 mV against 10 mV. The switched-capacitor CMFB is a level shift with no gain, so its error is the offset from vbp that the second stage needs on vcmfb. That offset was positive at every corner and crossing, from 1.1 mV at ff_hot to 10.0 mV here, so the PMOS was slightly strong everywhere.

| Change | Error at the crossing | Error at tt, ss_cold, ff_hot | OTA gain, fast, hot, low supply |
|---|---|---|---|
| none | 10.0 mV | 8.4, 8.5, 1.1 mV | 64.3 dB |
| xcmd at 5.7 um | 6.5 mV | 5.2, 5.6, -2.5 mV | 63.6 dB |
| second-stage NMOS at 2.5 um, as above | 7.2 mV | 6.1, 8.4, -3.2 mV | 67.3 dB |
| second-stage PMOS at 111 um | 7.3 mV | 6.2, 6.6, -1.5 mV | 64.2 dB |

A larger xcmd raises the o1 common mode, which costs gain at the swing end. The PMOS at 111 um was kept. In the scratch runs it gave 146.6 uV of noise at ff_hot, 85.2 uV of settling at ss_cold and 62.1 degrees of gain-1 margin at ff_hot, and the drawn core passed DRC and LVS. The start-up bench settled 3.0, 1.9 and -6.6 mV off VDD/2 at tt, ss_cold and ff_hot. Note that the output common mode in the whole circuit sits about 4.5 mV below the block bench's at every corner, so any later change to the second stage's current ratio must hold both benches inside 10 mV.

## Unequal route capacitances in the drawn OTA

The extracted OTA has more route capacitance on one side of each differential pair of nets: 141.8 fF on o1p against 115.2 fF on o1n, 140.3 fF on outp against 105.6 fF on outn, 94.3 fF on dp against 76.1 fF on dn and 37.8 fF on inp against 30.6 fF on inn (signoff extract of the OTA). The difference on o1 is 0.5 percent of Cc and the one on the outputs is 1.7 percent of the 2 pF load, so it was measured before any route was redrawn. In the drift bench at tt with no mismatch (`signoff sim signoff/filsa.toml drift --corner tt --samples 0`, commit 79330ca), the held input-referred offset is -156.65 uV at trim code 32 and +156.62 uV at code 31, one step of 313 uV apart, so the offset that the asymmetry adds at mid-code is about 0.1 uV. Gain, settling, noise and both loop margins are measured on the same extracted OTA and meet their rows, so the routes are kept.

## Readback comparison in the drift deck

The first drift run loaded a wrong code at -40 C. The deck compared each readback pin with half the supply as `let bit = v(tread5)[last] > supply / 2`, and ngspice's control language took `>` as an output redirection, so it wrote a file named `supply` and left the level instead of the bit. The deck now uses the `gt` operator, and measure/drift.py fails when the code read back in a run differs from the one found at 27 C.

## OTA sweep in the model bench latched

The model's OTA transfer was first taken from operating points at each output level with the common-mode servo of the amplifier deck active. At large swing the servo settled in a latched state (vcmfb at 150 V, outputs near VDD). The deck now freezes the servo after the first operating point and sweeps from zero outward, starting from node sets of that first point.

## Trim code sweep latched at ss_cold

With the array connected, the amplifier deck's DC loop at unity feedback has a second equilibrium at ss_cold, with the outputs between 30 and 290 mV. Operating points at each code and DC sweeps from code to code both landed in it. The offset and the trim step are now taken from a transient that steps nine codes, 150 ns each, in which X keeps its charge as in the amplify phase. The offset is the output step divided by the noise gain, and it agrees with the DC values within 1 uV near mid-code and 30 uV at code 0.

## Step deck with the input moving in the amplify phase

With the input gate's PMOS on in the amplify phase (the planted input-gate fault), an input that was still changing in that phase drove the bottom plate, and the step deck rejected the drifting output. The deck now sets each input 10 ns into the track phase and returns it to the common mode 5 ns after the sampling edge, so only the track phase sees it.

## Synthesis period in the stock flow

The kit's stock flow takes the synthesis target period from a line `set clk_period ...` in the constraint file. Under another variable name it silently used zero (`abc -D 0`). The constraint file now sets `clk_period`, and the slacks did not change.

## THD of the model without noise

The model's harmonics at tt lie near its noise floor, so a THD taken from a noisy record measured the noise in the six harmonic bins. At tt that record read -86.9 dBc against -98.1 dBc without noise, and at ss_cold the noise moved it the other way (-75.66 against -75.39 dBc). The model bench therefore runs the tone twice. THD and each harmonic come from the run with noise switched off, and SNDR from the run with noise on. The noisy THD is printed as `thd_noisy_dbc` and gates nothing.

## Slew rate of the closed-loop steps

At the start of each amplify phase the switching charge kicks the output away from its final value. At gain 1, tt, it falls by about 0.2 V at up to -548 V/us within a nanosecond, and the steepest slope of the phase was this kick, not the OTA's slew. The slew rate is now the steepest slope toward the final value, taken once the output is back across zero, which gives 80.6, 67.1 and 41.3 V/us at gains 1, 2 and 4 at tt. The kick has decayed long before the SAR samples the output, so the model does not carry it.

## Trim code in the agreement bench

One trim code is 148.9 uV at the OTA input at tt, and with the noise gain of 5.45 at gain 4 it is 0.81 mV at the output. A difference of one code between the two searches alone would give 0.088 %FS against the 0.05 %FS limit, so the row would test the quantisation of the trim rather than the model. The agreement bench therefore loads the code that the transistors read back into the model through the calibration logic's override port. The model still runs its own search after reset release, and the bench prints its code as `trim_code_model` beside `trim_code_transistor`.

## Whole-circuit THD read during start-up

The whole-circuit THD record at ss_cold gave -66.8 dBc, with the third, fifth and seventh harmonics between -73 and -71 dBc and the bins of the 26th to 32nd even harmonics between -72 and -68 dBc (`bench/thd.spice`, record from 3.5 us). The signal path was not the cause. The common mode was still settling when the record began, since the start-up row allows 10 us and the output common mode reaches its 10 mV band only at 4.8 us at ss_cold. Until then vcmi, X and the output common mode close in by only 0.7 per clock cycle, and vcmi was 31 mV low at 3.5 us.

The top-plate switches are NMOS at VCMI with little overdrive at ss_cold, and in the track phase their resistance sets most of the tracking lag of the array (about 3 ns on the 12.75 pF of each X). With vcmi low that lag was 0.7 ns shorter, so the first held samples, which fell on the tone's steep zero crossings, moved by 1.77, 1.28, 0.91 and 0.62 mV. The tone repeats every 64 samples, so each early sample can be compared with the same input 32 us later. At the falling clock edge the bottom plates tracked within 0.3 uV of their later values, while X differed by 0.75 mV. The error decays with vcmi and falls below 1 uV by 10 us. It is a lag that changes with time, not a distortion, but a 64-sample record spreads it over every bin. A DC input of 0.3 V showed only 8 uV of error at 3.5 us, so the static transfer had settled by then.

The tone now starts at 10 us and the record at 10.4 us. The runs below locate what remains at ss_cold.

| Run at ss_cold | THD | HD2 | HD3 | HD4 | HD5 | HD6 | HD7 |
|---|---|---|---|---|---|---|---|
| record from 3.5 us | -66.8 | -82.1 | -71.9 | -81.8 | -71.2 | -81.6 | -73.1 |
| tone from 3 us, record from 10.4 us | -76.5 | -104.6 | -77.5 | -127.1 | -84.0 | -128.3 | -92.2 |
| tone from 10 us, record from 10.4 us | -76.6 | -105.2 | -77.5 | -127.8 | -84.1 | -119.8 | -92.3 |
| the same at 156.25 kHz (5 cycles in 64) | -90.6 | -107.2 | -91.7 | -138.3 | -98.4 | -143.1 | -103.7 |
| input switch 2600/2600 um, diagnostic only | -79.5 | -105.7 | -80.5 | -128.5 | -87.0 | -123.0 | -95.6 |
| bench source 5 ohm instead of 50 ohm, diagnostic only | -76.7 | -106.0 | -77.7 | -127.3 | -84.3 | -121.2 | -91.8 |

The third and fifth harmonics fall by 14 dB at the lower tone frequency, close to the 15.9 dB of an error in proportion to dv/dt, so the distortion that does not scale with frequency stays below -91 dBc. The source impedance does not move it. The switch deck's model of the input switch (tau(v) dv/dt from its resistance and bottom-plate capacitance) predicts -76.2, -83.8 and -91.2 dBc for the third, fifth and seventh harmonics, against -77.5, -84.1 and -92.3 dBc from the whole circuit. The settled distortion at ss_cold is therefore the input switch's own, and it meets the aim of -74 dBc. A switch twice as wide gains only 3 dB. Its junctions make the bottom-plate capacitance vary by 0.66 pF over the input at ss_cold (switch deck), and that part grows with the width. At tt the record gives -83.7 dBc, while the switch deck predicts -98.2 dBc of third harmonic there, so the third harmonic at tt comes from elsewhere. It was not traced further.

## Input current through the well-hold PMOS

Each input drew 58.6 uA out of its pin in every track phase at ff_hot with the pin at 0.35 V, and the switched well sat 180 mV above the pin (`bench/input_current.spice`, ff_hot, before the fix). The well-hold PMOS (xwhip, xwhin) had its source at VDD and its bulk on the switched well. Once the well followed a low input in the track phase, that source junction was forward-biased, and the current ran from VDD through the junction, the well and the well-track PMOS into the input pin and the bench's 50 ohm source. It put a third harmonic near -71 dBc on the input pins at ff_hot.

The hold devices now sit in a well of their own on VDD, so their drain junctions on the switched well are reverse-biased in both phases. The same bench then read at most 0.18 uA at ff_hot, where the rest is junction and subthreshold leakage at 125 C. The planted fault `tests/faults/input_well_bulk.patch` puts the positive hold device's bulk back on the switched well and reads 13.7 uA at tt.

## Switched well left behind at low inputs

With the hold devices moved, the well still lagged the input by 84 mV at the end of the track phase at ss_cold with the pin at 0.35 V. Only the 4 um well-track PMOS discharged the well from VDD, and near the bottom of the range it has 0.35 V of gate drive against a threshold near that at -40 C. A hand deck gives it 713 kohm there. A 2 um NMOS on samp in parallel (xwtnp, xwtnn) has 1.4 kohm at the same point, and the well now follows within 0.03 mV at every corner. Its junctions sit in the substrate, like those of the input NMOS.

## Input-current bench during start-up

The first version of the input-current bench measured from 2.5 us, and at ss_cold it read 5.9 uA into both pins at once. That current was common mode and decayed from cycle to cycle (10.9 uA at 2.0 us, 0.31 uA at 4.0 us): vcmi and X were still settling after the supply ramp and recharged Cs through the input switches. An operating point at full supply would have skipped the ramp, but it did not converge at ss_cold. The bench now holds the first level until 6.6 us, past the start-up row's worst of 5.1 us, and reads the last track phase of each level.

## Cp taken in the amplify phase

The noise estimate added the sampled kT/C with Cp typed in as 0.75 pF. A probe at X in the held amplify phase would read the virtual ground, Cf (1 + A). The noise bench now runs a third pass with the clock held high, so that X sits at VCMI through the top-plate switches and the bottom plates follow the input, the state whose charge the opening top plate samples. A differential current probe between xp and xn reads the two sides in series, and one side's capacitance is twice that reading. Each side alone read 12.57 and 13.05 pF at tt, because the probe moves vcmi slightly and that motion enters the two sides with opposite signs. Their series reading, 12.81 pF, is the mean. The first version of the pass also left the AC source of the input on, which the noise analysis needs as its reference, and that moved the sides to 12.16 and 13.42 pF. The pass now switches it off. Cp is 818 fF at tt and 798 fF at ff_hot against the 750 fF of the budget, and the noise at ff_hot moves from 146.59 to 146.65 uV. At ss_cold it reads 1.45 pF (clean-clone CI run of commit 3fab76f). There the reset switches hold the outputs and the first stage less firmly, and in the held track phase the outputs move against X by a tenth of its swing and the first-stage outputs by 0.64 of it (a hand run of that pass with the node phasors printed), so Cf counts about 0.6 pF more. The kT/C figure keeps that reading, which is the larger one, and ss_cold stays the quietest corner at 122.2 uV.

## Device bulks

Every device whose bulk is not on a supply rail was read for junctions that could forward-bias, with the node voltages of the noise bench's held amplify phase at tt and ff_hot:

| Device | Bulk | Junctions | Why none can forward-bias |
|---|---|---|---|
| xsinpp, xsinnp (input PMOS) | switched well | input pin, bottom plate | well at the input in track, at VDD in amplify |
| xwtip, xwtin (well track PMOS) | switched well | well, input pin | the same |
| xinp, xinn, xcpp, xcpn (OTA pair and cascodes) | tail | tail, pair drains, first-stage outputs | every terminal sits at or below the tail |
| xbip, xbin (bleed replica pair) | replica tail rt | rt, vbl | vbl below rt |
| xcma (first-stage common-mode pair) | cmt | cmt, VSS | the drain at VSS is the lowest potential on the chip, so it stays reverse-biased |
| xcmb | cmt | cmt, ng | ng below cmt |

The devices of the Cc segments, the output load and the constant-gm bias all have their bulk on a rail. An idle segment's switch node would float on its Cc and follow the output, and its NMOS drain junction would then be pushed below VSS once leakage had drained the node, so a 1 um PMOS holds every idle segment at the output, inside the rails.

xcma is the only device with a junction at a fixed rail inside a well that moves. The rail is VSS and the junction's p side, so it cannot forward-bias, and its capacitance on cmt is in the extracted netlist.

## Input switch seen from the source

The model's input switch was characterised from the input pin. The switch deck took the on-resistance at 1 kHz and the bottom-plate capacitance at 1 MHz and used tau(v) = R(v) C(v). That left out the bench's 50 ohm source, the capacitance on the pin side of the gate (its junctions and the well, which follows the input in the track phase) and the input's own current. The deck now drives both sources differentially, and at each of 21 input levels from 0.35 to 0.85 V it takes two figures for each side. The lag of the plate behind its source is tau(v) = -Im(H)/omega, with H the AC transfer from the source to the plate at 970.7 kHz. At ten times that frequency tau moves by 1.5 percent at ss_cold, so the figure is linear in omega at the tone. The static error is the DC difference between the plate and its source. The model's input switch adds the static error to each source and subtracts tau(v) dv/dt, each a polynomial of order 8 about the common mode. An order-6 fit on 11 levels read the peaked lag of the cold corners 0.26 dB high in the third harmonic.

Most of the lag is the source. At ss_cold about 510 ps of the 530 to 614 ps is 10.2 pF charged through 50 ohm. That part changes little over the input and gives -106 dBc of third harmonic at ss_cold, but -89.7 dBc at tt, where the gate's resistance is flat. The `switch_hd3` row moves from -76.18 to -76.92 dBc at ss_cold. The old C took in the 1.8 pF on the pin side at about two thirds of its value, (50 / (50 + R))^2, and multiplied it by R, although that charge never passes the gate, so the old figure was 0.74 dB high. At tt the row moves from -98.2 to -87.5 dBc and at ff_hot from -117.5 to -99.4 dBc, because the source's share is now inside. The static error is at most 0.35 uV at tt and ss_cold and 4.9 uV at ff_hot (at 0.35 V), and its third harmonic stays below -129 dBc.

The model's THD follows: -87.4 dBc at tt (was -98.1), -76.1 dBc at ss_cold (was -75.4) and -98.3 dBc at ff_hot (was -105.0). The model now agrees with the whole circuit within 0.5 dB at tt and ss_cold (Records, "Whole-circuit THD"). At tt the whole circuit went from -83.7 to -87.8 dBc with the well change, and what remains there is mostly the source charging the array's changing capacitance, which the model now carries.

## Static error lost in the switch deck's operating point

The first version of the new switch deck set reltol 1e-6, vntol 1e-12 and abstol 1e-15 for the static error, which is a fraction of a microvolt at ss_cold. At 0.40 V the operating point then failed gmin stepping and source stepping and returned -0.29 uV, against 0.016 uV on a smooth curve through its neighbours, with only warnings in the log. Without abstol and with vntol at 1e-10 every level converges at once, and the static error is smooth at every corner.

## Amplifier deck of the model bench at tt

Since the well-hold PMOS moved to a well of its own on VDD, the first operating point of `bench/model/amplifier.spice` at tt fails gmin stepping and source stepping and settles on a false solution, with the output common mode at 1.2 V and vbp at 2.17 V. The deck prints that state and goes on, its OTA transfer then does not rise, and the model bench stops. With the old bulk on the switched well the same deck converges. Nodesets of the wells or of vbp and vbn did not help, and neither did gmin at 1e-15 or rshunt at 1 Gohm. With itl1 and itl6 at 1000 on the deck's option line the operating point converges at tt (output common mode 0.1 mV from vcmo), and the model then gives -87.4 dBc. The deck now takes that option and prints the common-mode error of its first operating point, and the model bench stops when it exceeds 5 mV, so a false state can no longer pass on to the fits.

## Top-plate lag in the model's switch

The model's THD reads 2.1 dB above the whole circuit's at ss_cold_bcs (third harmonic -78.2 against -80.8 dBc), against the 2 dB agreement that `make thd` holds wherever the whole circuit reads above -90 dBc. A hand probe of the whole circuit had put part of the gap in the top plates, whose own third harmonic partly cancels that of the bottom plates. The charge that the opening top plate samples is Cs times the plate less its top plate, so a copy of the switch deck took the lag from the source to that difference in place of the plate alone. The third harmonic came out at -78.201 dBc at ss_cold_bcs and -76.922 dBc at ss_cold, unchanged to 0.001 dB (`signoff sim bench/records/filsa.toml switch` on the copy). The top plate lags by the top-plate switch's resistance times Cs, about 2.7 ns, and that lag does not change with the input level, so it delays the tone without distorting it. The part of the gap that the probe saw in the top plates must therefore come from the large-signal sampling event, which a small-signal deck at each level cannot see, and the rest from the amplify phase. The deck keeps the plate alone, and the case stays on the list of open items with its two attempts. Wherever the whole circuit reads above -90 dBc, the model errs on the high side.

## Compensation that follows the gain

One Cc of 5.6 pF served feedback factors from 0.47 at gain 1 to 0.18 at gain 4, so gain 4 set Cc for settling and gain 1 ran 2.6 times faster than it needed, with that much more noise (146.7 uV at ff_hot). Cc was split into four segments per side: 3.0 pF always on, 2.6 pF at gains 1, 2 and 4, 3.1 pF at gains 1 and 2 and 2.8 pF at gain 1, which gave 11.5, 8.7, 5.6 and 3.0 pF at gains 1, 2, 4 and 8 (the split in use is given in "Gain-4 step at slow transistors and 125 C" below). Each segment has its own Rz with Rz Cc = 8.1 ns, so the parallel segments keep the zero of one Rz Cc. A 3 pF load on each output is switched in at gains 1 and 2.

The gain-1 Cc was first 14 pF, so that beta gm1 / Cc matched gain 4's. At the crossing of fast transistors, 125 C and 1.14 V with wcs passives, the gain-1 step then settled to 153.7 uV (`signoff sim bench/records/filsa.toml settling --corner ff_hot_low --schematic`). The error came from the common mode. While the first stage slews, its bleed makes the two halves slew unequally, the o1 common mode rose 40 mV, the output common mode fell 81 mV, and the CMFB brought it back with a time constant near 100 ns. At 1.14 V the two output devices sit at different distances from triode, so the common-mode tail turns into a differential error. Hand runs on copies of that deck gave:

| Change | Gain-1 error at the crossing |
|---|---|
| none, schematic | 153.7 uV |
| first-stage common-mode amplifier at twice its current | 240.2 uV |
| CMFB sense capacitors at 500 fF in place of 250 fF | 137.3 uV |
| gain-1 Cc at 12.5 pF | 118.6 uV |
| both of the last two | 103.7 uV |
| both, with the OTA and the CMFB extracted (`make crossings`) | 126.6 uV |
| extracted, gain-1 Cc at 11.0 pF | 89.7 uV |
| extracted, gain-1 Cc at 11.5 pF | 101.4 uV |
| extracted, gain-1 Cc at 11.5 pF and a 3 pF output load | 103.2 uV |

The larger sense capacitors and the last line were kept. The noise at ff_hot on the schematic was 119.7 uV with the 2 pF load and 118.1 uV with 3 pF, against the aim of 120 uV, so the gain-1 Cc was not cut further. By beta gm1 / Cc, gain 1 was then 26 percent and gain 2 9 percent faster than gain 4, which the one-sided rule allows. In the clean-clone CI run of commit 02217e2 gain 1 crossed over 1.10 to 1.23 times as fast as gain 4, and gain 2, which also carries the 3 pF load, 0.99 to 1.07 times, and gain 2's settling row read 13.2 to 39.4 uV. The larger sense capacitors slowed the start from zero supply at ss_cold from 5.8 to 6.8 us.

## Constant-gm second stage

Rz is an rppd and follows the resistor corner, while 1/gm2 follows the transistors, so with a fixed second-stage current the zero moved away from its place at the crossings. The second stage and its replica are now biased by a beta multiplier in the OTA (xgmd, xgmk with K = 4, xgrb), whose resistor is the same 2 um rppd as the Rz segments. gm of the replica finger is then set by xgrb alone. In a probe of the cell alone the product of the finger's gm and an Rz segment spread by 15 percent over the corners and crossings, against 95 percent with the fixed 10 uA. The cell starts from a 0.15 uA trickle from IBIAS (xgst), so it has no zero-current state, and the startup bench prints the time that vrep needs to come within 5 mV of its final level.

The first version drove the CMFB reference from the cell's own PMOS diode. The CMFB recharges its capacitors from that node in every amplify phase, and the kicks rang through the cell's loop: the gain-4 step at ff_hot settled to 230 uV with a 3 MHz ring (settling bench, schematic). An output branch of its own for vbs (xgon, xgop) and 1 pF on vbs and on vrep brought it to 118 uV on the schematic. With the final segments and the extracted core it reads 38.9 uV at ff_hot (clean-clone CI run of commit 02217e2).

## Window for o1 with a constant-gm second stage

A constant-gm bias moves the current with the corner: 6.6 uA per finger at ss_cold and 18 uA at ff_hot in the cell alone. The o1 common mode is the second-stage NMOS's gate voltage at that current, and it must stay above the saturation voltage of the first-stage loads and below the cascode's limit. Core bench `ota_gain` on the schematic:

| Second-stage finger | Gain at ff_hot | Gain at the fast, hot, low-supply crossing | Limit hit |
|---|---|---|---|
| 2 um | 57.1 dB | 59.5 dB | cascode in triode, o1 at 0.54 V at ff_hot |
| 4 um | 68.3 dB | 63.2 dB | load in triode, 0.31 V against 0.33 V at the crossing |
| 3 um | 70.0 dB | 67.6 dB | none |

3 um fingers were kept. Wider loads would have lowered their saturation voltage, but they also shift the first-stage common-mode amplifier's balance unless xcmd follows, and they slow its loop.

## CMFB reference from the constant-gm bias

The switched-capacitor CMFB holds vcmfb at vbs plus the output's distance from vcmo, so the output common-mode error is the gate offset that the second-stage PMOS needs from vbs. With the vbs diode at 3.45 um the error was 22 to 33 mV (a ratio slip of 28/30 against the 28 NMOS fingers), at 4 um 7.5 to 14.5 mV over the corners and crossings, and at 4.3 um it is 2.5 to 6.8 mV at the three corners on the drawn CMFB (`signoff run signoff/core.toml`).

## Cascode compensation tried

Compensation through the cascode sources (Cc from each output to dp or dn, no Rz, the second stage back on IBIAS) was tried as the other arrangement with a zero that follows the transistors. The cascodes carry only 30 uA each, because the bleeds take most of the pair current, and with 14 pF at the cascode source the gain-1 step did not settle (an error of 0.17 V at 200 ns at tt), while the stability bench's held operating point differed from its transient by 156 mV at tt. The rppd segments with a constant-gm bias were kept.

## Settling samples taken during start-up

The settling deck took its gain-1 sample at 2.75 us and its gain-4 sample at 3.75 us, while the output common mode was still rising from the supply ramp. At ss_cold the output common mode sat 135 mV below vcmo at the gain-1 sample, and the error read the start-up. The start-up row allows 10 us, and the output common mode settles by 6.8 us at ss_cold, so the three samples now start at 7.75 us, each followed by an amplify phase of 750 ns, and each step is read at 200 ns against its value at 400 ns.

## First-stage loop at the other gains

The stability bench shows the differential and the CMFB loops at gains 2 and 4 as well. At those gains the first-stage common-mode loop's phase reads 149 degrees at 1 kHz and 267 degrees at 2.5 kHz, at the very start of the sweep, so the margin unwrapped from there read 429.6 degrees at gain 2 and ff_hot, which is 69.6 degrees less one turn. The cause of that low-frequency turn was not traced. That loop is read at gain 1 alone, where its sweep starts cleanly.

## Noise at gains 2 and 4

The noise bench runs its three passes at gains 2 and 4 as well. With the Cc split of commit 02217e2, at tt the estimate was 71.9 and 63.1 uV at the input. At ff_hot it was 140.7 and 155.2 uV, and most of it lay between 1 and 100 kHz: at gain 4 the output carried 545 uV there against 64 uV at tt, while from 1 MHz up the two corners differed by less than 1.25 times (`signoff sim signoff/filsa.toml noise --corner ff_hot`, extracted core, per-decade integrals of gain4/noise.txt). At gain 1 the same band holds 24 uV at ff_hot. A per-device summary of that band at gain 4 and ff_hot puts the input pair, the bleeds, the first-stage loads, the off select gates of the idle feedback units and the off top-plate switches first. The idle units' select PMOS leaks 6.8 nS at 125 C, which closes a DC path from X to the output beside the small Cf. The held amplify phase of .noise has no reset, while the circuit resets X and the output in every track phase, so noise that far below the sample rate is not what a held sample carries. The cause was not traced further. The specification's noise row is at gain 1, so the gains 2 and 4 are printed and gate nothing, and the lower limit of the integral stays at 1 kHz at every gain.

## Offset drift with the constant-gm second stage

The drift bench calibrates at 27 C and holds the code at -40 C and 125 C. With the fixed second-stage current the offset after the move was -204 to +360 uV over its five samples (clean-clone CI run of commit 3fab76f). With the constant-gm second stage it was -274 to +822 uV (clean-clone CI run of commit 02217e2), the largest at 125 C in sample 4. With the Cc segments of the gain-4 fix it is -112 to +711 uV, the largest at 125 C in sample 5 (clean-clone CI run of commit 5c46a51), and the samples' trim codes moved from 35, 35, 34, 27 and 36 to 27, 32, 34, 32 and 31; that move was not traced. The rows are printed and not gated, and every figure stays inside the 1 mV of the calibrated offset row. The second stage's current now moves with temperature (5.5 uA a finger at ss_cold against 14.4 uA at ff_hot in the cell alone), which moves the o1 common mode and the second stage's share of the offset, but the cause was not traced further.

## Gain-4 step at slow transistors and 125 C

At slow transistors, 1.14 V and 125 C with wcs passives, a crossing of the specification's ranges that none of the three sign-off corners reaches, the gain-4 step settled to 149.8 uV at 200 ns against 122 uV (`signoff sim signoff/filsa.toml settling --corner ss_cold --at temp=125`, extracted core, commit 45bf1ab). From 25 ns on, its error fell by one neper every 23 to 24 ns. The gain-4 loop crossed over there at 7.7 MHz with 92 degrees of margin (stability bench at the same corner), and the input pair ran at a gm/Id of 11.3 at its fixed 170 uA. The Miller zero, at 1/(Cc (Rz - 1/gm2)), lies well below the second pole, so its time constant adds to the loop's, and the tail decays at about 1/wu + Cc (Rz - 1/gm2). Both terms grow with Cc. The wcs cap_cmim raise Cc, and the wcs rppd raise Rz and lower the second stage's constant-gm current. The segments gave gain 4 5.6 pF, so by beta gm1 / Cc gains 1 and 2 ran 26 and 9 percent faster than gain 4, and gain 4 was the slowest loop at every corner.

Runs on copies, with the segments changed in the schematic and in the extracted OTA's netlist alike (settling bench):

| Change | Gain 4 at the failing corner | Gain 4 at ss_cold | Gain 4 at ff_hot | Gain 1 at the failing corner |
|---|---|---|---|---|
| none | 149.8 uV | 67.8 uV | 38.9 uV | 107.4 uV |
| Rz of the 3.0 and 2.6 pF segments at two thirds | 13.7 uV | 29.0 uV | 48.9 uV | 115.0 uV |
| every Rz at 0.8 times | 55.0 uV | 37.5 uV | 45.8 uV | 117.0 uV |
| 4.6 pF at gain 4, from segments of 1.6 and 4.1 pF in place of 2.6 and 3.1 pF | 39.1 uV | 48.5 uV | 37.3 uV | 107.8 uV |
| 4.6 pF at gain 4 as above, with the Rz of both its segments at two thirds | 10.8 uV | 39.3 uV | 40.8 uV | 113.6 uV |
| 4.8 pF at gain 4 and 7.7 pF at gain 2 | 48.9 uV | 40.2 uV | 38.3 uV | 108.0 uV |
| 4.6 pF at gain 4 and 7.5 pF at gain 2 | 34.9 uV | 36.7 uV | 37.1 uV | 107.9 uV |

Smaller zero resistors break the equal Rz Cc of the segments, which keeps the zero in place at every gain, and they cost gain 1 at the failing corner. With 4.6 pF at gain 4 alone, gain 2 fell 9 percent below gain 4 by beta gm1 / Cc, against the one-sided rule. The last line was kept. The segments are 3.0, 1.6, 2.9 and 4.0 pF, each with its Rz scaled to the same Rz Cc, which gives 11.5, 7.5, 4.6 and 3.0 pF at gains 1, 2, 4 and 8. By beta gm1 / Cc gains 1 and 2 now run 4 percent faster than gain 4, and gains 1 and 8 keep their Cc. Measured, gain 1 crosses over 0.82 to 0.99 times as fast as gain 4 and gain 2 0.87 to 1.00 times, because both also carry the 3 pF load (clean-clone CI run of commit 5c46a51). The OTA was redrawn with the segments hung largest first, and the row settling_slow_hot reads 30.8 uV in that run.

The faster gain-4 loop also uncovered a droop that the old figure hid. At fast transistors, 125 C and 1.14 V the held output falls by 0.73 mV/us with wcs passives and 0.84 mV/us with bcs passives, and the row's figure takes the final value 400 ns into the phase, so it reads 200 ns of that droop. With wcs passives the old step was still 104.7 uV short of a line fitted from 400 to 700 ns at 200 ns, which cancelled most of the droop, and the figure read 37.8 uV. The step is now 28.7 uV from that line, and the figure reads 118.6 uV. With bcs passives it reads 210.6 uV, and 35.3 uV against the line (Records, "Crossings"). The settling bench prints the error against that line for each gain beside the row's figure. The droop itself was not traced. The gain-1 and gain-2 steps at fast transistors, 1.14 V and 125 C with bcs passives miss 122 uV, as they did before the change, and are listed as open items.

## Planted input-gate fault latched the model's amplifier deck

With the OTA redrawn for the new Cc segments, the clean-clone CI run of commit 2679f62 failed its faults check. Under the planted input-gate fault the first operating point of the model bench's amplifier deck at ss_cold ended in a latched state, with vcmfb at 54 V through the unbounded CMFB servo and both outputs at 1.106 V, 535.8 mV from vcmo. The bench refused that state, as it must, so the THD row gave no value instead of failing. The servo is now held between the rails, and the same operating point lands 0.35 mV from vcmo. Without the fault the model bench gave the same figures as before.

## Time steps for CI time

The clean-clone CI run of commit 2679f62 took 33.2 minutes on 8 cores and 218 CPU minutes of benches, over the 30 minutes and 200 CPU minutes that CI allows. Run side by side, a calibration at tt took 3.11 minutes on the circuit of commit 45bf1ab and 3.12 minutes on the new one, so the time came from the machine, not the change. In that calibration 85 percent of the 16,681 time points fell within 30 ns after a clock edge, 26 percent of them were rejected, and device evaluation took 88 percent of the time.

| Setting (calibration at tt) | Newton iterations | Result |
|---|---|---|
| ngspice's defaults beside reltol 1e-4 and trtol 7 | 67,404 | reference |
| KLU in place of Sparse | not counted | 5 percent slower |
| gear in place of trap | 83,941 | 22,724 time points against 16,681 |
| 1 ns edges on the logic's output bridges | 67,263 | |
| trtol 10 | 60,962 | offset 0.25 uV off |
| chgtol 3e-14 | 56,670 | |
| chgtol 5e-14 | 51,943 | |
| chgtol 1e-13 | 43,980 | offset 0.02 uV off |

With chgtol at 1e-13 (commit 94508b0) the clean-clone CI run stopped 3 of its whole-circuit runs at ss_cold with 'timestep too small' at node ibias, 4 to 5 ns after a rising clock edge, and at 5e-14 one of ten calibration samples at ss_cold stopped the same way. A probe of one of them showed clkd ringing from point to point by 0.3 mV on steps that had grown to 1.8 ns, up to the next edge of the clock generator, where Newton failed at every step size. clkd is the clock generator's buffer into the logic's bridge, whose input holds no charge, and the netlist gave that route no estimated wire load, so the node had only its own drain junctions. gmin at 1e-10, itl4 at 100, 1 Mohm or 10 pF on IBIAS and wider bridge thresholds left the failure in place. Damping the trapezoidal rule (xmu at 0.49) cleared those cases, but the next CI run then stopped at ff_hot. With 20 fF on clkd and on rstn_in, the reset buffer's output into the same bridge, as on the other routes between blocks, those cases ran through at chgtol 1e-13 without damping, but the clean-clone CI run of commit 5e677ec then stopped two calibration samples and the agreement ramp at ss_cold the same way. A probe of calibration sample 4 showed the clock generator's own ckb alternating in sign from point to point, from 2.3 mV down to 63 uV, with ck and the gates it drives, on steps that had grown to 1.4 ns, 4.2 ns after the rising edge, where Newton failed at every step size. A node of a few femtofarads holds far less charge than either tolerance, so neither chgtol nor a wire load of that size bounds its ringing. At chgtol 5e-14, with the loads kept, both failing calibration samples, the other eight calibration samples at ss_cold, ff_hot sample 1 and the agreement ramp at ss_cold ran through, and the two failing samples took 223 and 227 s against 286 and 265 s with the default. The bench board takes chgtol at 5e-14.

The clean-clone CI run of that change (commit f10d67d) passed, in 35.4 minutes on 8 cores with 206 CPU minutes of spec benches, still over both limits. Eight ss_cold calibration decks of the run of commit 2679f62, run again side by side on the same machine, took 2,096 s in all against 1,691 s in that run, so part of the excess was the machine's own speed, which does not hold from one run to the next. The noise and stability benches had spent most of their time in three transients of 6.1 us per corner, one for each gain, each simulating the same start from zero supply. One transient of 10.1 us now holds a 1.1 us amplify phase at gains 1, 2 and 4 in turn, with two track phases at the next gain between them, and keeps the node voltages at the end of each. Those transients and the input-current bench also take a 10 ns step limit in place of 2 ns. At tt the noise moved from 73.8526 to 73.8616 uV at gain 2 and from 65.7182 to 65.7301 uV at gain 4, and the margins from 80.1601 to 80.1223 degrees at gain 2 and from 92.8246 to 92.76 degrees at gain 4, with gain 1 unchanged to the last digit; the pin current moved by 0.3 nA at tt and ss_cold. The settling bench keeps its 2 ns limit: at 10 ns its rows moved by up to 1.9 uV and its line figures by up to 15 uV at ss_cold. The clean-clone CI run of commit 5c46a51 then passed in 24.4 minutes on 8 cores, with 161.3 CPU minutes of benches, faults and core benches, and the noise and stability benches took 5.1 and 3.2 CPU minutes against 17.4 and 10.2 in the run of commit f10d67d.

## Gain-1 and gain-2 steps at fast transistors, 1.14 V and 125 C

At fast transistors, 1.14 V and 125 C with bcs passives, a crossing of the specification's ranges outside the sign-off corners, the gain-1 step reads 136.0 uV and the gain-2 step 146.4 uV at 200 ns against 122 uV (`signoff sim bench/records/filsa.toml settling --corner ff_hot --at vdd=1.14 --at temp=125`, commit cc4e478). Against a line fitted from 400 to 700 ns they read 142.5 and 109.3 uV; the gain-2 figure takes in the held output's droop of 0.21 mV/us there, the gain-1 figure does not.

A copy of that deck that also wrote the output common mode showed the cause at gain 1. The output common mode is 48.8 mV below vcmo 100 ns into the phase and recovers with a time constant of about 76 ns (27.2 mV at 150 ns, 13.1 mV at 200 ns), and the differential error follows it at about 1.1 percent of the common-mode error from 150 ns on (428 uV at 150 ns, 142 uV at 200 ns). It is the common-mode tail of "Compensation that follows the gain", turned into a differential error at the low supply, now with bcs passives.

One attempt, on copies with the CMFB's capacitors changed in its extracted netlist, the storage capacitors kept at 1.5 times the sense capacitors (settling bench):

| CMFB sense capacitors | Gain 1 at the crossing | Gain 2 at the crossing | Gain 1 at ff_hot | Gain 4 at ss_cold |
|---|---|---|---|---|
| 500 fF, as built | 136.0 uV | 146.4 uV | 41.1 uV | 33.1 uV |
| 750 fF | 133.1 uV | 159.6 uV | 45.2 uV | 35.7 uV |
| 1 pF | 137.9 uV | 170.2 uV | 50.3 uV | 37.7 uV |

Larger sense capacitors also load the outputs differentially, so gain 2 and the sign-off corners lost more than gain 1 gained, and the CMFB was left as built. A faster common-mode loop that does not load the outputs, or a second stage whose two halves sit at the same distance from triode at 1.14 V, are what remain to try. The two steps stay in the list of open items with the droop.
