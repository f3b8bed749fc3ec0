# Block benches

The decks in this folder check single blocks. Each is a plain ngspice deck that loads the PDK corner files itself and includes the circuits from `../../circuit/`. The decks below cover the analog core: the OTA with its CMFB, the bias block and the trim DAC, and the switches of the OTA's Cc segments.

## Running a deck

Copy the PDK start-up file next to the decks once, then run a deck from this folder:

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
PDK=ihp-sg13g2 ngspice -b ota_open_loop.spice
PDK=ihp-sg13g2 ngspice -b trim_step.spice
```

Each of the two decks runs in about 10 s on one thread. As written, they run the tt corner. For another corner, edit the model lines, the supply and the temperature at the top of the deck:

| Corner | MOS | Resistors | Capacitors | `vdd` | `.temp` |
|---|---|---|---|---|---|
| tt | `mos_tt` | `res_typ` | `cap_typ` | 1.2 | 27 |
| ss_cold | `mos_ss` | `res_wcs` | `cap_wcs` | 1.14 | -40 |
| ff_hot | `mos_ff` | `res_bcs` | `cap_bcs` | 1.26 | 125 |

## ota_open_loop.spice

The OTA drives 2 pF per side plus the gain-1 feedback network (6 pF into 6 pF and 0.75 pF). The trim DAC sits at code 32. A transient of 20 clock cycles settles the CMFB, then vcmfb is held at its settled value through 1 GH for the op and ac runs, which see the amplify phase (phi2). A 1 GH servo holds the differential output at zero for the main run and at 0.5 V for the swing run.

| Printed | Meaning |
|---|---|
| `outcm_tran`, `cm_error_mv` | output common mode at the end of the transient, and its distance from vcmo |
| `ota_ua`, `bias_trim_ua`, `supply_ua` | supply current of the OTA, of the bias block with the trim DAC, and in total |
| `op_cm_diff_mv` | output common mode of the held op minus that of the transient |
| `tail_margin_mv` | the tail's drain-source voltage above saturation in the held op (PSP's vsat) |
| `a0_db` | differential gain at 10 Hz |
| `gbw_mhz` | gain times frequency at 1 MHz, in the single-pole region |
| `ugf_mhz` | frequency of unity differential gain |
| `pm_deg` | phase margin of the gain-1 loop, where the gain is 1/0.47 |
| `pm_unity_deg` | phase margin at unity gain, for reference only |
| `cm_loop_db`, `f_cm_mhz`, `pm_cm_deg` | CMFB loop gain at 1 kHz, its crossover and phase margin, from voltage and current injection at vcmfb |
| `a0_swing_db` | differential gain with each output 0.25 V from vcmo |

The output common mode follows vcmfb with a gain of about 30, so `cm_error_mv` is taken from the transient, and `op_cm_diff_mv` shows how far the held op lies from it.

## trim_step.spice

The OTA runs in unity differential feedback, so the differential output equals the offset referred to the input. The deck settles the CMFB at code 32, then takes an op at each of the 64 codes.

| Printed | Meaning |
|---|---|
| `offset_mv` | offset at the input for codes 0 to 63 |
| `step_mv`, `step_min_mv`, `step_max_mv` | mean, smallest and largest step between adjacent codes |
| `range_low_mv`, `range_high_mv` | offset at codes 0 and 63 relative to mid-scale |

A higher code must move v(outp) - v(outn) negative. The deck prints a FAIL line if any step has the wrong sign.

## segment_switch.spice

The deck runs at ss_cold as written, the corner where the Cc segment switches are weakest. Each switch sits with its source and drain at the o1 common mode (0.42 V, the second-stage bias that the startup bench prints at ss_cold) and its gate at the supply, beside its segment's Rz.

| Printed | Meaning |
|---|---|
| `switch_b_ohm`, `switch_c_ohm`, `switch_d_ohm` | on-resistance of the switch of segments b, c and d |
| `rz_b_ohm`, `rz_c_ohm`, `rz_d_ohm` | the segment's Rz |
| `ratio_b`, `ratio_c`, `ratio_d` | switch over Rz, which must stay below 0.1 |

At ss_cold the switches read 127, 90 and 127 ohm against 5.39, 2.97 and 2.15 kohm, ratios of 0.024, 0.030 and 0.059 (the deck as committed, run by hand on commit 8290eb5).
