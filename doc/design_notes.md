# Design notes

Each note records a design failure met while building Filsa, its cause and its fix. Figures name the deck and corner that gave them.

## Whole-circuit transient too slow for CI

The first whole-circuit run simulated 4 us in 191 s at tt (`bench/ramp.spice`, 15,578 time points, a median step of 8.5 ps). Almost every step fell in the first 20 ns after a clock edge. The cause was the non-overlap generator, whose delay was a chain of eight `sg13g2_dlygate4sd3_1` cells in each feedback path, with `reltol=1e-4`. Every edge rippled through some thirty fast gate transitions in sequence.

The delay chains were replaced by one RC delay each (rppd into a 100 fF cap_cmim between two inverters), and the decks use ngspice's default `reltol` with gear integration. The held outputs at 2.74, 3.24 and 3.74 us agreed with the `reltol=1e-4` run to 0.1 uV, and the same 4 us then took 96 s before the RC change.

## Non-overlap gap below 2 ns

With two delay cells in each feedback path the phi1-to-phi2 gap was 0.88 ns at ff_hot and the phi1e lead 0.46 ns. The RC delays give a gap of 2.97 ns and a lead of 1.49 ns at ff_hot, and 4.85 ns and 2.51 ns at ss_cold (clock generator alone, 2 MHz clock through 100 ohm, switch loads as estimated).

## Hold inductors stop the transient

The AC and noise benches hold the capacitor-only nodes of the amplify phase through inductors. With 1 GH, ngspice stopped the transient at its first step ("timestep too small", trouble with node ibias). The holds are 1 MH, which is still 300 times the reactance of X at 1 kHz. With gear integration the transient still stopped at the first clock edge, so these two decks use trapezoidal integration.

A second fault came from the start of the run. The input sources stood at 0.6 V while the supply was still zero, so the PMOS of each input switch conducted into a bottom plate that the hold tied to 0 V, and 2.35 mA was left flowing in the inductor for the whole transient. The inputs now rise with the supply.

## Operating point fails with absolute holds

Holding X and the CMFB node at their absolute transient values left both loops open at DC. The operating point then rests on microvolts at the OTA input, and ngspice failed it (gmin and source stepping, then the transient fallback). X is now held against its own output and the CMFB node against the output common mode (sensed through two 1 Gohm resistors), so both loops stay closed at DC. The transient also ends in a 1 us amplify phase, so the state it is compared with is close to DC.

## Input switch resistance at ss_cold

At ss_cold and 1.14 V both devices of the input transmission gate are near threshold at mid-rail. A gate of 80 um NMOS and 160 um PMOS varies from 25 ohm at 0.35 V to 302 ohm at 0.6 V (DC sweep, mos_ss, -40 C), against the plan's 20 ohm. Width alone would need about 1 mm per device. This stays open until the THD row can be judged on the model; the likely fix is the bootstrapped input switch that the later gain-8 work needs anyway.

## Settling figure read against a drooping output

At ff_hot the first settling run gave 132 uV against 122 uV (`bench/settling.spice`). The output had settled to 498.275 mV by 150 ns and then fell by about 34 uV every 200 ns through junction leakage at 125 C, and the bench took its final value 1.2 us into the phase. The error was the droop, not the settling. The final value is now read 400 ns into the phase, more than 20 time constants of the loop, which gives 5.5 uV from the same waveform.
