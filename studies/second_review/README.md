# Second review cases on the ideal-bias stand-in

These decks run the hfus_lna signal path from the schematic spike with ideal bias sources, to test the three cases of the second review of the plan. The bias, the hfus_lna top and the headroom, start-up and stability checks are not built yet. Every figure below therefore belongs to the ideal stand-in only and says nothing final about the block.

## Stand-in

signal_path.inc is the spike's signal path with the changes below. Resistors stay ideal, and no current follows temperature unless a deck sets it.

| Change from the spike | Reason |
|---|---|
| N4 sinks 2.5 mA and PZ sources 2.0 mA (the spike has PZ at 4 mA) | Rule 6 of the plan, so that M4 and R4 hold Z with Q2 off. The supply current stays at 6.6 mA |
| Every ideal current and bias voltage scales with VDD up to its nominal value | Models power-up |
| Every ideal current source has a soft compliance of about 0.1 V | Keeps an ideal source from driving a node past its rail during the ramp |
| 10 nF coupling capacitor from the 50 ohm source to IN (node X), where the spike has 1 uF | The case's value |
| Q2C's collector is node k2, tied to Z by a 0 V source unless a deck puts a cascode between them | Room for the cascode variant |
| 0 V source in Q1's emitter | Reads IC1 |

bench.inc runs each case 1 deck through the operating point, the gain and S11 from 30 to 100 MHz, HD2 at 80 MHz for 200 mVpp at Z, a power-up and two pulses. The power-up ramps VDD from 0 V to the corner's supply in 1 us with the EMF at 0 V and the coupling capacitor discharged, and runs for 60 us. The pulses are +1 V and -1 V on the EMF for 50 ns from rest, each followed for 19 us. Q2C's VCE is V(k2) - V(c2), and Q2's is V(c2) - V(e2).

