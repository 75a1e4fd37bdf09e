# Coupled lines against the ngspice ladder

Made by `python -m ubiety_pi.benches.lines`, which `signoff run signoff/ubiety.toml` runs, and `make report-lines` at commit 684f380.

Each bus case is a pair of equal coupled lines with a linear driver and a load on each line. FDTD, and MRTD on the Daubechies D4 stencil, solve both lines in time, and ngspice solves a ladder of symmetric pi segments whose count is doubled until its far-end waveforms settle. Each solver is held to the converged ladder within 10 mV on the far-end waveform of both lines in every switching mode.

| case | description |
|---|---|
| paper | The MRTD paper's two coupled lines (Section 4): 1 mm, R 2.2 MOhm/m, L 16.35 and 0.66 uH/m, C [[83.68, -68.23], [-68.23, 83.68]] pF/m, 2 fF loads, 0.8 V, 20 ps ramp, linear 3.2 kOhm drivers. |
| m2_1mm | 1 mm of M2 at minimum width and spacing. R from setRC.tcl, ground and coupling C from rcx_patterns.rules, L from closed-form partial inductances at an assumed 0.036 um thickness and 0.036 um height over the return plane (no kit source). Linear driver and load from INVx8_ASAP7_75t_SL in our tt Liberty, 0.7 V. |
| m2_200um | 200 um of M2 at minimum width and spacing. R from setRC.tcl, ground and coupling C from rcx_patterns.rules, L from closed-form partial inductances at an assumed 0.036 um thickness and 0.036 um height over the return plane (no kit source). Linear driver and load from INVx8_ASAP7_75t_SL in our tt Liberty, 0.7 V. |
| m2_20um | 20 um of M2 at minimum width and spacing, at the fewest cells the D4 stencil allows. R from setRC.tcl, ground and coupling C from rcx_patterns.rules, L from closed-form partial inductances at an assumed 0.036 um thickness and 0.036 um height over the return plane (no kit source). Linear driver and load from INVx8_ASAP7_75t_SL in our tt Liberty, 0.7 V. |

## Ladder

The last change is the largest far-end difference between the two finest ladders of a mode. Symmetric pi segments converge at second order on an RC line, where the changes fall by 4 a doubling and the finest ladder keeps about a third of the last change. Where the changes fall more slowly, the estimate at the ratio they show is the one to read.

| case | mode | segments | last change (mV) | ratio | error at second order (mV) | error at the ratio shown (mV) |
|---|---|---|---|---|---|---|
| paper | functional | 10, 20, 40 | 0.246 | 2.31 | 0.082 | 0.187 |
| paper | in-phase | 10, 20, 40 | 0.493 | 2.27 | 0.164 | 0.387 |
| paper | out-phase | 10, 20, 40 | 0.193 | 2.56 | 0.064 | 0.124 |
| m2_1mm | functional | 10, 20, 40 | 0.222 | 3.96 | 0.074 | 0.075 |
| m2_1mm | in-phase | 10, 20, 40 | 0.296 | 3.95 | 0.099 | 0.100 |
| m2_1mm | out-phase | 10, 20, 40 | 0.300 | 3.95 | 0.100 | 0.102 |
| m2_200um | functional | 10, 20, 40 | 0.175 | 3.96 | 0.058 | 0.059 |
| m2_200um | in-phase | 10, 20, 40 | 0.189 | 3.97 | 0.063 | 0.064 |
| m2_200um | out-phase | 10, 20, 40 | 0.224 | 3.96 | 0.075 | 0.076 |
| m2_20um | functional | 10, 20, 40 | 0.023 | 1.29 | 0.008 | 0.080 |
| m2_20um | in-phase | 10, 20, 40 | 0.025 | 1.28 | 0.008 | 0.091 |
| m2_20um | out-phase | 10, 20, 40 | 0.021 | 2.01 | 0.007 | 0.020 |

## Solvers

The worst error is the largest far-end difference from the ladder over both lines and every mode, given with the line, the mode and the time from the start of the run where it falls.

