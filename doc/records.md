# Records outside CI

These runs are too long for CI or lie outside the three sign-off corners. The THD record was made on commit 5717b33. The crossings were made on commit da38374, and the rows that the second-stage PMOS of 111 um can move (the OTA's gain, the CMFB error, the trim step and the settling at ff_hot_low) again on commit fcdbd66, which has that PMOS. The trim test port, added between the two, is the only other circuit change. The OTA, the CMFB and the trim DAC are simulated from their extracted layout with the fingers merged, and the other blocks from their schematic. `make thd` and `make crossings` run them again and leave each run's table in `build/records`.

## Whole-circuit THD

`make thd` runs the whole circuit on a coherent tone at gain 1, 0.8 Vpp differential, 31 cycles in 64 samples at 2 MS/s (968.75 kHz), with reset held and the trim at mid-scale (`bench/thd.spice`). The table below comes from `make thd` on commit 5717b33. The tone starts at 10 us, the time that the start-up row allows, and the record at 10.4 us. A 1024-sample record of the whole circuit would take about 512 us of transistor transient, so the spectrum uses 64 held samples, and the harmonics up to the seventh fall on separate bins. The row is the specification's -70 dBc, which the specification judges on the model; the plan aims at -74 dBc.

| Corner | THD | SNDR | HD2 | HD3 | HD4 | HD5 | HD6 | HD7 |
|---|---|---|---|---|---|---|---|---|
| tt | -83.7 dBc | 83.7 dB | -113.0 | -83.7 | -138.8 | -104.4 | -133.4 | -107.8 |
| ss_cold | -76.6 dBc | 76.5 dB | -105.2 | -77.5 | -134.2 | -84.1 | -126.3 | -92.3 |

At ss_cold the harmonics are the input switch's tracking error. From its resistance and bottom-plate capacitance against input, the switch deck predicts -76.2, -83.8 and -91.2 dBc for the third, fifth and seventh harmonics, and the same tone at 156.25 kHz lowers the whole circuit's third and fifth harmonics by 14 dB. A record that starts at 3.5 us, as the first version of the deck took it, reads -66.8 dBc at ss_cold and -81.8 dBc at tt, because the common mode is still settling (Design notes, "Whole-circuit THD read during start-up"). The review of the first cut recorded -53.6 dBc at ss_cold for a coherent tone near Nyquist with the same swing.

## Crossings

`make crossings` runs each block's short benches once at the crossings that the specification's ranges allow: slow transistors, -40 C and 1.14 V with bcs passives (ss_cold_bcs), fast transistors, 125 C and 1.14 V with wcs passives (ff_hot_low), and slow transistors, 125 C and 1.26 V with typical passives (ss_hot_high). The calibration runs the nominal sample only.

| Row | Limit | ss_cold_bcs | ff_hot_low | ss_hot_high |
|---|---|---|---|---|
| Input switch third harmonic | at most -76 dBc | -77.3 | -108.3 | -128.8 |
| Start-up | at most 10 us | 3.72 | 5.16 | 3.57 |
| Settling, gain 4, 200 ns | at most 122 uV | 30.7 | 271.0, missed | 6.4 |
| Differential phase margin, gain 1 | at least 60 deg | 81.6 | 72.2 | 67.0 |
| CMFB phase margin | at least 45 deg | 86.5 | 90.5 | 86.8 |
| First-stage common-mode margin | at least 45 deg | 53.9 | 59.2 | 54.8 |
| Offset after calibration, nominal | at most 1000 uV | 144 | 199 | 156 |
| Cycles to DONE | at most 40 | 22.5 | 22.5 | 22.5 |
| OTA gain over VCMO plus or minus 0.25 V | at least 66 dB | 75.1 | 64.2, missed | 71.0 |
| CMFB common-mode error | at most 10 mV | 6.64 | 0.83 | 7.35 |
| Trim DAC step error | at most 0.5 LSB | 0.064 | 0.007 | 0.008 |

Two cases miss, and each stands on the list of open items:

- ff_hot_low, settling: the gain-4 step overshoots, because the rppd Rz follows the resistor corner and 1/gm2 the transistor corner (Design notes, "Settling at the fast, hot, low-supply crossing").
- ff_hot_low, OTA gain: at 1.14 V and 125 C the low output at VCMO - 0.25 V leaves the second-stage NMOS little headroom, and the gain there is 64.2 dB (Design notes, "OTA gain and CMFB error at the other crossings").

With the second-stage PMOS at 113 um the CMFB error at ss_hot_high was 10.004 mV, against 7.35 mV at 111 um.
