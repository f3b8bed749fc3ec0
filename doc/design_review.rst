Design review
=============

The plan was read against the requirements before any circuit was drawn, and
again afterwards with the cases below. The trim test port, the drift bench,
the real-number model and the logic's testbench and flow were read the same
way once they were built (G1 to G6), and the built design once more, with
whole-circuit tones at three corners and the input currents saved (H1 to H8,
then K1 to K5 on the revised plan). Each finding was worked through by hand
on a concrete case, and the plan was changed where it failed. The table keeps
the failing case, its severity, the change, and the bench or run that now
covers it. No limit of the specification was eased to close a finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Feedback units that are shorted to X in the track phase hold no charge,
       so X settles at (Cp VCMI + Cf VCMO)/(Cf + Cp) in the amplify phase,
       0.55 V at ss_cold and gain 1, and the PMOS pair's tail leaves
       saturation.
     - serious
     - Selected units stay between X and the output in both phases through
       static gain switches. The output reset leaves Cf (VCMI - VCMO) on them,
       so X returns to VCMI at every gain.
     - settling bench prints the X common mode against VCMI 200 ns into the
       amplify phase at gains 1, 2 and 4 (x_cm_gain*_mv); settling and gain
       rows at every corner
   * - R2
     - The first noise budget left out kT Cf, the second stage and Rz, the
       input pair in Cp and the bcs capacitors at ff_hot, and came to 151 to
       163 uV against 150 uV.
     - serious
     - The sampled charge is kT (Cs + Cf + Cp). Cu is 500 fF (Cs = 4 pF),
       Cc about 6 pF, and the budget is written at ff_hot with bcs
       capacitors.
     - noise bench prints the sampled kT/C, the amplify-phase noise and the
       sampled share at every corner. The split of the amplify phase between
       the OTA's stages is not printed, because ngspice reports no noise by
       device for the kit's OSDI models; it is listed as open
   * - R3
     - In calibration the open-loop OTA integrates. Without a reset each trial
       starts from the previous rail and the search keeps wrong bits, 4 to
       7 mV off at the input.
     - serious
     - The output and the first stage are reset while CLK is low in
       calibration. Each trial integrates from zero for 250 ns, the comparator
       latches at the falling edge and the logic decides at the next rising
       edge.
     - calibration bench, 10 seeds at each of three corners
   * - R4
     - A passive CMFB on the first-stage loads of a two-stage OTA is positive
       feedback (two inversions), and the output common mode latches at a
       rail from zero supply.
     - serious
     - The CMFB drives the second-stage PMOS sources (one inversion). The
       first stage sets its own common mode. Start-up is the last exit from
       the 10 mV band, and a final value outside the band fails.
     - startup bench at every corner; cmfb_phase_margin row
   * - R5
     - In the amplify phase X, the shorted bottom plates and the CMFB node
       reach only capacitors and gates, so the operating point settles on
       leakage and .noise depends on its start frequency.
     - serious
     - AC and noise benches run twice. A transient ends in a long amplify
       phase, then the operating point is taken with those nodes held through
       1 GH inductors at their transient values (X and the CMFB node against
       the outputs, so both loops stay closed at DC), started from every node
       voltage of the transient. The run is void when the operating point
       differs from the transient by more than 5 mV, and the noise is
       integrated from 1 kHz.
     - noise and stability benches print op_diff_mv and fail above 5 mV;
       the integrator's tests cover the lower limit and a truncated sweep
   * - R6
     - The first CI budget multiplied out to 227 CPU minutes at its own run
       times, over two hours on two cores.
     - serious
     - The budget is written as runs times minutes per bench, from the
       measured simulation rate. The calibration bench runs about 17 us, the
       gain bench has no calibration, and the planted fault is aimed at a
       short bench.
     - CI log; the README keeps the measured run table
   * - R7
     - An input TG whose resistance varies by 100 ohm over the input at
       ss_cold leaves nothing of the THD budget for the OTA.
     - serious
     - Input TG variation at most 20 ohm at ss_cold, paid with switch width.
       The first cut's 80/160 um TG varied by about 280 ohm, because both
       devices are near threshold at mid-rail and 1.14 V. The 1300/1300 um
       TG with its PMOS well switched to the input (F2) varies by 10.8 ohm.
     - switch deck at every corner (r_spread_ohm) and switch_hd3 row; the
       THD row (model) is not built yet
   * - R8
     - The swing window was fixed at 0.35 to 0.85 V while VCMO follows VDD/2.
     - minor
     - Swing and gain window are VCMO plus or minus 0.25 V at each corner.
     - OTA open-loop block deck at each corner
   * - R9
     - Four wait cycles before the search were shorter than the start-up.
     - minor
     - Superseded by C2: 13 wait cycles and a priming trial.
     - calibration bench
   * - C1
     - The track phase left the first stage unreset, so Cc carried part of the
       previous output into the next sample. At gain 1 and tt about 3 mV
       would be stored on Cf, changing sign each sample near Nyquist.
     - serious
     - The first-stage reset closes in every track phase and opens with the
       early phase, before the output short opens.
     - memory row: the power bench alternates plus and minus 0.4 V and
       compares samples after equal and opposite predecessors
   * - C2
     - Calibration could finish before the OTA and its CMFB had started, with
       reset released as the supply reaches its final value, and the wrong
       code would be held.
     - serious
     - A priming trial, six trials and a wait for start-up, first 19 cycles
       and now 13 (DONE on the 23rd edge, limit 40), twice the worst start-up
       measured after reset release. The calibration bench starts from zero
       supply and releases reset at the end of the ramp.
     - calibration bench at every corner and seed
   * - C3
     - The noise and settling rows are specified with the core extracted, but
       every bench simulates the schematic ota, cmfb and trim_dac.
     - serious
     - Both rows stay on the pending list until the extracted netlists of
       ota, cmfb and trim_dac are simulated in the top level.
     - signoff/pending
   * - F1
     - Noise at ff_hot was 160.2 uV against 150 uV. The amplify phase took
       138.3 uV, much of it from the second stage, whose effective load at
       gain 1 was only 4.1 pF.
     - serious
     - Cs = 8 Cu = 6 pF per side (Cu = 750 fF), feedback units of 1, 1, 2
       and 4 Cu. The second stage runs 280 uA per side and Cc is 5.6 pF.
       The first stage keeps the first cut's sizes (see F7), and the aim of
       135 uV at ff_hot is not reached.
     - noise row at every corner; the noise bench prints the sampled term
       and its share
   * - F2
     - The input TG varied by about 280 ohm over the input at ss_cold, and a
       whole-circuit tone near Nyquist gave -53.6 dBc at ss_cold.
     - serious
     - A CMOS TG of 1300/1300 um with the PMOS well switched to the input in
       the track phase and to VDD in the amplify phase, samp and nsamp each
       driven by five inv_16. The switch deck prints the on-resistance at 11
       levels over VCM plus or minus 0.25 V and the third-harmonic share.
     - switch_hd3 row of the project's own (at most -76 dBc, every corner);
       ``make thd`` record
   * - F3
     - The 2/0.13 um first-stage reset left o1p - o1n at -0.4 to +1.6 mV at
       the end of the track phase, and the memory row read 199 uV at ss_cold.
     - serious
     - Reset of 20/0.13 um, about 0.6 kohm at ss_cold. o1p - o1n at the
       end of the track phase is 9.3, 38.8 and 5.8 uV at tt, ss_cold and
       ff_hot (power bench, signoff sim on commit 12d4b5a).
     - memory row at every corner; o1_track_uv printed by the power bench
   * - F4
     - The two-pass noise bench ran without the logic because $ROOT was left
       in the included top level, and the error scan passed it.
     - serious
     - Every included file is expanded with $ROOT substituted, cells that
       signoff supplies are dropped from the includes, and a log with a
       library or model that could not be loaded fails the run.
     - pytest cases of the expansion and of such a log; noise and stability
       benches
   * - F5
     - The OTA's first-stage common-mode loop was shown stable only in a hand
       run outside CI.
     - moderate
     - The stability bench opens the loop at the load gates in its copy of
       the OTA netlist (schematic or extracted) and prints its margin.
     - inner_phase_margin row of the project's own (at least 45 degrees,
       every corner)
   * - F6
     - 141 CPU minutes and about 100 more planned would pass CI's limit on
       two cores.
     - serious
     - Gain rows from the calibration runs, function rows from the agreement
       bench, same solver settings. The drawn cells are simulated with their
       parallel fingers merged, and the search waits 13 cycles instead of 19.
     - README's measured table from the clean-clone run
   * - F7
     - A larger Cc with gm1 raised at the same pair area would cost the tail
       its margin at ss_cold and turn the inner common-mode loop positive.
     - serious
     - The first stage scaled at constant density was built and latched in
       the amplify phase at ss_cold (design notes, "Common-mode latch in the
       amplify phase"), so the first stage keeps the first cut's sizes, and
       the bottom plates return to a half-supply tap in the amplify phase.
       The OTA block deck prints the tail's margin above saturation.
     - stability and start-up benches at every corner; OTA block deck
       (tail_margin_mv)
   * - F8
     - With a heavier load and a larger Cc the gain-1 margin at ff_hot would
       fall to about 60 degrees before extraction.
     - serious
     - gm2 raised by 1.56 and Rz retuned; at least 63 degrees at every
       corner on the schematic before the OTA is drawn.
     - phase_margin row, schematic and extracted
   * - F9
     - Widening the TG alone leaves a second limit near -70 dBc at ss_cold.
     - serious
     - The OTA's gain is held within a factor of 1.5 over VCMO plus or minus
       0.2 V at every corner, and the whole circuit's THD is recorded at tt
       and ss_cold outside CI.
     - gain_ratio_02 of the OTA's core bench; ``make thd`` record
   * - F10
     - Dropping the wire loads of drawn cells could also drop those of routes
       between cells.
     - minor
     - Every estimated wire load in circuit/filsa.spice is on a route between
       cells, so all stay.
     - review of circuit/filsa.spice
   * - F11
     - The second pass of the noise bench started the logic from its
       power-on state with the clock stopped.
     - minor
     - The second pass holds the logic outputs at the transient's levels,
       and the bench prints the trim code of both passes and fails when they
       differ.
     - noise bench log (trim_code_transient, trim_code_op); pytest case
   * - G1
     - The model's THD met the row at ss_cold (-75.7 dBc) while the
       whole-circuit record there read -66.8 dBc, so a mechanism seemed to
       be missing from the model.
     - serious
     - The record was read during start-up. Taken after the 10 us that the
       start-up row allows, the whole circuit gives -76.6 dBc at ss_cold
       (HD3 -77.5, HD5 -84.1 dBc), the input switch's own tracking error,
       against the model's -75.4 dBc (HD3 -75.9, HD5 -84.9 dBc). At tt the
       whole circuit gives -83.7 dBc and the model -98.1 dBc, so a third
       harmonic near -84 dBc at tt is not in the model. Its source is not
       traced, and both figures are far inside -70 dBc.
     - ``make thd`` record beside the model bench at tt and ss_cold, in the
       datasheet
   * - G2
     - The model's THD was taken from its tone record with noise on, so at tt
       every harmonic bin sat at the noise floor (-86.9 dBc against -98.1 dBc
       without noise) and at ss_cold the noise moved it by 0.27 dB.
     - moderate
     - The model bench runs the tone twice, noise off for THD and the
       harmonics, noise on for SNDR.
     - model bench (thd_dbc, thd_noisy_dbc); pytest cases of tone_figures
   * - G3
     - The model's slew rate was the wrong-way kick of switching charge at
       the start of the amplify phase (548 V/us at gain 1, tt) rather than
       the OTA's slew (about 80 V/us).
     - moderate
     - The slew is taken toward the final value once the output has turned.
     - model bench (slew_rate_1, _2, _4); pytest case of a step with a kick
   * - G4
     - A one-code difference between the transistors' and the model's
       searches alone gives 0.088 %FS at gain 4, against the 0.05 %FS
       agreement limit.
     - moderate
     - The agreement bench loads the transistors' read-back code into the
       model through the logic's override port, and prints both searches'
       codes.
     - agreement bench (trim_code_transistor, trim_code_model); pytest case
       of a loaded code
   * - G5
     - The drift bench read the cold and hot offsets 1.25 to 2.25 us after
       the code landed, while the output still settled by a factor of about
       0.66 a cycle, 5 uV high at 125 C in one sample.
     - minor
     - The runs at -40 C and 125 C are sampled from 5.5 cycles after the code
       lands, and the bench prints the trend over their samples. The 27 C
       run ends after DONE and gives the code, and the offset at 27 C is the
       calibration bench's.
     - drift bench (trend_cold_uv, trend_hot_uv); pytest cases
   * - G6
     - A TLOAD pulse between two clock edges is lost, DONE rises only when
       the code lands, and open test pins floated.
     - minor
     - The port's timing is stated in the README and the datasheet, and each
       test pin has a 210 kohm pull-down and a wire load.
     - logic testbench (override cases); review of circuit/filsa.spice
   * - H1
     - The well-hold PMOS of each input gate had its source at VDD and its
       bulk on the switched well, so the junction was forward-biased while
       the well followed a low input. Each pin drew 58.6 uA at ff_hot at
       0.35 V, the well sat 180 mV above it, and the 50 ohm source turned
       the current into a -71 dBc third harmonic.
     - serious
     - The hold devices sit in a well of their own on VDD. A 2 um NMOS beside
       each well-track PMOS brings the well to a low input at ss_cold, where
       it lagged by 84 mV without it.
     - input_current bench at every corner (rows input_current, at most
       1 uA, and input_well, at most 20 mV); planted fault
       tests/faults/input_well_bulk.patch
   * - H4
     - The noise estimate took Cp as the 0.75 pF of the budget.
     - moderate
     - The noise bench measures Cp in a third pass held in the track phase
       and prints it.
     - noise bench (cp_ff); pytest cases of the Cp reading
   * - K5
     - A probe at X in the held amplify phase reads Cf (1 + A), and above a
       few GHz the bottom-plate short hides Cs.
     - serious
     - The Cp pass holds the track phase, where X sits at VCMI through the
       top-plate switches, and reads it at 1 MHz with a differential probe
       whose series reading cancels the motion of vcmi.
     - noise bench (track.log: x_pf, unit_ff)
   * - H7
     - The capacitor array, the comparator and the clock generator gave no
       reason beside most devices.
     - minor
     - Each device carries its reason, worked out from the circuit or from a
       hand deck at the corner it names.
     - reading circuit/sc_array.spice, circuit/comparator.spice and
       circuit/clock_gen.spice
   * - H8
     - make demo printed nothing for several minutes.
     - minor
     - The target first says what it runs and about how long it takes.
     - running make demo

   * - H2
     - The THD row is judged on the model, whose input switch run had no
       source impedance and no input current, and the whole-circuit record
       never ran ff_hot, the transistors' worst corner before H1.
     - serious
     - The switch deck drives the bench's sources through 50 ohm and takes
       the lag and the static error of each plate against its source. make
       thd runs the whole circuit at the three corners and the three
       crossings beside the model at the same corner.
     - make thd (doc/records.md, "Whole-circuit THD"); switch and model
       benches at every corner; the model reads 2.1 dB high at ss_cold_bcs,
       which is listed
   * - H5
     - CI took 48.9 minutes on 8 cores for 180 CPU minutes, because sign-off
       ran at most 4 benches at once.
     - moderate
     - Sign-off runs a bench on every core. The whole-circuit transients set
       xtrtol back to 7, which ngspice had lowered to 1 for the logic's
       XSPICE devices, and the settling deck takes steps of up to 2 ns. The
       clean-clone run of commit 3fab76f took 22.6 minutes on 8 cores, 151.7
       CPU minutes of benches and 152.2 of user time.
     - README's measured bench table from that run
   * - H3
     - One Cc of 5.6 pF served gains whose feedback factor spans 0.47 to
       0.10. Gain 4 set Cc for settling, so gain 1 ran 2.6 times faster than
       it needed and read 146.6 uV of noise at ff_hot, and the rppd Rz
       followed the resistor corner while 1/gm2 followed the transistors.
     - serious
     - Cc is four segments per side, switched by the static gain selects:
       11.5, 7.5, 4.6 and 3.0 pF at gains 1, 2, 4 and 8 (N1), each segment
       with its own Rz at Rz Cc = 8.1 ns. A 3 pF load is switched onto each
       output at gains 1 and 2. The OTA is redrawn with the segments, the
       load and the constant-gm bias.
     - noise, settling and stability benches at every gain and corner (rows
       noise_aim, settling_gain1, settling_gain2, phase_margin_gain2,
       phase_margin_gain4 and power_aim), clean-clone CI run of commit 5c46a51; make crossings
       (doc/records.md, "Crossings")
   * - H6
     - The pending list called the gain-4 settling (271 uV) and the OTA's
       gain (64.2 dB) at the crossing of fast transistors, 125 C and 1.14 V
       with wcs passives out of reach with the compensation that the plan
       had fixed.
     - moderate
     - Reopened with the compensation of H3 and K1, and the second-stage
       NMOS at 3 um a finger, which keeps o1 between the loads' and the
       cascodes' limits at every crossing.
     - make crossings (doc/records.md, "Crossings"), make crossings on commit dd7f7ab
   * - K1
     - A triode MOS as the zero resistor would spread ten times or more over
       the corners, against 1.3 times for 1/gm2, and 15 percent of Rz moved
       ss_cold settling from 10 to 151 uV.
     - serious
     - Each segment keeps an rppd Rz. The second stage and its replica are
       biased by a beta multiplier in the OTA whose resistor is the same
       2 um rppd, so gm2 Rz holds over the corners. The cell starts from a
       0.15 uA trickle from IBIAS and has no zero-current state. The segment
       switches read 0.024 to 0.059 of their Rz at ss_cold.
     - settling and stability benches at every gain, corner and crossing;
       startup bench (row bias_startup) at every corner;
       bench/blocks/segment_switch.spice at ss_cold
   * - K2
     - Gain 4 read 85.2 uV at ss_cold, so a loop a few percent slower
       would spend the whole 122 uV, and gain 1 slews longer.
     - serious
     - The rule is one-sided. By beta gm1 / Cc gains 1 and 2 are each 4
       percent faster than gain 4 (N1). Measured, their crossovers are 0.82
       to 1.00 times gain 4's because of their 3 pF load. Each gain has its
       own settling row. Gain 1's Cc was first 14 pF and
       settled to 153.7 uV at the fast, hot, low-supply crossing through a
       common-mode tail, so it was cut to 11.5 pF and the CMFB's sense
       capacitors raised to 500 fF.
     - settling rows at gains 1, 2 and 4 at every corner, clean-clone CI run of commit 5c46a51; make
       crossings
   * - N1
     - Gain 4, slowest by beta gm1 / Cc, read 149.8 uV at ss
       transistors, 1.14 V, 125 C, wcs passives.
     - serious
     - Cc 4.6 pF at gain 4, 7.5 pF at gain 2.
     - row settling_slow_hot, CI run 5c46a51; make crossings
