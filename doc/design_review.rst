Design review
=============

The plan was read against the requirements before any circuit was drawn, and
again afterwards with the cases below. Each finding was worked through by hand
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
       Not met: the TG of 80/160 um still varies by about 280 ohm at ss_cold,
       because both devices are near threshold at mid-rail and 1.14 V.
     - listed in signoff/pending; the THD row (model) is not built yet
   * - R8
     - The swing window was fixed at 0.35 to 0.85 V while VCMO follows VDD/2.
     - minor
     - Swing and gain window are VCMO plus or minus 0.25 V at each corner.
     - OTA open-loop block deck at each corner
   * - R9
     - Four wait cycles before the search were shorter than the start-up.
     - minor
     - Superseded by C2: 19 wait cycles and a priming trial.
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
     - 19 wait cycles, a priming trial, six trials and DONE at cycle 27
       (limit 40). The calibration bench starts from zero supply and
       releases reset at the end of the ramp.
     - calibration bench at every corner and seed
   * - C3
     - The noise and settling rows are specified with the core extracted, but
       every bench simulates the schematic ota, cmfb and trim_dac.
     - serious
     - Both rows stay on the pending list until the extracted netlists of
       ota, cmfb and trim_dac are simulated in the top level.
     - signoff/pending