| case | solver | cells | time step (fs) | steps | run time (s) | worst error (mV) | line | mode | at (ps) |
|---|---|---|---|---|---|---|---|---|---|
| paper | FDTD | 13 | 1184.67 | 1706 | 0.29 | 0.669 | aggressor | in-phase | 27.61 |
| paper | MRTD | 26 | 390.07 | 5179 | 1.24 | 1.469 | victim | in-phase | 45.79 |
| m2_1mm | FDTD | 13 | 542.04 | 35975 | 5.53 | 0.843 | victim | out-phase | 1215.50 |
| m2_1mm | MRTD | 26 | 178.48 | 109259 | 17.33 | 2.272 | victim | out-phase | 5219.50 |
| m2_200um | FDTD | 13 | 108.41 | 9170 | 1.09 | 0.630 | aggressor | out-phase | 78.86 |
| m2_200um | MRTD | 26 | 35.69 | 27848 | 3.90 | 1.997 | aggressor | out-phase | 280.97 |
| m2_20um | FDTD | 13 | 10.84 | 6257 | 0.87 | 0.065 | aggressor | out-phase | 31.44 |
| m2_20um | MRTD | 13 | 7.14 | 9502 | 1.58 | 1.694 | aggressor | out-phase | 32.45 |

## Victim figures

The peak is the vertex of the parabola through the extremal sample and its two neighbours, and its time runs from the aggressor's source 50 % crossing. Each delay runs from the victim's source 50 % crossing to its far end's. Each solver's value is followed by its difference from the ladder.

| case | figure | ladder | FDTD | FDTD − ladder | MRTD | MRTD − ladder |
|---|---|---|---|---|---|---|
| paper | functional peak (mV) | 292.614 | 292.660 | +0.046 | 292.547 | -0.067 |
| paper | functional peak time (ps) | 171.75 | 171.73 | -0.02 | 171.18 | -0.58 |
| paper | in-phase delay (ps) | 55.92 | 55.92 | +0.00 | 55.73 | -0.19 |
| paper | out-phase delay (ps) | 477.16 | 477.20 | +0.04 | 475.41 | -1.75 |
| m2_1mm | functional peak (mV) | 142.125 | 141.962 | -0.163 | 142.085 | -0.041 |
| m2_1mm | functional peak time (ps) | 3306.14 | 3311.41 | +5.27 | 3283.59 | -22.55 |
| m2_1mm | in-phase delay (ps) | 1993.14 | 1992.95 | -0.19 | 1979.70 | -13.44 |
| m2_1mm | out-phase delay (ps) | 4907.13 | 4906.70 | -0.43 | 4873.15 | -33.98 |
| m2_200um | functional peak (mV) | 116.907 | 116.809 | -0.098 | 116.814 | -0.093 |
| m2_200um | functional peak time (ps) | 176.58 | 176.81 | +0.22 | 175.55 | -1.04 |
| m2_200um | in-phase delay (ps) | 115.03 | 115.02 | -0.01 | 114.39 | -0.65 |
| m2_200um | out-phase delay (ps) | 242.85 | 242.83 | -0.02 | 241.36 | -1.49 |
| m2_20um | functional peak (mV) | 37.302 | 37.289 | -0.013 | 37.091 | -0.211 |
| m2_20um | functional peak time (ps) | 11.97 | 11.89 | -0.08 | 11.86 | -0.11 |
| m2_20um | in-phase delay (ps) | 8.12 | 8.12 | +0.00 | 8.08 | -0.04 |
| m2_20um | out-phase delay (ps) | 10.49 | 10.49 | +0.00 | 10.43 | -0.06 |

## Paper case

The exact modal solution of the paper case, from its even and odd modes, is within 0.344 mV of the ladder on both far ends in every mode.

| figure | ladder | modal | modal − ladder |
|---|---|---|---|
| functional peak (mV) | 292.614 | 292.609 | -0.006 |
| functional peak time (ps) | 171.75 | 171.75 | +0.00 |
| in-phase delay (ps) | 55.92 | 55.92 | +0.00 |
| out-phase delay (ps) | 477.16 | 477.16 | +0.00 |

The MRTD paper (Section 4.1) reports the average errors below for its own solvers against HSPICE with CMOS drivers. They are printed for comparison only and are not pass marks here. They are paired with their figures as the section's text pairs them. The captions of its Tables 3 and 4 name the peak voltage and its timing the other way round.

| figure | MRTD | FDTD |
|---|---|---|
| functional peak voltage | 0.57 % | 1.68 % |
| functional peak time | 0.77 % | 1.31 % |
| in-phase delay | 2.18 % | 5.07 % |
| out-phase delay | 0.431 % | 1.48 % |

## Notes

The kit gives no inductance. For the ASAP7 cases it comes from closed-form partial inductances at an assumed metal thickness and height over the return plane, as each case's description says.

Resistance is taken from setRC.tcl, whose M2 value is 1.56 times the resistance in the kit's own rcx_patterns.rules.

The case generator chose each solver's cell count from its accuracy against the ladder.
