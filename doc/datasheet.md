# Filsa sample-and-hold

Filsa is a fully differential switched-capacitor sample-and-hold with gains of 1, 2 and 4 on IHP SG13G2. It drives the 12-bit SAR converter of a data-acquisition chip at 2 MS/s, with 2 pF per side in place of the SAR's capacitor array. After every reset it calibrates the offset of its own amplifier, and a test port lets you load and read back the trim code.

The input is sampled on a fixed 6 pF per side. That capacitance was sized once, from the sqrt(kT/C) noise budget at 125 C, and each gain is made by switching feedback capacitance, so the sampled noise does not depend on the gain. Acquisition time is paid for with switch width: the input transmission gates are 1300/1300 um. The OTA's compensation follows the gain, so each gain's loop crosses over near the same frequency and gain 1 integrates no more amplifier noise than it needs.

## Block diagram

```
            CLK  RSTN  GAIN[1:0]  TLOAD TCODE[5:0]    IBIAS
             |    |      |          |      |             |
        +----v----v------v----+     |      |        +----v----+  VCMI, VCMO, bias lines
        |      clock_gen       |----|------|------->|  bias   |------------------+
        +----^----------+------+    |      |        +---------+                  |
             | cal      | phases    |      |                                     |
        +----+----------v-+<--------+------+  cmp   +------------+               |
        |  calibration.sv |<----------------------- | comparator |<---------+    |
        |   (d_cosim)     |---> TREAD[5:0], DONE    +------------+          |    |
        +--------+--------+                                               |    |
                 | trim[5:0]   +-----------+                              |    |
                 +------------>| trim_dac  |                              |    |
                               +-----+-----+                              |    |
 INP,INN  +------------+  X+,X-  +--v--+   OUTP,OUTN                      |    |
 ------->|  sc_array   |-------->| ota |----------------------------------+----> to SAR, 2 pF per side
          | Cs, Cf, TG  |<--------|     |<--+                                  |
          +------------+  OUT fb  +-----+   | vcmfb                            |
                                   +------+ |                                  |
                                   | cmfb |-+<---------------------------------+
                                   +------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.14 to 1.26 V |
| INP, INN | input | differential input, common mode 0.6 V, full scale plus or minus 0.5 V divided by the gain; leakage at most 0.13 uA at the end of the track phase (ss_cold), and each track phase also draws the charge of Cs from the pin |
| OUTP, OUTN | output | common mode VDD/2, each side VDD/2 plus or minus 0.25 V at full scale, for a load of 2 pF per side |
| CLK | input | 2 MHz sample clock, 50 percent duty; high is the track phase |
| RSTN | input | active low; its release starts the calibration |
| GAIN0, GAIN1 | input | gain select; change them only in a track phase, and discard the sample of that cycle |
| IBIAS | input | 10 uA bias current, sunk to VSS |
| DONE | output | calibration done, on the 23rd rising CLK edge after RSTN is released |
| TLOAD | input | trim override request, active high, 210 kohm pull-down |
| TCODE[5:0] | input | trim code to load, 210 kohm pull-downs |
| TREAD[5:0] | output | trim code in use |

## Operation

CLK high is the track phase and CLK low the amplify phase. While CLK is high, the bottom plates of Cs follow INP and INN through the input transmission gates, the top plates (X+ and X-) are held at VCMI, and the OTA's outputs and its first stage are reset. An early phase opens the top-plate switches before the input gates, so the sampling instant does not depend on the input. The wells of the input gates' PMOS follow the input while CLK is high and return to VDD while it is low. The devices that pull them to VDD sit in a well of their own, so at the end of the track phase an input pin draws only leakage. Every track phase also draws the charge of Cs from the pin, so a source or anti-alias filter must supply it. While CLK is low, the bottom plates of both sides are shorted and held at a half-supply tap of the array, the OTA closes its loop through the selected feedback units, and the output settles to the gain times the sampled input. The SAR samples the output at the next rising edge of CLK, 250 ns into the amplify phase.

GAIN1 and GAIN0 select the feedback capacitance and the OTA's compensation:

| GAIN1 GAIN0 | Gain | Cf per side | Cc per side | Extra output load per side |
|---|---|---|---|---|
| 00 | 1 | 6 pF | 11.5 pF | 3 pF |
| 01 | 2 | 3 pF | 7.5 pF | 3 pF |
| 10 | 4 | 1.5 pF | 4.6 pF | none |
| 11 | reserved for a later gain of 8 | 0.75 pF | 3.0 pF | none |

Change them only in a track phase, and discard the sample of that cycle.

## Compensation

The OTA is a two-stage Miller amplifier whose Cc is split into four segments per side, each an rppd zero resistor in series with a cap_cmim, switched from the first-stage output by an NMOS that the gain decode drives. Every segment has the same Rz Cc of 8.1 ns, so any set of them in parallel keeps the zero where one Rz Cc would. An idle segment is held at the output by a small PMOS, so its switch node stays inside the rails. At gains 1 and 2 a transmission gate also adds 3 pF on each output, which narrows the second stage's noise bandwidth. By beta gm1 / Cc, gains 1 and 2 are each 4 percent faster than gain 4. Their 3 pF load slows them, so measured, gain 1 crosses over 0.82 to 0.99 times as fast as gain 4 and gain 2 0.87 to 1.00 times, and every gain's loop crosses over between 12.5 and 15.6 MHz at every corner.

The second stage and its replica are biased by a beta multiplier inside the OTA, whose resistor is the same rppd as the zero resistors, so gm2 Rz holds over process, supply and temperature and the zero stays where it was placed. The cell draws a small start-up current from IBIAS, so it has no zero-current state, and it comes within 5 mV of its final level 2.2 us after a start from zero supply at ss_cold. The CMFB takes its reference from a branch of that cell, so the output common mode follows the second stage's current.

## Calibration

Releasing RSTN starts the calibration. The logic waits 13 cycles for the amplifier and its common-mode loop to start, then runs a priming trial whose decision is dropped, and then a successive-approximation search over the 6-bit trim code, one bit a cycle from the MSB. During calibration the input gates are off and X+ and X- are held at VCMI. In each trial the OTA integrates its own offset, with the trial code applied, open loop for the 250 ns that CLK is high, and the comparator decides at the falling edge. DONE rises on the 23rd rising edge of CLK after RSTN is released, and the code is then held until the next reset. Every sample taken before DONE is invalid.

One trim step is about 0.31 mV at the input at tt (0.15 mV at the OTA's input), so the residual offset after calibration is at most half a step plus the sampling switches' charge-injection mismatch.

## Trim test port

The test port sets the trim code for test and reads it back. Hold TLOAD high and drive the code on TCODE[5:0]. The request passes a two-stage synchroniser, so the code is loaded on the third rising edge of CLK after TLOAD rises, any search in progress ends and DONE goes high. Keep TCODE stable from TLOAD rising until two clock cycles after TLOAD falls. The loaded code is then held until the next reset. TREAD[5:0] always shows the code in use, including each trial code of a search. A request that lies between two rising edges is not seen. The test pins have 210 kohm pull-downs, so they can be left open in normal use.

## Characteristics

Every figure below comes from one clean-clone run of `.ci/run` on commit 5c46a51 (2026-12-26, SIGNOFF PASS for both configurations, 24.4 minutes on 8 cores). The OTA, the CMFB and the trim DAC are simulated from their extracted layout and the other blocks from their schematic (source "extracted core"). Rows of the model take its parameters from block runs on the extracted core at the same corner. The corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, wcs passives) and ff_hot (1.26 V, 125 C, bcs passives), with 10 fixed-seed mismatch samples where a row asks for them.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Input-referred noise at gain 1 (estimate) | at most 150 uV | 117.4 uV (86.0 to 117.4) | ff_hot | extracted core, .noise and kT/C |
| Noise, stretch | at most 110 uV | 117.4 uV, missed (stretch) | ff_hot | extracted core |
| Settling at gain 4, 200 ns into the amplify phase | at most 122 uV | 38.0 uV (13.6 to 38.0) | ff_hot | extracted core |
| Offset after start-up calibration, 10 samples a corner | at most 1 mV | 407 uV | ff_hot, sample 5 | extracted core with logic |
| Offset before trim, printed | none | -1762 to +1205 uV | every corner | extracted core with logic |
| Cycles from RSTN release to DONE | at most 40 | 22.5 | every corner and sample | extracted core with logic |
| Gain 1 error, 10 samples a corner | at most 1 % | 0.079 % | ff_hot, sample 4 | extracted core with logic |
| Gain 2 error | at most 1 % | 0.122 % | ff_hot, sample 4 | extracted core with logic |
| Gain 4 error | at most 1 % | 0.206 % | ff_hot, sample 9 | extracted core with logic |
| Phase margin, differential loop at gain 1 | at least 60 deg | 71.7 deg (71.7 to 75.9) | ff_hot | extracted core |
| Phase margin, CMFB loop | at least 45 deg | 90.4 deg | ff_hot | extracted core |
| Start-up from zero supply, output common mode within 10 mV | at most 10 us | 6.79 us (5.00 to 6.79) | ss_cold | extracted core |
| Supply power at 2 MS/s | at most 2 mW | 1.20 mW | tt | extracted core with logic |
| Held 16-step ramp against gain times input, typical | at most 0.5 %FS | 0.086 %FS | tt | extracted core with logic |
| Held ramp, every corner | at most 1 %FS | 0.121 %FS | ff_hot | extracted core with logic |
| THD at gain 1, 0.8 Vpp, 970.7 kHz | at most -70 dBc | -76.1 dBc (-98.0 to -76.1) | ss_cold | model |
| THD, stretch | at most -76 dBc | -76.1 dBc, met (stretch) | ss_cold | model |
| SNDR at gain 1, recorded | none | 67.5 to 69.3 dB | every corner | model |
| Model against transistors on the ramp | at most 0.05 %FS | 0.0173 %FS | ff_hot | model and extracted core |
| Offset at -40 C with the 27 C code, printed | none | -112 to +313 uV | tt, 5 samples | extracted core with logic |
| Offset at 125 C with the 27 C code, printed | none | -19 to +711 uV | tt, 5 samples | extracted core with logic |
| Logic testbench failures | 0 | 0 of 649 checks | | logic in Icarus |
| Unknown outputs after reset | 0 | 0 | | logic in Icarus |
| Setup slack, slow / fast | at least 0 ns | 198.3 / 198.7 ns | Liberty corners | stock flow |
| Hold slack, slow / fast | at least 0 ns | 0.487 / 0.198 ns | Liberty corners | stock flow |
| Detailed-route violations | 0 | 0 | | stock flow |
| Settling at gain 1, 200 ns (project) | at most 122 uV | 41.1 uV (31.6 to 41.1) | ff_hot | extracted core |
| Settling at gain 2, 200 ns (project) | at most 122 uV | 31.9 uV (12.1 to 31.9) | ff_hot | extracted core |
| Settling at gain 4, slow transistors at 1.14 V and 125 C, wcs passives (project) | at most 122 uV | 30.8 uV | ss_cold moved to 125 C | extracted core |
| Phase margin, differential loop at gain 2 (project) | at least 60 deg | 78.8 deg (78.8 to 86.2) | ff_hot | extracted core |
| Phase margin, differential loop at gain 4 (project) | at least 60 deg | 89.5 deg (89.5 to 101.1) | ff_hot | extracted core |
| Input-referred noise at gain 1, aim (project) | at most 120 uV | 117.4 uV | ff_hot | extracted core |
| Input-referred noise at gain 2, printed (project) | none | 64.2 to 142.0 uV | every corner | extracted core |
| Input-referred noise at gain 4, printed (project) | none | 56.8 to 155.3 uV | every corner | extracted core |
| Supply power, aim (project) | at most 1.5 mW | 1.20 mW | tt | extracted core with logic |
| Second-stage bias within 5 mV of its final level from zero supply (project) | at most 10 us | 2.23 us (1.13 to 2.23) | ss_cold | extracted core |
| First-stage common-mode margin (project) | at least 45 deg | 64.0 deg | ff_hot | extracted core |
| Memory of the previous sample (project) | at most 122 uV | 1.34 uV | ff_hot | extracted core with logic |
| Input switch third harmonic, seen from the source (project) | at most -76 dBc | -76.92 dBc | ss_cold | switch schematic |
| Input pin current at 0.35 or 0.85 V, end of the track phase (project) | at most 1 uA | 0.13 uA (0.09 to 0.13) | ss_cold | extracted core with logic |
| Input switch well against its pin, end of the track phase (project) | at most 20 mV | 0.022 mV | ff_hot | extracted core with logic |

Every binding row is met at every corner, and the gain-4 step is also met at slow transistors, 1.14 V and 125 C with wcs passives, a crossing of the ranges that none of the three corners reaches. At fast transistors, 1.14 V and 125 C the held output droops, and the gain-1 and gain-2 steps miss 122 uV there with bcs passives (Open items). The figure column gives the worst value and, where it helps, the range over the corners. The supply power is 0.89 mW at ss_cold and 1.76 mW at ff_hot, where the constant-gm bias raises the second stage's current.

## Noise

The noise figure is an estimate from .noise of the held amplify phase plus the sampled kT/C of the array, because ngspice has no periodic noise analysis. The sampled term is 2 kT (Cs + Cf + Cp) / Cs^2, with Cp read at X in a pass held in the track phase, the state whose charge the opening top plates sample. At ff_hot, where the budget is tightest, Cp is 800 fF, and the sampled kT/C at gain 1 is 66.1 uV and takes 19.4 percent of the power of the 150 uV limit. The amplify phase adds 97.0 uV, of which the OTA's first stage gives 66.4 uV, its second stage with the Cc segments' switches and zero resistors 66.8 uV, and the switches, the CMFB and the bias 23.6 uV, each found by running .noise again with that stage's devices made noiseless. The total is 117.4 uV. The segmented Cc is what brings it there: with one Cc of 5.6 pF for every gain the same bench read 146.7 uV (clean-clone CI run of commit 3fab76f).

| Gain | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 97.7 uV | 86.0 uV | 117.4 uV |
| 2 | 73.9 uV | 64.2 uV | 142.0 uV |
| 4 | 65.7 uV | 56.8 uV | 155.3 uV |

The sampled term shrinks with the gain, because Cf is smaller, while the amplify phase is divided by the gain. At ff_hot most of the estimate at gains 2 and 4 lies between 1 and 100 kHz, far below the sample rate, where the held amplify phase of .noise has no reset, so the figures at gains 2 and 4 are printed and not held to a limit.

![Output noise density](noise_density.png)

## Offset and temperature drift

The calibration trims the offset at the temperature where RSTN is released. The drift bench calibrates at 27 C, reads the code back on TREAD, loads it through TLOAD and TCODE, and measures the input-referred offset again at -40 C and at 125 C, all in one ngspice session per mismatch sample, so the mismatch draw is the same. These figures are printed and not gated.

| Sample | Code | Offset at 27 C (calibration bench) | Offset at -40 C | Offset at 125 C |
|---|---|---|---|---|
| 1 | 27 | 130 uV | -112 uV | 471 uV |
| 2 | 32 | 248 uV | 313 uV | 153 uV |
| 3 | 34 | 182 uV | 19 uV | 411 uV |
| 4 | 32 | 52 uV | 105 uV | -19 uV |
| 5 | 31 | 237 uV | -101 uV | 711 uV |

The 27 C column is the calibration bench's offset for the same seed at tt, which is a separate run, so it is given for comparison only. The worst offset after a temperature move is 711 uV, inside the 1 mV that the specification sets for the offset after calibration. It is larger than with the fixed second-stage current of the earlier design (at most 360 uV), and the cause has not been traced.

If you need the offset held over temperature, calibrate at the operating temperature, or load a code measured there through the test port.

## Linearity

The specification judges THD on the model, whose parameters come from block runs at each corner: the input switch's tracking lag and static error against input, seen from the bench's 50 ohm source, the OTA's transfer over its output swing, the closed-loop steps at each gain and the noise terms. It runs a coherent tone of 497 cycles in 1024 samples (970.7 kHz at 2 MS/s, 0.8 Vpp differential, gain 1). THD is taken with the model's noise off and SNDR with it on.

| Corner | THD (noise off) | HD3 | HD5 | SNDR (noise on) | Ramp against transistors | Trim code, transistors / model |
|---|---|---|---|---|---|---|
| tt | -87.4 dBc | -87.5 dBc | -109.5 dBc | 69.1 dB | 0.0032 %FS | 31 / 31 |
| ss_cold | -76.1 dBc | -76.9 dBc | -84.1 dBc | 69.3 dB | 0.0073 %FS | 31 / 31 |
| ff_hot | -98.0 dBc | -98.0 dBc | -118.5 dBc | 67.5 dB | 0.0173 %FS | 31 / 31 |

SNDR is set by the noise: the 0.28 V rms tone against about 100 uV rms of sampled and amplify-phase noise. In the agreement bench the model holds the code that the transistors read back, and runs its own search beside it.

The whole circuit cannot afford 1024 samples in CI, so `make thd` records a 64-sample coherent tone (31 cycles, 968.75 kHz) on the transistors outside CI, beside the model at the same corner (circuit of commit 3721bde, model of commit 61d523e). That record predates the segmented compensation and has not been run again.

| Corner | Whole circuit | Model | Model minus whole circuit |
|---|---|---|---|
| tt | -87.8 dBc | -87.4 dBc | +0.3 dB |
| ss_cold | -76.6 dBc | -76.1 dBc | +0.5 dB |
| ff_hot | -96.2 dBc | -98.3 dBc | -2.1 dB |
| ss_cold_bcs | -79.5 dBc | -77.4 dBc | +2.1 dB |
| ff_hot_low | -91.2 dBc | -91.8 dBc | -0.6 dB |
| ss_hot_high | -90.2 dBc | -92.0 dBc | -1.9 dB |

At every corner the distortion is the input switch's tracking lag seen from the 50 ohm source. At the cold corners the transmission gate's resistance peaks at mid-input, where both of its devices are near threshold. At tt the source charging the changing junction capacitance at the pin and the plate matters as much as the gate. The model carries both, and agrees with the whole circuit within 2 dB wherever the whole circuit reads above -90 dBc, except at ss_cold_bcs, where it reads 2.1 dB high. There the top plates' own tracking error partly cancels that of the bottom plates, and the model holds the top plates ideal.

![Model spectrum](model_spectrum.png)

## Area

| Block | Area | Source |
|---|---|---|
| OTA | 72,514 um2 (273.7 x 264.9 um) | drawn, signoff/core.toml |
| CMFB | 3,172 um2 (91.4 x 34.7 um) | drawn, signoff/core.toml |
| trim DAC | 4,598 um2 | drawn, signoff/core.toml |
| capacitor array | 22,637 um2 of capacitor plate | schematic, 32 units of 22.3 x 22.3 um and the 82 x 82 um tap capacitor |
| calibration logic | 158 cells of 2,330 um2, in a 13,553 um2 die at 30 percent utilisation | stock flow, sg13g2_stdcell |

The capacitor array, the comparator, the clock generator and the bias block are not drawn yet, so the total area of Filsa is not known.

## Calibration logic

The calibration logic is synthesisable SystemVerilog (rtl/calibration.sv). In the whole-circuit benches it runs inside ngspice through d_cosim and Verilator. A cocotb testbench on Icarus checks it against the model's comparator (649 checks in 8 tests, none failed), and a reset test that starts every input and register at X finds 0 unknown outputs. The kit's stock OpenROAD flow hardens it with sg13g2_stdcell at a 2 MHz clock, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 percent derate.

| Figure | Value |
|---|---|
| Setup slack, slow / fast | 198.3 / 198.7 ns |
| Hold slack, slow / fast | 0.487 / 0.198 ns |
| Detailed-route violations | 0 |

## Curves

The curves are drawn by `doc/figures.py` (`make figures`) from the waveform files of the run named above. The layout pictures are drawn by `layout/picture.py` (`make pictures`) from the same GDS.

![Settling at each gain](settling.png)

![Ramp error](ramp_error.png)

| OTA | CMFB | Trim DAC |
|---|---|---|
| ![OTA layout](ota_layout.png) | ![CMFB layout](cmfb_layout.png) | ![Trim DAC layout](trim_dac_layout.png) |

## Open items

Every binding row is met. The specification's later gain-8 setting, with a bootstrapped input switch, is not built yet: GAIN = 11 selects one feedback unit and the 3 pF Cc segment, but the setting has no switch, rows or model. At ss_cold_bcs the model's THD reads 2.1 dB above the whole circuit's in the last `make thd` record, against an agreement of 2 dB, and the model errs on the high side there. That record predates the segmented compensation. At the crossings of transistors against passives the settling at every gain and the OTA's gain are met. At every crossing of 1.14 and 1.26 V with -40 and 125 C, at tt, ss and ff transistors with their own passives, the gain-4 step is within 122 uV of a line fitted to the held output from 400 to 700 ns (at most 35.3 uV). At fast transistors, 1.14 V and 125 C the held output droops by up to 0.84 mV/us, so against its value 400 ns into the phase the gain-4 step reads 210.6 uV there with bcs passives, and the gain-1 and gain-2 steps miss 122 uV at that crossing (136.1 and 146.5 uV). The droop has not been traced (records of the repository, "Crossings").
