# Records outside CI

These runs are too long for CI or lie outside the three sign-off corners. The THD record was made on the circuit of commit 3721bde and the model of commit 61d523e, before the compensation was split into segments, and has not been run again since. The crossings were made with `make crossings` on commit 510e9c9, with the Cc segments of 11.5, 7.5, 4.6 and 3.0 pF. Later commits add 20 fF on two of the logic's inputs and set ngspice's charge tolerance to 5e-14; at the three sign-off corners and at ss_cold moved to 125 C they moved the settling figures by 0.4 uV at most (clean-clone CI runs of commits 2679f62 and 5c46a51), and the crossings were not run again. The OTA, the CMFB and the trim DAC are simulated from their extracted layout with the fingers merged, and the other blocks from their schematic. `make thd` and `make crossings` run them again and leave each run's table in `build/records`.

## Whole-circuit THD

`make thd` runs the whole circuit on a coherent tone at gain 1, 0.8 Vpp differential, 31 cycles in 64 samples at 2 MS/s (968.75 kHz), with reset held and the trim at mid-scale (`bench/thd.spice`). It then runs the model bench at the same corner, which gives the figure that the specification judges (497 cycles in 1024 samples, 970.7 kHz), and `measure/records.py` prints both side by side. It covers the three sign-off corners and the three crossings below. The tone starts at 10 us, the time that the start-up row allows, and the record at 10.4 us. A 1024-sample record of the whole circuit would take about 512 us of transistor transient, so the spectrum uses 64 held samples, and the harmonics up to the seventh fall on separate bins. Where the transistors read above -90 dBc, the model must agree with them within 2 dB.

The tables below come from the two benches of `make thd` run as separate runs at each corner, `signoff sim bench/records/filsa.toml thd --corner C` on the circuit of commit 3721bde (later commits change only comments in its netlists) and `signoff sim bench/records/filsa.toml model --corner C` on the model of commit 61d523e, and `python3 -m measure.records` read their folders. Each whole-circuit run took about 10 minutes with three at once.

| Corner | Transistors | Model | Model minus transistors |
|---|---|---|---|
| tt | -87.8 dBc | -87.4 dBc | +0.3 dB |
| ss_cold | -76.6 dBc | -76.1 dBc | +0.5 dB |
| ff_hot | -96.2 dBc | -98.3 dBc | -2.1 dB |
| ss_cold_bcs | -79.5 dBc | -77.4 dBc | +2.1 dB |
| ff_hot_low | -91.2 dBc | -91.8 dBc | -0.6 dB |
| ss_hot_high | -90.2 dBc | -92.0 dBc | -1.9 dB |

The harmonics, in dBc:

| Corner | Source | HD2 | HD3 | HD4 | HD5 | HD6 | HD7 |
|---|---|---|---|---|---|---|---|
| tt | transistors | -113.1 | -87.8 | -134.8 | -109.7 | -139.5 | -119.1 |
| tt | model | -162.1 | -87.5 | -176.5 | -109.5 | -193.0 | -124.0 |
| ss_cold | transistors | -107.0 | -77.6 | -125.6 | -84.1 | -119.6 | -92.1 |
| ss_cold | model | -150.7 | -76.9 | -176.7 | -84.1 | -183.9 | -94.4 |
| ff_hot | transistors | -102.0 | -97.5 | -118.3 | -119.7 | -132.3 | -133.6 |
| ff_hot | model | -160.9 | -98.3 | -172.0 | -119.1 | -221.5 | -168.6 |
| ss_cold_bcs | transistors | -108.8 | -80.8 | -126.3 | -86.0 | -138.4 | -93.1 |
| ss_cold_bcs | model | -150.8 | -78.2 | -176.4 | -85.3 | -183.9 | -95.7 |
| ff_hot_low | transistors | -107.5 | -91.5 | -131.5 | -107.0 | -126.8 | -115.8 |
| ff_hot_low | model | -150.0 | -91.9 | -157.1 | -108.2 | -211.6 | -128.2 |
| ss_hot_high | transistors | -103.0 | -90.4 | -120.4 | -117.3 | -135.5 | -125.5 |
| ss_hot_high | model | -160.9 | -92.1 | -173.9 | -116.2 | -216.8 | -122.6 |

