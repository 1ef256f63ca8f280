# Noise estimate

The phase noise of the ring and the jitter that a receiver adds are given as an estimate from .noise, not a periodic noise analysis. ngspice has no periodic steady-state noise analysis, and its devices make no noise in a transient run, so the running oscillator's noise cannot be simulated directly. Instead, each noise source is found by a small-signal .noise run at a bias point, and a linear time-invariant tank formula turns the sources into a phase-noise figure.

## Bench

bench/noise.sp holds three independent circuits, each on its own copy of the bias and regulator.

- The compensator array on its regulator, with every a node joined and every b node joined and the quench open, held at its metastable point by two 1 H chokes as in comp_gm. A current source between the joined nodes gives the array's differential noise current density at 3 GHz as the input-referred noise of .noise.
- The line alone. Its series impedance at 1 MHz gives R_total and L_total, a second copy driven at one node gives its capacitance, and a current source between a0 and b0 gives its noise at tap 0.
- One receiver on the receiver regulator, its inputs driven through their coupling capacitors by one differential source, with 100 fF on its output. The noise is taken at the first inverter (node mid), the last stage that is linear at the self-biased point. The later stages sit at a rail there.

The deck writes its figures to noise.txt in the run folder, and meas/noise.py turns them into the estimate. The configuration noise/noise.toml includes signoff/rotor.toml, so signoff supplies the models, the corner and the compensator pair's extracted layout as in every other bench, and adds only this bench. CI does not run it. `make noise` runs it at tt through `signoff sim`.

The configuration sets KLU as the solver, and KLU cannot run .noise. The deck's own `.options sparse` line selects the sparse solver for this deck alone.

## Phase noise

The ring is taken as one parallel tank that holds the wave's energy. A travelling wave of differential amplitude V0 on a lap of total capacitance C_total stores C_total V0²/2, the energy of a lumped capacitor C_total at amplitude V0, so the tank capacitance is C_total and its parallel loss resistance is R_p = Q/(2π f C_total) = L_total/(R_total C_total), the inverse of the loss-compensation conductance. V0 is the peak-to-peak swing of one line, since the lines swing in opposite directions.

The 28 pairs sit across the tank in parallel, as they do in the joined bench. The line's loss adds a noise current of 4kT/R_p. The phase noise at an offset Δf is then

L(Δf) = 10 log10[ (i_n²/Δf) / (16 π² C_total² V0² Δf²) ]

where i_n²/Δf is the sum of the array's and the line's noise power densities. This is the linear time-invariant tank form, and it equals Leeson's form with the noise factor F = (i_n²/Δf)/(4kT/R_p) and the signal power V0²/(2 R_p).

The array's noise is taken at its metastable point, where every pair conducts and its gm is largest. In the running ring each device is off for part of the cycle, and the noise is cyclostationary, which this form does not model. Flicker noise converted up to the carrier is not modelled either.

## Receiver jitter

A noise voltage at the receiver shifts each crossing by the noise over the slope there. The receiver's output noise at mid, integrated from 1 MHz to 100 GHz, is referred to the input by the receiver's gain at 3 GHz from its differential input to mid, and the added rms jitter is

σ_t = v_n,rms / (π f V_diff)

where π f V_diff is the slope of the differential line voltage at its crossing and V_diff is twice the swing of one line. Noise below 1 MHz moves the edges slowly and is left out.

## Figures

The figures below are from `make noise` at tt (1.8 V, 25 C) on the circuit of commit 2e96608, with the compensator pair extracted from its layout (capacitance only) and every other block its schematic. The swing (1.30 V, line a0, the smallest of the four) and the frequency (2.992 GHz) are those of the startup bench at tt in the sign-off run of 2e96608. The run took 18 s of CPU time. The receiver has since been redesigned (AC-coupled first inverter, 53 fF inputs, 0.18 mA amplifier). `make noise` on the circuit of d691cdc gives −126.0 dBc/Hz at 1 MHz, a noise factor of 6.3 and 96 fs rms added by one receiver, whose node mid now lies after the AC coupling (gain 5.92 at 3 GHz, band 93 to 693 MHz). The table describes the previous receiver.

| Figure | Value |
|---|---|
| R_total, both lines over one lap | 16.78 Ω |
| L_total | 6.648 nH |
| C_total, line 2.806 pF and array 1.128 pF | 3.935 pF |
| Q at 2.992 GHz | 7.45 |
| R_p | 100.7 Ω |
| Array gm at the metastable point, 3 GHz | 34.0 mS |
| Array noise current across the joined a and b, 3 GHz | 29.5 pA/√Hz |
| Line noise, 4kT/R_p | 12.8 pA/√Hz |
| Total noise current | 32.1 pA/√Hz |
| Noise factor F | 6.3 |
| Phase noise at 1 MHz offset, V0 = 1.30 V | −126.0 dBc/Hz |
| Receiver rail, one receiver | 1.600 V |
| Receiver gain to mid, at 3 GHz and at its peak | 1.50 and 6.74 |
| Receiver band at mid, −3 dB | 21 MHz to 546 MHz |
| Receiver output noise at mid, 1 MHz to 100 GHz | 5.34 mV rms |
| Receiver input-referred noise | 3.56 mV rms |
| Slope of a0 − b0 at its crossing | 24.4 mV/ps |
| Added jitter of one receiver | 146 fs rms |

The line's noise at tap 0 equals 4kT Re(Y) there within 0.1%, so the kit's met5 resistor makes thermal noise, and meas/noise.py fails when the two differ by more than 5%. In a separate run, a lone 40.7 kΩ res_high_po, the receiver's bias resistor, gave sqrt(4kTR), and the receiver with an ideal 1.60 V rail in place of its regulator gave the same output noise to four digits.

The receiver's rail carries one receiver in this bench and reads 1.600 V, against 1.555 V in the running macro at tt, where it carries four receivers and the gates.