Run a deck from this folder with the kit's start-up file beside it (the copy is ignored by git and must not be committed):

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
PDK=ihp-sg13g2 ngspice -b case1_typical.sp
```

Every deck runs ngspice with one thread and uses no random numbers. The typical point is tt, hbt typ, 3.3 V and 27 C, and the fast point is ff, hbt bcs, 3.465 V and -20 C.

## Case 1: Q2C while IN charges after power-up

| Figure | Typical (case1_typical.sp) | Fast, -20 C (case1_fast_cold.sp) |
|---|---|---|
| Q2C VCE at rest | 0.74 V | 0.98 V |
| Largest Q2C VCE in the first 1 us | 0.99 V | 1.16 V |
| Largest Q2C VCE until IN settles | 1.57 V at 11.9 us | 1.78 V at 12.7 us |
| IN reaches 0.7 V | 12.0 us | 11.9 us |
| Largest Y during power-up | 3.09 V | 3.19 V |
| Largest Q2C VCE after a +1 V, 50 ns pulse | 1.32 V | 1.59 V |
| Largest Q2C VCE after a -1 V, 50 ns pulse | 1.49 V | 1.67 V |

The case holds on the stand-in. The peak comes as Q2 begins to conduct. C2 has then already fallen to within 0.1 V of its rest value, while Z still lacks the drop of IC2 across R4 (about 0.5 V) and follows a Y that sits about 0.3 V high. The lift over the rest value is about 0.8 V at both points, so any rest VCE above about 0.7 V fails. The positive pulse leaves IN about 0.1 V below rest, and IN takes about 1.3 us to return within 10 mV (1.2 us at the fast point), so Q2 starts nearly off and takes about a microsecond to return, as at power-up. The peak stays below the power-up value, but it still passes 1.5 V at the fast point. Note that on this stand-in the -1 V pulse of the plan's check already exceeds 1.5 V at the fast point.

Four ways to hold Q2C were run. The gain and S11 are at 80 MHz, and each pair of figures is typical, then fast at -20 C.

| Variant | Decks | Q2C at rest | Q2C peak, power-up | Q2C peak, +1 V and -1 V pulses | Q2 peak, all runs | Gain, S11, HD2 |
|---|---|---|---|---|---|---|
| None | case1_typical.sp, case1_fast_cold.sp | 0.74, 0.98 V | 1.57, 1.78 V | 1.32, 1.59 V and 1.49, 1.67 V | 1.23, 1.17 V | 21.71, 21.88 dB. -27.9, -25.5 dB. -44.0, -45.0 dBc |
| PZ at 1 mA to lower the rest point | case1_low_rest_typical.sp, case1_low_rest_fast_cold.sp | 0.48, 0.72 V | 1.27, 1.50 V | 1.04, 1.32 V and 1.21, 1.40 V | 1.23, 1.17 V | 21.60, 21.77 dB. -27.8, -25.5 dB. -43.5, -44.4 dBc |
| Two diode-connected npn13G2 (Nx = 9) across Q2C | case1_diodes_typical.sp | 0.74 V | 1.50 V | 1.32 V and 1.48 V | 1.24 V | 21.71 dB. -27.9 dB. -44.0 dBc |
| VBE multiplier across Q2C (clamp.inc) | case1_clamp_typical.sp, case1_clamp_fast_cold.sp | 0.74, 0.98 V | 1.33, 1.39 V | 1.30, 1.44 V and 1.51, 1.70 V | 2.24, 2.40 V | 21.71, 21.88 dB. -27.9, -25.5 dB. -44.0, -45.0 dBc |
| hv nmos cascode between Z and Q2C (gate 2.2 V, Q2C base lowered to 1.30 V) | case1_cascode_typical.sp, case1_cascode_fast_cold.sp | 0.55, 0.68 V | 0.83, 0.94 V | 0.64, 0.77 V and 0.93, 1.01 V | 1.07, 1.02 V | 21.70, 21.87 dB. -27.9, -25.4 dB. -44.8, -45.2 dBc |

A lower rest point does not hold the fast point, and it leaves Q2C at 0.38 V at the bottom of the swing at typical. Two diodes clamp at about 2 VBE, which is the limit itself. A clamp across Q2C holds Q2C at power-up, but with Q2 off it lifts C2 towards Z and moves the stress onto Q2, and it does not hold the falling edge of the negative pulse.

The hv cascode holds Q2C at or below 1.01 V and Q2 at or below 1.07 V in every run, with the gain and S11 within 0.1 dB of the variant without it. It treats the aux path as M1C treats the main path. Its VDS at rest is 0.34 V against a saturation voltage of 0.27 V at typical (0.45 V against 0.23 V at the fast point), and it falls to 0.26 V at the bottom of the swing, so the sizer must give it more room.

Two figures fall outside the case. Q1C reaches 1.47 to 1.48 V after the negative pulse and 1.41 V during power-up at the fast point in every variant. Moving PZ from 4 mA to 2 mA for rule 6 takes HD2 at typical from -48.5 dBc (the spike's own deck) to -44.0 dBc on this stand-in, which bears on the HD2 study.

## Case 2: start-up

case2_core.sp is a constant-gm core with no start-up branch at the slow corner, -20 C and 3.135 V. It has npn13G2 at 1:8 with a 540 ohm reference resistor, an hv pmos mirror and an hv nmos cascode on the wide transistor.

| Run | Core current |
|---|---|
| Operating point | 91.1 uA |
| VDD ramp in 1 us | 91.1 uA, running from 1.05 us |
| VDD ramp in 100 us | near zero until 84.4 us (VDD at 2.65 V), then 91.1 uA |

The operating point reports the working current although the core has no start-up branch at all, and on the slow ramp the core waits for leakage to start it. Only a transient can fail a missing or weak start-up branch. The phase margin was not simulated, because it needs the loop-gain bench and the transducer's capacitance.

## Case 3: NT from a flatter reference

P1 and NT start at 1.55 mA and 1.0 mA at 27 C. A PTAT current scales by 253/300 from 27 C to -20 C, and the slow point takes the reference resistor 10 % high, which lowers every PTAT current by the same factor. The stand-in's resistors are ideal, so only the bias currents see the slow point's resistor.

| Point | Deck | P1, NT | IC1 | Zin at 80 MHz | Worst S11, 30 to 100 MHz |
|---|---|---|---|---|---|
| Typical, 27 C | case3_typical.sp | 1.55, 1.00 mA | 0.548 mA | 58.2 ohm | -21.4 dB |
| Typical, -20 C, NT flat | case3_typical.sp | 1.307, 1.000 mA | 0.306 mA | 82.7 ohm | -11.9 dB |
| Typical, -20 C, NT PTAT | case3_typical.sp | 1.307, 0.843 mA | 0.463 mA | 58.0 ohm | -21.6 dB |
| Slow, -20 C, NT flat | case3_slow.sp | 1.188, 1.000 mA | 0.173 mA | 165 ohm | -5.4 dB |
| Slow, -20 C, NT PTAT | case3_slow.sp | 1.188, 0.766 mA | 0.415 mA | 70.2 ohm | -15.1 dB |

The case holds, and a flat NT fails the S11 row already at typical and -20 C on this stand-in. Taking P1 and NT from one PTAT reference branch keeps the match.