At every corner the odd harmonics are the input switch's tracking lag, tau(v) dv/dt, seen from the bench's 50 ohm source. At the two cold corners the transmission gate's resistance peaks at mid-input (1.5 to 12.4 ohm at ss_cold), because both of its devices are near threshold, and that peak sets the third and fifth harmonics. The bcs capacitors load the gate with 12 percent less, so ss_cold_bcs reads lower. At tt the gate is flat (1.0 to 3.5 ohm), and the 50 ohm source matters as much as the gate itself, because it charges a capacitance at the pin and the plate that changes by 0.7 pF over the input (the gate's junctions and its well). The switch deck gives -89.7 dBc of third harmonic from the source to the pin alone and -100.4 dBc from the pin to the plate alone. The hot corners are at or below -90 dBc. There the transistors also carry a second harmonic of -102 to -103 dBc, which the model, balanced by construction, does not carry and which was not traced.

The model agrees within 2 dB wherever the transistors read above -90 dBc, except at ss_cold_bcs, where it reads 2.1 dB high (third harmonic 2.6 dB high). A hand probe on a copy of `bench/thd.spice` that also wrote the bottom plates and X traced it. At each opening of the top plates the third harmonic of the plates alone was -78.6 dBc (switch deck -78.2 dBc), that of the plates less X -79.5 dBc, and that of the held output -80.8 dBc. The model takes the plates alone with X held ideal, so the gap lies in the top plates, whose own third harmonic (-91.5 dB of the tone) partly cancels that of the plates, and in the amplify phase. At ss_cold the same probe gave -77.5, -77.7 and -77.6 dBc against -76.9 dBc from the switch deck. In both cases the model errs on the high side. A switch deck that took the lag to the plate less X gave the same third harmonic to 0.001 dB, so the top plates' part lies in the large-signal sampling event, which the small-signal deck cannot see (Design notes, "Top-plate lag in the model's switch").

## Crossings

`make crossings` runs each block's short benches once at the crossings of transistors against passives that the specification's ranges allow: slow transistors, -40 C and 1.14 V with bcs passives (ss_cold_bcs), fast transistors, 125 C and 1.14 V with wcs passives (ff_hot_low), and slow transistors, 125 C and 1.26 V with typical passives (ss_hot_high). The calibration runs the nominal sample only. It then runs the settling bench at every crossing of 1.14 and 1.26 V with -40 and 125 C, for tt, ss and ff transistors, each with its own passives. The tables below are that run's, on commit 510e9c9, about 14 minutes on 8 cores. The settling bench gives each step twice: against its value 400 ns into the amplify phase, as the settling rows read it, and against a line fitted to the output from 400 to 700 ns, which leaves out a droop of the held output.

