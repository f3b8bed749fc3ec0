# Model block decks

The real-number model in `model/` takes its parameters from three block runs at the corner that it is judged at: the input switch deck `bench/switch.spice` and the two decks in this folder. `measure/model.py` runs them through the corner's header and the drawn cells that signoff supplies, fits the parameters, writes them into `model_parameters.svh` in the run folder and prints each one. The `model` bench then runs the model twice on a coherent tone. THD and each harmonic come from the run without noise and SNDR from the run with it, because the model's harmonics at tt lie at the noise floor. The THD of the noisy run is printed as `thd_noisy_dbc`. The `agreement` bench runs the model on the held ramp of the whole circuit. The model runs its own trim search, prints its code as `trim_code_model`, and then holds the code that the transistors read back (`trim_code_transistor`), loaded through the logic's override port, so that the comparison does not depend on where the two searches end.

Both decks load the OTA with the real capacitor array and 2 pF per side, and drive every clock and select line from a source through 100 ohm or 1 kohm. X and the CMFB node, which only capacitors reach in the amplify phase, are held through 1 GH for the operating points.

## amplifier.spice

The array is held in the amplify phase at gain 1 and the trim code is 32.

| Run | What it gives |
|---|---|
| DC sweeps of the differential output from 0 to plus and minus 0.6 V, each point from the one before | the OTA input that holds each output, fitted as a fifth-order polynomial (gain against output swing) |
| transient through the trim codes 32, 31, 33, 16, 48, 0, 63, 24 and 40, 150 ns each | the offset at mid-code and the trim step at the OTA input |
| AC of a unit capacitor | the unit capacitance at the corner |
| `.noise` at the output through a noiseless 50 ohm and 2 pF, 1 kHz to 1 THz | the amplify-phase noise at gain 1 |
| AC current into X with the outputs held at AC ground | Cp, the capacitance at X beside the 16 units of Cs and Cf |

The sampled noise is computed from the unit capacitance and Cp as 2 kT (Cs + Cf + Cp) / Cs^2.

Note that operating points taken alone, and DC sweeps from code to code, found latched states of the DC loop at ss_cold. The sweeps therefore start at zero swing and step outwards, and the trim codes are stepped in a transient, where X keeps its charge as in operation.

## step.spice

The deck starts in the amplify phase and runs three phases of 250 ns tracking and 400 ns amplifying, with a full-scale input (0.5 V divided by the gain) at gains 1, 2 and 4. The input is set 10 ns into each track phase and returns to the common mode 5 ns after the sampling instant. `measure/model.py` takes the time constant from the output's approach to its value at the end of the phase, between 10 percent and 0.1 percent of the step. The slew rate is the steepest slope toward the final value after the output is back across zero. At the start of each amplify phase the switching charge first kicks the output the wrong way, at several hundred V/us for about a nanosecond (-548 V/us at gain 1, tt), and that kick is not the OTA's slew. It has decayed long before the SAR samples the output, so the model does not carry it.

## Running a deck by hand

The decks carry the tt model lines, so they also run on their own from this folder once the kit's `.spiceinit` is copied beside them:

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
PDK=ihp-sg13g2 ngspice -b amplifier.spice
```

A run by hand simulates the schematic of every block.