| Row | Limit | ss_cold_bcs | ff_hot_low | ss_hot_high |
|---|---|---|---|---|
| Input switch third harmonic | at most -76 dBc | -78.2 | -92.8 | -92.2 |
| Input pin current at the ends of the range | at most 1 uA | 0.126 | 0.116 | 0.102 |
| Input well against its pin | at most 20 mV | 0.000005 | 0.025 | 0.001 |
| Start-up | at most 10 us | 5.58 | 7.14 | 5.03 |
| Settling, gain 1, 200 ns | at most 122 uV | 21.5 | 103.5 | 51.0 |
| Settling, gain 2, 200 ns | at most 122 uV | 9.5 | 80.3 | 22.8 |
| Settling, gain 4, 200 ns | at most 122 uV | 25.1 | 118.6 | 11.4 |
| Settling against the line, gain 1 | at most 122 uV | 8.1 | 104.3 | 53.8 |
| Settling against the line, gain 2 | at most 122 uV | 12.9 | 34.3 | 26.3 |
| Settling against the line, gain 4 | at most 122 uV | 24.2 | 28.7 | 16.6 |
| Differential phase margin, gain 1 | at least 60 deg | 74.2 | 73.4 | 70.9 |
| Differential phase margin, gain 2 | at least 60 deg | 83.3 | 81.4 | 78.7 |
| Differential phase margin, gain 4 | at least 60 deg | 96.4 | 93.5 | 90.5 |
| CMFB phase margin | at least 45 deg | 89.3 | 94.1 | 90.8 |
| First-stage common-mode margin | at least 45 deg | 66.4 | 69.2 | 65.3 |
| Offset after calibration, nominal | at most 1000 uV | 151 | 201 | 155 |
| Cycles to DONE | at most 40 | 22.5 | 22.5 | 22.5 |
| OTA gain over VCMO plus or minus 0.25 V | at least 66 dB | 76.3 | 67.6 | 72.4 |
| CMFB common-mode error | at most 10 mV | 5.68 | 1.86 | 1.96 |
| Trim DAC step error | at most 0.5 LSB | 0.014 | 0.007 | 0.007 |

Every case is met. At ff_hot_low the held output falls by 0.73 mV/us, so the gain-4 figure reads 118.6 uV, while the step is within 28.7 uV of the line (Design notes, "Gain-4 step at slow transistors and 125 C"). The gain-1 step there reads 103.5 uV, because the output common mode recovers slowly after the first stage slews and the low supply turns that tail into a differential error (Design notes, "Compensation that follows the gain").

Settling at each crossing of supply and temperature, in uV at 200 ns against at most 122 uV, each figure against the 400 ns value and, after the slash, against the line:

| Transistors, passives | VDD | Temperature | Gain 4 | Gain 2 | Gain 1 |
|---|---|---|---|---|---|
| tt, typical | 1.14 V | -40 C | 18.1 / 17.6 | 5.0 / 5.7 | 27.4 / 27.5 |
| tt, typical | 1.26 V | -40 C | 9.0 / 9.0 | 7.1 / 7.8 | 25.2 / 28.4 |
| tt, typical | 1.14 V | 125 C | 27.3 / 0.1 | 58.6 / 58.0 | 112.8 / 114.5 |
| tt, typical | 1.26 V | 125 C | 3.9 / 14.6 | 22.0 / 23.3 | 47.7 / 51.6 |
| ss, wcs | 1.14 V | -40 C | 33.2 / 31.1 | 15.7 / 17.8 | 37.5 / 22.1 |
| ss, wcs | 1.26 V | -40 C | 10.4 / 10.3 | 7.0 / 7.7 | 32.8 / 30.9 |
| ss, wcs | 1.14 V | 125 C | 30.9 / 31.3 | 40.0 / 43.4 | 108.4 / 103.0 |
| ss, wcs | 1.26 V | 125 C | 27.7 / 31.4 | 26.7 / 30.3 | 56.0 / 57.2 |
| ff, bcs | 1.14 V | -40 C | 17.9 / 17.7 | 0.7 / 0.5 | 18.7 / 21.9 |
| ff, bcs | 1.26 V | -40 C | 9.7 / 9.4 | 0.1 / 0.5 | 17.4 / 20.3 |
| ff, bcs | 1.14 V | 125 C | 210.6 / 35.3 | 146.5 / 109.4 | 136.1 / 142.7 |
| ff, bcs | 1.26 V | 125 C | 38.0 / 10.3 | 31.9 / 21.6 | 41.1 / 45.2 |

The gain-4 step holds within 122 uV at every crossing. At fast transistors, 1.14 V and 125 C with bcs passives the held output falls by 0.84 mV/us, so the gain-4 figure against the 400 ns value reads 210.6 uV, and the step itself is within 35.3 uV of the line. The gain-1 and gain-2 steps miss 122 uV at that crossing, gain 1 against either reference and gain 2 against the 400 ns value, and stand in signoff/pending. The slow crossings with wcs passives at 1.14 V are the sign-off corner ss_cold and the row settling_slow_hot.
