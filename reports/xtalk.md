# Crosstalk and coupled delay with the fitted drivers

Made by `ubiety-pi xtalk --laws printed smooth` at each corner and `make report-xtalk` at commit a3f3173. The command runs the code of the bench `xtalk`, which `signoff run signoff/ubiety.toml` runs at every corner in CI, on our own model header, and MRTD with the fitted alpha-power laws beside it.

Each bus is two equal lines of M2 at minimum width and spacing, each driven by the same library cell through the same arc, through the V1 via of 17.2 Ohm (R_fixed of the MRTD paper's Eq. 14a), and each ending in pin A of INVx8_ASAP7_75t_SL, a capacitor of its capacitance in our Liberty. MRTD and FDTD drive the near end with the arc's fitted current-source chain and its C_m and C_d (drivers/CORNER.json). The reference is ngspice with the kit cells driving a ladder of 20 symmetric pi segments of the same line. The inputs ramp in 50.0 ps (40.0 ps between 10 % and 90 %). The victim's peak is read in the functional scenarios, where its driver holds the rail. Delays run from the victim's input crossing 50 % to its far end crossing 50 %. The specification holds the MRTD peak within 10 mV and the in-phase and out-phase delays within 5 % or 2 ps, whichever is larger; the share of that bound is |error| / max(5 % of the reference, 2 ps).

| case | cell | length (um) | tt arc | ss arc | ff arc |
|---|---|---|---|---|---|
| invx8_m2_200um | INVx8_ASAP7_75t_SL | 200 | A->Y | A->Y | A->Y |
| invx8_m2_20um | INVx8_ASAP7_75t_SL | 20 | A->Y | A->Y | A->Y |
| invx8_m2_1mm | INVx8_ASAP7_75t_SL | 1000 | A->Y | A->Y | A->Y |
| bufx4_m2_200um | BUFx4_ASAP7_75t_L | 200 | A->Y | A->Y | A->Y |
| bufx4_m2_20um | BUFx4_ASAP7_75t_L | 20 | A->Y | A->Y | A->Y |
| bufx4_m2_1mm | BUFx4_ASAP7_75t_L | 1000 | A->Y | A->Y | A->Y |
| aoi22xp5_m2_200um | AOI22xp5_ASAP7_75t_R | 200 | B2->Y (A1=0, A2=0, B1=1) | B2->Y (A1=0, A2=0, B1=1) | B2->Y (A1=0, A2=0, B1=1) |
| aoi22xp5_m2_20um | AOI22xp5_ASAP7_75t_R | 20 | B2->Y (A1=0, A2=0, B1=1) | B2->Y (A1=0, A2=0, B1=1) | B2->Y (A1=0, A2=0, B1=1) |
| xor2xp5_m2_200um | XOR2xp5_ASAP7_75t_L | 200 | A->Y (B=0) | A->Y (B=0) | A->Y (B=0) |
| xor2xp5_m2_20um | XOR2xp5_ASAP7_75t_L | 20 | A->Y (B=0) | A->Y (B=0) | A->Y (B=0) |
| majx2_m2_200um | MAJx2_ASAP7_75t_SL | 200 | A->Y (B=0, C=1) | A->Y (B=0, C=1) | A->Y (B=0, C=1) |
| majx2_m2_20um | MAJx2_ASAP7_75t_SL | 20 | A->Y (B=0, C=1) | A->Y (B=0, C=1) | A->Y (B=0, C=1) |
| fax1_m2_200um | FAx1_ASAP7_75t_R | 200 | A->CON (B=1, CI=0) | B->SN (A=0, CI=1) | A->CON (B=0, CI=1) |
| fax1_m2_20um | FAx1_ASAP7_75t_R | 20 | A->CON (B=1, CI=0) | B->SN (A=0, CI=1) | A->CON (B=0, CI=1) |

## Worst per corner

| corner | solver | peak error (mV) | case | delay share | case | peak time error (ps) | quiet-aggressor delay share |
|---|---|---|---|---|---|---|---|
| tt | MRTD | 0.477 | bufx4_m2_20um functional, aggressor falling | 0.238 | majx2_m2_20um in-phase falling | 24.85 | 0.227 |
| tt | FDTD | 0.332 | fax1_m2_20um functional, aggressor rising | 0.255 | majx2_m2_20um in-phase falling | 4.29 | 0.251 |
| ss | MRTD | 0.501 | bufx4_m2_20um functional, aggressor falling | 0.226 | majx2_m2_20um in-phase falling | 24.81 | 0.196 |
| ss | FDTD | 0.328 | bufx4_m2_20um functional, aggressor falling | 0.243 | majx2_m2_20um in-phase falling | 4.58 | 0.219 |
| ff | MRTD | 0.421 | fax1_m2_20um functional, aggressor rising | 0.265 | invx8_m2_20um in-phase falling | 24.92 | 0.257 |
| ff | FDTD | 0.550 | fax1_m2_20um functional, aggressor rising | 0.249 | invx8_m2_20um in-phase falling | 4.15 | 0.237 |

## The alpha-power law

MRTD was also run with each stage's fitted alpha-power law, printed and smooth, in place of its current table, with the same C_m and C_d. These figures gate nothing, since no written model uses the law. Where the law misses the lumped-load check of the driver models, its cell and corner stand in `signoff/pending` under `drivers:law/`.

| corner | law | peak error (mV) | case | delay share | case |
|---|---|---|---|---|---|
| tt | printed | 6.352 | fax1_m2_200um functional, aggressor rising | 1.185 | fax1_m2_200um out-phase, victim rising |
| tt | smooth | 5.922 | fax1_m2_20um functional, aggressor falling | 0.848 | fax1_m2_200um out-phase, victim falling |
| ss | printed | 7.534 | aoi22xp5_m2_200um functional, aggressor falling | 0.707 | xor2xp5_m2_200um out-phase, victim rising |
| ss | smooth | 7.227 | aoi22xp5_m2_200um functional, aggressor falling | 0.388 | xor2xp5_m2_20um out-phase, victim falling |
| ff | printed | 4.588 | fax1_m2_20um functional, aggressor falling | 0.871 | fax1_m2_200um out-phase, victim rising |
| ff | smooth | 4.740 | fax1_m2_20um functional, aggressor falling | 0.808 | fax1_m2_20um out-phase, victim falling |

## Cost

Time of each corner as the run measured it, where a transient found in the run cache costs nothing. Every case runs eight transistor-level transients, one per scenario. The solvers run the cases that share a line, via, input ramp and load side by side, each case's eight scenarios as modes of one run over the longest of their windows. The bench in CI runs the tables only, and the laws' runs are `make xtalk`'s.

| corner | transistor-level runs | their core time (s) | solver runs, tables | their time (s) | MRTD steps | FDTD steps | solver runs, laws | their time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 112 | 157 | 6 | 118 | 99832 | 42331 | 6 | 486 |
| ss | 112 | 188 | 6 | 157 | 130291 | 57204 | 6 | 804 |
| ff | 112 | 145 | 6 | 101 | 85205 | 35208 | 6 | 417 |

## Buses at tt

Peaks are the victim's far-end voltage at the vertex of the parabola through its extreme sample and their time runs from the aggressor's input crossing. Errors are the solver less ngspice.

| case | scenario | figure | ngspice | MRTD | error | share | FDTD | error | share |
|---|---|---|---|---|---|---|---|---|---|
| invx8_m2_200um | functional, aggressor rising | peak (mV) | 115.67 | 115.61 | -0.06 |  | 115.60 | -0.07 |  |
| invx8_m2_200um | functional, aggressor rising | peak time (ps) | 177.28 | 176.04 | -1.24 |  | 177.34 | +0.06 |  |
| invx8_m2_200um | functional, aggressor falling | peak (mV) | 582.71 | 582.77 | +0.06 |  | 582.78 | +0.08 |  |
| invx8_m2_200um | functional, aggressor falling | peak time (ps) | 173.51 | 172.24 | -1.27 |  | 173.54 | +0.04 |  |
| invx8_m2_200um | in-phase rising | delay (ps) | 118.10 | 117.26 | -0.84 | 0.142 | 117.90 | -0.20 | 0.034 |
| invx8_m2_200um | in-phase falling | delay (ps) | 114.27 | 113.41 | -0.86 | 0.151 | 114.05 | -0.22 | 0.039 |
| invx8_m2_200um | out-phase, victim rising | delay (ps) | 242.48 | 240.83 | -1.64 | 0.135 | 242.35 | -0.13 | 0.011 |
| invx8_m2_200um | out-phase, victim falling | delay (ps) | 236.69 | 235.02 | -1.67 | 0.141 | 236.53 | -0.16 | 0.013 |
| invx8_m2_200um | quiet aggressor, victim rising | delay (ps) | 168.69 | 167.55 | -1.14 | 0.135 | 168.52 | -0.17 | 0.020 |
| invx8_m2_200um | quiet aggressor, victim falling | delay (ps) | 164.06 | 162.89 | -1.17 | 0.143 | 163.87 | -0.20 | 0.024 |
| invx8_m2_20um | functional, aggressor rising | peak (mV) | 31.94 | 31.73 | -0.22 |  | 31.93 | -0.01 |  |
| invx8_m2_20um | functional, aggressor rising | peak time (ps) | 16.56 | 16.08 | -0.48 |  | 16.12 | -0.44 |  |
| invx8_m2_20um | functional, aggressor falling | peak (mV) | 664.42 | 664.60 | +0.18 |  | 664.39 | -0.03 |  |
| invx8_m2_20um | functional, aggressor falling | peak time (ps) | 14.03 | 13.24 | -0.79 |  | 13.27 | -0.75 |  |
| invx8_m2_20um | in-phase rising | delay (ps) | 13.54 | 13.18 | -0.36 | 0.180 | 13.21 | -0.33 | 0.165 |
| invx8_m2_20um | in-phase falling | delay (ps) | 10.61 | 10.19 | -0.41 | 0.207 | 10.22 | -0.38 | 0.192 |
| invx8_m2_20um | out-phase, victim rising | delay (ps) | 16.60 | 16.27 | -0.33 | 0.167 | 16.32 | -0.28 | 0.141 |
| invx8_m2_20um | out-phase, victim falling | delay (ps) | 13.07 | 12.66 | -0.40 | 0.201 | 12.71 | -0.35 | 0.177 |
| invx8_m2_20um | quiet aggressor, victim rising | delay (ps) | 14.93 | 14.59 | -0.35 | 0.173 | 14.63 | -0.31 | 0.153 |
| invx8_m2_20um | quiet aggressor, victim falling | delay (ps) | 11.95 | 11.55 | -0.40 | 0.201 | 11.59 | -0.36 | 0.182 |
| invx8_m2_1mm | functional, aggressor rising | peak (mV) | 141.84 | 141.86 | +0.02 |  | 141.73 | -0.11 |  |
| invx8_m2_1mm | functional, aggressor rising | peak time (ps) | 3287.12 | 3262.34 | -24.78 |  | 3290.99 | +3.86 |  |
| invx8_m2_1mm | functional, aggressor falling | peak (mV) | 557.74 | 557.73 | -0.02 |  | 557.85 | +0.11 |  |
| invx8_m2_1mm | functional, aggressor falling | peak time (ps) | 3279.27 | 3254.42 | -24.85 |  | 3283.18 | +3.90 |  |
| invx8_m2_1mm | in-phase rising | delay (ps) | 1984.06 | 1970.39 | -13.67 | 0.138 | 1984.07 | +0.01 | 0.000 |
| invx8_m2_1mm | in-phase falling | delay (ps) | 1976.53 | 1962.84 | -13.70 | 0.139 | 1976.58 | +0.04 | 0.000 |
| invx8_m2_1mm | out-phase, victim rising | delay (ps) | 4876.51 | 4842.17 | -34.33 | 0.141 | 4876.87 | +0.36 | 0.001 |
| invx8_m2_1mm | out-phase, victim falling | delay (ps) | 4858.53 | 4824.26 | -34.27 | 0.141 | 4858.90 | +0.37 | 0.002 |
| invx8_m2_1mm | quiet aggressor, victim rising | delay (ps) | 3087.83 | 3066.55 | -21.27 | 0.138 | 3087.61 | -0.22 | 0.001 |
| invx8_m2_1mm | quiet aggressor, victim falling | delay (ps) | 3076.14 | 3054.84 | -21.30 | 0.139 | 3076.00 | -0.15 | 0.001 |
| bufx4_m2_200um | functional, aggressor rising | peak (mV) | 114.63 | 114.59 | -0.04 |  | 114.60 | -0.03 |  |
| bufx4_m2_200um | functional, aggressor rising | peak time (ps) | 209.02 | 207.75 | -1.27 |  | 209.02 | +0.01 |  |
| bufx4_m2_200um | functional, aggressor falling | peak (mV) | 581.14 | 581.22 | +0.08 |  | 581.23 | +0.09 |  |
| bufx4_m2_200um | functional, aggressor falling | peak time (ps) | 208.40 | 207.43 | -0.98 |  | 208.70 | +0.30 |  |
| bufx4_m2_200um | in-phase rising | delay (ps) | 145.58 | 144.86 | -0.73 | 0.100 | 145.48 | -0.10 | 0.013 |
| bufx4_m2_200um | in-phase falling | delay (ps) | 144.81 | 144.34 | -0.47 | 0.064 | 144.97 | +0.16 | 0.022 |
| bufx4_m2_200um | out-phase, victim rising | delay (ps) | 280.32 | 278.78 | -1.55 | 0.110 | 280.30 | -0.02 | 0.002 |
| bufx4_m2_200um | out-phase, victim falling | delay (ps) | 272.35 | 271.10 | -1.25 | 0.092 | 272.61 | +0.26 | 0.019 |
| bufx4_m2_200um | quiet aggressor, victim rising | delay (ps) | 199.98 | 198.94 | -1.05 | 0.105 | 199.90 | -0.08 | 0.008 |
| bufx4_m2_200um | quiet aggressor, victim falling | delay (ps) | 196.88 | 196.12 | -0.76 | 0.077 | 197.08 | +0.20 | 0.021 |
| bufx4_m2_20um | functional, aggressor rising | peak (mV) | 32.55 | 32.17 | -0.38 |  | 32.36 | -0.19 |  |
| bufx4_m2_20um | functional, aggressor rising | peak time (ps) | 39.69 | 39.79 | +0.09 |  | 39.83 | +0.14 |  |
| bufx4_m2_20um | functional, aggressor falling | peak (mV) | 661.24 | 661.72 | +0.48 |  | 661.52 | +0.28 |  |
| bufx4_m2_20um | functional, aggressor falling | peak time (ps) | 42.80 | 42.88 | +0.08 |  | 42.92 | +0.12 |  |
| bufx4_m2_20um | in-phase rising | delay (ps) | 36.05 | 35.98 | -0.07 | 0.035 | 36.02 | -0.04 | 0.018 |
| bufx4_m2_20um | in-phase falling | delay (ps) | 37.93 | 38.06 | +0.12 | 0.061 | 38.09 | +0.15 | 0.077 |
| bufx4_m2_20um | out-phase, victim rising | delay (ps) | 40.06 | 39.96 | -0.10 | 0.050 | 40.02 | -0.04 | 0.019 |
| bufx4_m2_20um | out-phase, victim falling | delay (ps) | 41.72 | 41.86 | +0.14 | 0.065 | 41.91 | +0.19 | 0.092 |
| bufx4_m2_20um | quiet aggressor, victim rising | delay (ps) | 38.00 | 37.93 | -0.07 | 0.035 | 37.97 | -0.02 | 0.012 |
| bufx4_m2_20um | quiet aggressor, victim falling | delay (ps) | 39.72 | 39.85 | +0.13 | 0.063 | 39.89 | +0.17 | 0.084 |
| bufx4_m2_1mm | functional, aggressor rising | peak (mV) | 141.51 | 141.54 | +0.03 |  | 141.42 | -0.09 |  |
| bufx4_m2_1mm | functional, aggressor rising | peak time (ps) | 3350.30 | 3325.47 | -24.83 |  | 3354.22 | +3.92 |  |
| bufx4_m2_1mm | functional, aggressor falling | peak (mV) | 557.38 | 557.37 | -0.01 |  | 557.49 | +0.12 |  |
| bufx4_m2_1mm | functional, aggressor falling | peak time (ps) | 3338.35 | 3313.77 | -24.58 |  | 3342.64 | +4.29 |  |
| bufx4_m2_1mm | in-phase rising | delay (ps) | 2031.34 | 2017.58 | -13.76 | 0.136 | 2031.31 | -0.03 | 0.000 |
| bufx4_m2_1mm | in-phase falling | delay (ps) | 2020.40 | 2007.06 | -13.34 | 0.132 | 2020.87 | +0.47 | 0.005 |
| bufx4_m2_1mm | out-phase, victim rising | delay (ps) | 4968.43 | 4933.77 | -34.66 | 0.140 | 4968.82 | +0.40 | 0.002 |
| bufx4_m2_1mm | out-phase, victim falling | delay (ps) | 4926.14 | 4892.32 | -33.82 | 0.137 | 4927.49 | +1.35 | 0.005 |
| bufx4_m2_1mm | quiet aggressor, victim rising | delay (ps) | 3151.76 | 3130.27 | -21.49 | 0.136 | 3151.54 | -0.22 | 0.001 |
| bufx4_m2_1mm | quiet aggressor, victim falling | delay (ps) | 3129.30 | 3108.42 | -20.88 | 0.133 | 3129.79 | +0.49 | 0.003 |
| aoi22xp5_m2_200um | functional, aggressor rising | peak (mV) | 106.36 | 106.27 | -0.08 |  | 106.38 | +0.02 |  |
| aoi22xp5_m2_200um | functional, aggressor rising | peak time (ps) | 394.52 | 393.40 | -1.12 |  | 394.76 | +0.24 |  |
| aoi22xp5_m2_200um | functional, aggressor falling | peak (mV) | 590.50 | 590.58 | +0.08 |  | 590.48 | -0.02 |  |
| aoi22xp5_m2_200um | functional, aggressor falling | peak time (ps) | 391.37 | 390.39 | -0.98 |  | 391.71 | +0.34 |  |
| aoi22xp5_m2_200um | in-phase rising | delay (ps) | 237.55 | 236.96 | -0.60 | 0.050 | 237.74 | +0.18 | 0.015 |
| aoi22xp5_m2_200um | in-phase falling | delay (ps) | 233.37 | 232.84 | -0.53 | 0.046 | 233.60 | +0.23 | 0.020 |
| aoi22xp5_m2_200um | out-phase, victim rising | delay (ps) | 512.02 | 510.34 | -1.67 | 0.065 | 512.23 | +0.21 | 0.008 |
| aoi22xp5_m2_200um | out-phase, victim falling | delay (ps) | 495.17 | 493.62 | -1.54 | 0.062 | 495.46 | +0.29 | 0.012 |
| aoi22xp5_m2_200um | quiet aggressor, victim rising | delay (ps) | 345.38 | 344.37 | -1.01 | 0.059 | 345.58 | +0.20 | 0.012 |
| aoi22xp5_m2_200um | quiet aggressor, victim falling | delay (ps) | 338.65 | 337.72 | -0.93 | 0.055 | 338.91 | +0.26 | 0.015 |
| aoi22xp5_m2_20um | functional, aggressor rising | peak (mV) | 35.59 | 35.48 | -0.11 |  | 35.61 | +0.02 |  |
| aoi22xp5_m2_20um | functional, aggressor rising | peak time (ps) | 82.84 | 82.98 | +0.14 |  | 83.12 | +0.28 |  |
| aoi22xp5_m2_20um | functional, aggressor falling | peak (mV) | 662.87 | 662.98 | +0.10 |  | 662.84 | -0.03 |  |
| aoi22xp5_m2_20um | functional, aggressor falling | peak time (ps) | 85.34 | 85.68 | +0.33 |  | 85.82 | +0.48 |  |
| aoi22xp5_m2_20um | in-phase rising | delay (ps) | 59.13 | 59.24 | +0.11 | 0.039 | 59.32 | +0.19 | 0.064 |
| aoi22xp5_m2_20um | in-phase falling | delay (ps) | 59.11 | 59.27 | +0.16 | 0.055 | 59.34 | +0.24 | 0.080 |
| aoi22xp5_m2_20um | out-phase, victim rising | delay (ps) | 79.29 | 79.27 | -0.01 | 0.003 | 79.45 | +0.17 | 0.042 |
| aoi22xp5_m2_20um | out-phase, victim falling | delay (ps) | 79.58 | 79.64 | +0.05 | 0.013 | 79.81 | +0.23 | 0.058 |
| aoi22xp5_m2_20um | quiet aggressor, victim rising | delay (ps) | 68.33 | 68.39 | +0.06 | 0.018 | 68.51 | +0.18 | 0.053 |
| aoi22xp5_m2_20um | quiet aggressor, victim falling | delay (ps) | 68.41 | 68.52 | +0.11 | 0.033 | 68.64 | +0.23 | 0.067 |
| xor2xp5_m2_200um | functional, aggressor rising | peak (mV) | 85.18 | 85.09 | -0.10 |  | 85.22 | +0.04 |  |
| xor2xp5_m2_200um | functional, aggressor rising | peak time (ps) | 368.87 | 367.37 | -1.50 |  | 368.86 | -0.01 |  |
| xor2xp5_m2_200um | functional, aggressor falling | peak (mV) | 561.65 | 561.64 | -0.01 |  | 561.62 | -0.03 |  |
| xor2xp5_m2_200um | functional, aggressor falling | peak time (ps) | 300.25 | 299.24 | -1.01 |  | 300.43 | +0.18 |  |
| xor2xp5_m2_200um | in-phase rising | delay (ps) | 253.67 | 252.69 | -0.98 | 0.077 | 253.49 | -0.18 | 0.014 |
| xor2xp5_m2_200um | in-phase falling | delay (ps) | 171.13 | 170.62 | -0.51 | 0.060 | 171.31 | +0.17 | 0.020 |
| xor2xp5_m2_200um | out-phase, victim rising | delay (ps) | 581.51 | 579.39 | -2.12 | 0.073 | 581.33 | -0.18 | 0.006 |
| xor2xp5_m2_200um | out-phase, victim falling | delay (ps) | 299.23 | 297.99 | -1.24 | 0.083 | 299.51 | +0.28 | 0.019 |
| xor2xp5_m2_200um | quiet aggressor, victim rising | delay (ps) | 374.88 | 373.44 | -1.44 | 0.077 | 374.71 | -0.17 | 0.009 |
| xor2xp5_m2_200um | quiet aggressor, victim falling | delay (ps) | 237.12 | 236.29 | -0.84 | 0.070 | 237.32 | +0.20 | 0.017 |
| xor2xp5_m2_20um | functional, aggressor rising | peak (mV) | 20.05 | 19.98 | -0.08 |  | 20.07 | +0.02 |  |
| xor2xp5_m2_20um | functional, aggressor rising | peak time (ps) | 70.25 | 70.19 | -0.07 |  | 70.32 | +0.07 |  |
| xor2xp5_m2_20um | functional, aggressor falling | peak (mV) | 641.36 | 641.44 | +0.08 |  | 641.26 | -0.11 |  |
| xor2xp5_m2_20um | functional, aggressor falling | peak time (ps) | 64.71 | 64.92 | +0.21 |  | 65.01 | +0.30 |  |
| xor2xp5_m2_20um | in-phase rising | delay (ps) | 66.23 | 66.08 | -0.15 | 0.044 | 66.16 | -0.07 | 0.020 |
| xor2xp5_m2_20um | in-phase falling | delay (ps) | 41.64 | 41.75 | +0.11 | 0.051 | 41.79 | +0.15 | 0.073 |
| xor2xp5_m2_20um | out-phase, victim rising | delay (ps) | 95.43 | 95.12 | -0.32 | 0.066 | 95.34 | -0.09 | 0.019 |
| xor2xp5_m2_20um | out-phase, victim falling | delay (ps) | 48.57 | 48.67 | +0.09 | 0.038 | 48.75 | +0.17 | 0.071 |
| xor2xp5_m2_20um | quiet aggressor, victim rising | delay (ps) | 76.48 | 76.27 | -0.21 | 0.054 | 76.40 | -0.08 | 0.020 |
| xor2xp5_m2_20um | quiet aggressor, victim falling | delay (ps) | 46.09 | 46.17 | +0.08 | 0.036 | 46.24 | +0.15 | 0.066 |
| majx2_m2_200um | functional, aggressor rising | peak (mV) | 113.56 | 113.52 | -0.04 |  | 113.54 | -0.01 |  |
| majx2_m2_200um | functional, aggressor rising | peak time (ps) | 221.43 | 220.34 | -1.10 |  | 221.61 | +0.18 |  |
| majx2_m2_200um | functional, aggressor falling | peak (mV) | 580.14 | 580.20 | +0.07 |  | 580.20 | +0.07 |  |
| majx2_m2_200um | functional, aggressor falling | peak time (ps) | 219.67 | 219.02 | -0.65 |  | 220.29 | +0.62 |  |
| majx2_m2_200um | in-phase rising | delay (ps) | 150.30 | 149.71 | -0.60 | 0.079 | 150.36 | +0.06 | 0.007 |
| majx2_m2_200um | in-phase falling | delay (ps) | 147.97 | 147.87 | -0.10 | 0.013 | 148.52 | +0.55 | 0.074 |
| majx2_m2_200um | out-phase, victim rising | delay (ps) | 301.15 | 299.74 | -1.42 | 0.094 | 301.30 | +0.15 | 0.010 |
| majx2_m2_200um | out-phase, victim falling | delay (ps) | 286.51 | 285.54 | -0.97 | 0.068 | 287.09 | +0.58 | 0.040 |
| majx2_m2_200um | quiet aggressor, victim rising | delay (ps) | 210.77 | 209.85 | -0.92 | 0.087 | 210.85 | +0.08 | 0.008 |
| majx2_m2_200um | quiet aggressor, victim falling | delay (ps) | 204.55 | 204.12 | -0.43 | 0.042 | 205.11 | +0.57 | 0.055 |
| majx2_m2_20um | functional, aggressor rising | peak (mV) | 33.87 | 33.60 | -0.26 |  | 33.77 | -0.10 |  |
| majx2_m2_20um | functional, aggressor rising | peak time (ps) | 38.47 | 38.82 | +0.36 |  | 38.88 | +0.41 |  |
| majx2_m2_20um | functional, aggressor falling | peak (mV) | 658.83 | 658.91 | +0.08 |  | 658.73 | -0.09 |  |
| majx2_m2_20um | functional, aggressor falling | peak time (ps) | 42.22 | 42.91 | +0.69 |  | 42.96 | +0.74 |  |
| majx2_m2_20um | in-phase rising | delay (ps) | 33.26 | 33.33 | +0.06 | 0.032 | 33.37 | +0.10 | 0.051 |
| majx2_m2_20um | in-phase falling | delay (ps) | 35.31 | 35.78 | +0.48 | 0.238 | 35.82 | +0.51 | 0.255 |
| majx2_m2_20um | out-phase, victim rising | delay (ps) | 39.14 | 39.16 | +0.03 | 0.013 | 39.24 | +0.10 | 0.052 |
| majx2_m2_20um | out-phase, victim falling | delay (ps) | 40.72 | 41.15 | +0.43 | 0.213 | 41.22 | +0.50 | 0.245 |
| majx2_m2_20um | quiet aggressor, victim rising | delay (ps) | 36.04 | 36.11 | +0.07 | 0.034 | 36.16 | +0.12 | 0.061 |
| majx2_m2_20um | quiet aggressor, victim falling | delay (ps) | 37.82 | 38.28 | +0.45 | 0.227 | 38.33 | +0.50 | 0.251 |
| fax1_m2_200um | functional, aggressor rising | peak (mV) | 92.48 | 92.39 | -0.10 |  | 92.52 | +0.03 |  |
| fax1_m2_200um | functional, aggressor rising | peak time (ps) | 477.66 | 472.41 | -5.25 |  | 473.92 | -3.74 |  |
| fax1_m2_200um | functional, aggressor falling | peak (mV) | 582.03 | 582.18 | +0.15 |  | 582.10 | +0.06 |  |
| fax1_m2_200um | functional, aggressor falling | peak time (ps) | 423.75 | 420.86 | -2.89 |  | 422.17 | -1.58 |  |
| fax1_m2_200um | in-phase rising | delay (ps) | 297.34 | 294.57 | -2.77 | 0.186 | 295.43 | -1.91 | 0.129 |
| fax1_m2_200um | in-phase falling | delay (ps) | 239.95 | 238.05 | -1.91 | 0.159 | 238.81 | -1.14 | 0.095 |
| fax1_m2_200um | out-phase, victim rising | delay (ps) | 672.54 | 668.42 | -4.12 | 0.122 | 670.49 | -2.04 | 0.061 |
| fax1_m2_200um | out-phase, victim falling | delay (ps) | 462.99 | 460.31 | -2.68 | 0.116 | 462.10 | -0.88 | 0.038 |
| fax1_m2_200um | quiet aggressor, victim rising | delay (ps) | 434.61 | 431.37 | -3.24 | 0.149 | 432.71 | -1.89 | 0.087 |
| fax1_m2_200um | quiet aggressor, victim falling | delay (ps) | 342.54 | 340.22 | -2.32 | 0.135 | 341.41 | -1.14 | 0.066 |
| fax1_m2_20um | functional, aggressor rising | peak (mV) | 27.05 | 26.61 | -0.43 |  | 26.72 | -0.33 |  |
| fax1_m2_20um | functional, aggressor rising | peak time (ps) | 101.50 | 105.38 | +3.88 |  | 105.57 | +4.06 |  |
| fax1_m2_20um | functional, aggressor falling | peak (mV) | 659.17 | 659.02 | -0.14 |  | 658.88 | -0.29 |  |
| fax1_m2_20um | functional, aggressor falling | peak time (ps) | 95.94 | 98.60 | +2.66 |  | 98.76 | +2.82 |  |
| fax1_m2_20um | in-phase rising | delay (ps) | 81.33 | 80.94 | -0.39 | 0.097 | 81.03 | -0.29 | 0.072 |
| fax1_m2_20um | in-phase falling | delay (ps) | 63.01 | 62.98 | -0.04 | 0.012 | 63.05 | +0.04 | 0.012 |
| fax1_m2_20um | out-phase, victim rising | delay (ps) | 113.52 | 113.19 | -0.33 | 0.058 | 113.46 | -0.06 | 0.011 |
| fax1_m2_20um | out-phase, victim falling | delay (ps) | 80.06 | 79.98 | -0.08 | 0.021 | 80.14 | +0.08 | 0.020 |
| fax1_m2_20um | quiet aggressor, victim rising | delay (ps) | 93.97 | 93.53 | -0.44 | 0.094 | 93.69 | -0.28 | 0.060 |
| fax1_m2_20um | quiet aggressor, victim falling | delay (ps) | 72.22 | 72.13 | -0.09 | 0.025 | 72.25 | +0.03 | 0.008 |

## Buses at ss

Peaks are the victim's far-end voltage at the vertex of the parabola through its extreme sample and their time runs from the aggressor's input crossing. Errors are the solver less ngspice.

| case | scenario | figure | ngspice | MRTD | error | share | FDTD | error | share |
|---|---|---|---|---|---|---|---|---|---|
| invx8_m2_200um | functional, aggressor rising | peak (mV) | 105.38 | 105.32 | -0.06 |  | 105.32 | -0.06 |  |
| invx8_m2_200um | functional, aggressor rising | peak time (ps) | 180.52 | 179.42 | -1.10 |  | 180.71 | +0.18 |  |
| invx8_m2_200um | functional, aggressor falling | peak (mV) | 521.58 | 521.62 | +0.05 |  | 521.64 | +0.07 |  |
| invx8_m2_200um | functional, aggressor falling | peak time (ps) | 175.98 | 174.79 | -1.18 |  | 176.08 | +0.11 |  |
| invx8_m2_200um | in-phase rising | delay (ps) | 119.82 | 119.08 | -0.73 | 0.123 | 119.72 | -0.10 | 0.016 |
| invx8_m2_200um | in-phase falling | delay (ps) | 115.19 | 114.40 | -0.79 | 0.137 | 115.04 | -0.15 | 0.027 |
| invx8_m2_200um | out-phase, victim rising | delay (ps) | 248.78 | 247.23 | -1.56 | 0.125 | 248.75 | -0.04 | 0.003 |
| invx8_m2_200um | out-phase, victim falling | delay (ps) | 239.31 | 237.71 | -1.60 | 0.134 | 239.22 | -0.09 | 0.008 |
| invx8_m2_200um | quiet aggressor, victim rising | delay (ps) | 171.90 | 170.86 | -1.05 | 0.122 | 171.83 | -0.08 | 0.009 |
| invx8_m2_200um | quiet aggressor, victim falling | delay (ps) | 165.51 | 164.41 | -1.10 | 0.133 | 165.38 | -0.13 | 0.016 |
| invx8_m2_20um | functional, aggressor rising | peak (mV) | 28.24 | 28.02 | -0.22 |  | 28.20 | -0.04 |  |
| invx8_m2_20um | functional, aggressor rising | peak time (ps) | 19.67 | 19.19 | -0.48 |  | 19.23 | -0.44 |  |
| invx8_m2_20um | functional, aggressor falling | peak (mV) | 595.61 | 595.81 | +0.20 |  | 595.63 | +0.01 |  |
| invx8_m2_20um | functional, aggressor falling | peak time (ps) | 17.18 | 16.67 | -0.50 |  | 16.71 | -0.47 |  |
| invx8_m2_20um | in-phase rising | delay (ps) | 15.58 | 15.36 | -0.22 | 0.109 | 15.39 | -0.19 | 0.093 |
| invx8_m2_20um | in-phase falling | delay (ps) | 12.84 | 12.54 | -0.30 | 0.150 | 12.56 | -0.27 | 0.136 |
| invx8_m2_20um | out-phase, victim rising | delay (ps) | 19.50 | 19.29 | -0.20 | 0.101 | 19.35 | -0.15 | 0.073 |
| invx8_m2_20um | out-phase, victim falling | delay (ps) | 15.75 | 15.44 | -0.31 | 0.154 | 15.49 | -0.26 | 0.129 |
| invx8_m2_20um | quiet aggressor, victim rising | delay (ps) | 17.31 | 17.10 | -0.21 | 0.104 | 17.14 | -0.17 | 0.083 |
| invx8_m2_20um | quiet aggressor, victim falling | delay (ps) | 14.42 | 14.13 | -0.30 | 0.149 | 14.16 | -0.26 | 0.129 |
| invx8_m2_1mm | functional, aggressor rising | peak (mV) | 128.10 | 128.12 | +0.01 |  | 128.00 | -0.10 |  |
| invx8_m2_1mm | functional, aggressor rising | peak time (ps) | 3291.25 | 3266.57 | -24.69 |  | 3295.25 | +4.00 |  |
| invx8_m2_1mm | functional, aggressor falling | peak (mV) | 501.17 | 501.15 | -0.02 |  | 501.27 | +0.10 |  |
| invx8_m2_1mm | functional, aggressor falling | peak time (ps) | 3277.97 | 3253.16 | -24.81 |  | 3281.97 | +4.00 |  |
| invx8_m2_1mm | in-phase rising | delay (ps) | 1983.82 | 1970.26 | -13.56 | 0.137 | 1983.98 | +0.16 | 0.002 |
| invx8_m2_1mm | in-phase falling | delay (ps) | 1971.72 | 1958.09 | -13.63 | 0.138 | 1971.90 | +0.18 | 0.002 |
| invx8_m2_1mm | out-phase, victim rising | delay (ps) | 4896.50 | 4862.20 | -34.31 | 0.140 | 4897.09 | +0.59 | 0.002 |
| invx8_m2_1mm | out-phase, victim falling | delay (ps) | 4861.81 | 4827.53 | -34.28 | 0.141 | 4862.36 | +0.55 | 0.002 |
| invx8_m2_1mm | quiet aggressor, victim rising | delay (ps) | 3093.60 | 3072.41 | -21.19 | 0.137 | 3093.57 | -0.03 | 0.000 |
| invx8_m2_1mm | quiet aggressor, victim falling | delay (ps) | 3072.90 | 3051.63 | -21.27 | 0.138 | 3072.91 | +0.01 | 0.000 |
| bufx4_m2_200um | functional, aggressor rising | peak (mV) | 103.04 | 103.00 | -0.04 |  | 103.02 | -0.02 |  |
| bufx4_m2_200um | functional, aggressor rising | peak time (ps) | 226.99 | 225.88 | -1.11 |  | 227.15 | +0.16 |  |
| bufx4_m2_200um | functional, aggressor falling | peak (mV) | 519.49 | 519.58 | +0.08 |  | 519.59 | +0.09 |  |
| bufx4_m2_200um | functional, aggressor falling | peak time (ps) | 225.42 | 224.66 | -0.76 |  | 225.91 | +0.49 |  |
| bufx4_m2_200um | in-phase rising | delay (ps) | 158.70 | 158.08 | -0.62 | 0.078 | 158.72 | +0.02 | 0.002 |
| bufx4_m2_200um | in-phase falling | delay (ps) | 156.83 | 156.41 | -0.42 | 0.053 | 157.04 | +0.21 | 0.027 |
| bufx4_m2_200um | out-phase, victim rising | delay (ps) | 306.31 | 304.83 | -1.48 | 0.097 | 306.37 | +0.07 | 0.004 |
| bufx4_m2_200um | out-phase, victim falling | delay (ps) | 289.00 | 287.84 | -1.16 | 0.080 | 289.36 | +0.36 | 0.025 |
| bufx4_m2_200um | quiet aggressor, victim rising | delay (ps) | 217.61 | 216.65 | -0.95 | 0.088 | 217.64 | +0.03 | 0.003 |
| bufx4_m2_200um | quiet aggressor, victim falling | delay (ps) | 210.84 | 210.15 | -0.70 | 0.066 | 211.11 | +0.27 | 0.026 |
| bufx4_m2_20um | functional, aggressor rising | peak (mV) | 27.40 | 27.08 | -0.33 |  | 27.23 | -0.17 |  |
| bufx4_m2_20um | functional, aggressor rising | peak time (ps) | 50.91 | 51.01 | +0.10 |  | 51.07 | +0.16 |  |
| bufx4_m2_20um | functional, aggressor falling | peak (mV) | 594.31 | 594.81 | +0.50 |  | 594.64 | +0.33 |  |
| bufx4_m2_20um | functional, aggressor falling | peak time (ps) | 57.12 | 57.14 | +0.03 |  | 57.19 | +0.08 |  |
| bufx4_m2_20um | in-phase rising | delay (ps) | 45.77 | 45.80 | +0.03 | 0.013 | 45.84 | +0.07 | 0.029 |
| bufx4_m2_20um | in-phase falling | delay (ps) | 49.21 | 49.33 | +0.12 | 0.050 | 49.37 | +0.16 | 0.064 |
| bufx4_m2_20um | out-phase, victim rising | delay (ps) | 51.24 | 51.24 | +0.00 | 0.002 | 51.32 | +0.08 | 0.030 |
| bufx4_m2_20um | out-phase, victim falling | delay (ps) | 54.43 | 54.57 | +0.14 | 0.051 | 54.63 | +0.20 | 0.074 |
| bufx4_m2_20um | quiet aggressor, victim rising | delay (ps) | 48.51 | 48.54 | +0.03 | 0.011 | 48.59 | +0.08 | 0.033 |
| bufx4_m2_20um | quiet aggressor, victim falling | delay (ps) | 51.64 | 51.77 | +0.13 | 0.049 | 51.82 | +0.18 | 0.068 |
| bufx4_m2_1mm | functional, aggressor rising | peak (mV) | 127.43 | 127.45 | +0.02 |  | 127.35 | -0.08 |  |
| bufx4_m2_1mm | functional, aggressor rising | peak time (ps) | 3388.92 | 3364.13 | -24.79 |  | 3393.04 | +4.12 |  |
| bufx4_m2_1mm | functional, aggressor falling | peak (mV) | 500.59 | 500.58 | -0.01 |  | 500.69 | +0.10 |  |
| bufx4_m2_1mm | functional, aggressor falling | peak time (ps) | 3364.22 | 3339.78 | -24.43 |  | 3368.80 | +4.58 |  |
| bufx4_m2_1mm | in-phase rising | delay (ps) | 2055.44 | 2041.76 | -13.69 | 0.133 | 2055.62 | +0.17 | 0.002 |
| bufx4_m2_1mm | in-phase falling | delay (ps) | 2033.00 | 2019.76 | -13.23 | 0.130 | 2033.68 | +0.68 | 0.007 |
| bufx4_m2_1mm | out-phase, victim rising | delay (ps) | 5043.87 | 5009.10 | -34.77 | 0.138 | 5044.63 | +0.76 | 0.003 |
| bufx4_m2_1mm | out-phase, victim falling | delay (ps) | 4958.11 | 4924.48 | -33.64 | 0.136 | 4960.04 | +1.92 | 0.008 |
| bufx4_m2_1mm | quiet aggressor, victim rising | delay (ps) | 3193.68 | 3172.21 | -21.47 | 0.134 | 3193.78 | +0.10 | 0.001 |
| bufx4_m2_1mm | quiet aggressor, victim falling | delay (ps) | 3147.92 | 3127.15 | -20.77 | 0.132 | 3148.79 | +0.86 | 0.005 |
| aoi22xp5_m2_200um | functional, aggressor rising | peak (mV) | 86.72 | 86.63 | -0.08 |  | 86.73 | +0.02 |  |
| aoi22xp5_m2_200um | functional, aggressor rising | peak time (ps) | 560.86 | 559.55 | -1.31 |  | 561.17 | +0.32 |  |
| aoi22xp5_m2_200um | functional, aggressor falling | peak (mV) | 533.64 | 533.71 | +0.07 |  | 533.61 | -0.02 |  |
| aoi22xp5_m2_200um | functional, aggressor falling | peak time (ps) | 564.37 | 563.21 | -1.16 |  | 564.72 | +0.35 |  |
| aoi22xp5_m2_200um | in-phase rising | delay (ps) | 328.47 | 327.79 | -0.69 | 0.042 | 328.71 | +0.24 | 0.014 |
| aoi22xp5_m2_200um | in-phase falling | delay (ps) | 312.52 | 311.93 | -0.59 | 0.038 | 312.80 | +0.28 | 0.018 |
| aoi22xp5_m2_200um | out-phase, victim rising | delay (ps) | 741.46 | 739.37 | -2.09 | 0.056 | 741.71 | +0.25 | 0.007 |
| aoi22xp5_m2_200um | out-phase, victim falling | delay (ps) | 668.62 | 666.87 | -1.75 | 0.052 | 668.96 | +0.34 | 0.010 |
| aoi22xp5_m2_200um | quiet aggressor, victim rising | delay (ps) | 486.02 | 484.81 | -1.21 | 0.050 | 486.27 | +0.25 | 0.010 |
| aoi22xp5_m2_200um | quiet aggressor, victim falling | delay (ps) | 457.98 | 456.93 | -1.06 | 0.046 | 458.29 | +0.30 | 0.013 |
| aoi22xp5_m2_20um | functional, aggressor rising | peak (mV) | 30.76 | 30.67 | -0.09 |  | 30.77 | +0.01 |  |
| aoi22xp5_m2_20um | functional, aggressor rising | peak time (ps) | 118.42 | 118.35 | -0.07 |  | 118.58 | +0.16 |  |
| aoi22xp5_m2_20um | functional, aggressor falling | peak (mV) | 594.23 | 594.33 | +0.09 |  | 594.21 | -0.02 |  |
| aoi22xp5_m2_20um | functional, aggressor falling | peak time (ps) | 125.94 | 126.08 | +0.14 |  | 126.31 | +0.36 |  |
| aoi22xp5_m2_20um | in-phase rising | delay (ps) | 84.35 | 84.47 | +0.12 | 0.029 | 84.58 | +0.24 | 0.056 |
| aoi22xp5_m2_20um | in-phase falling | delay (ps) | 82.24 | 82.40 | +0.16 | 0.038 | 82.51 | +0.27 | 0.064 |
| aoi22xp5_m2_20um | out-phase, victim rising | delay (ps) | 118.06 | 117.99 | -0.07 | 0.013 | 118.28 | +0.21 | 0.036 |
| aoi22xp5_m2_20um | out-phase, victim falling | delay (ps) | 113.37 | 113.37 | -0.01 | 0.001 | 113.63 | +0.26 | 0.045 |
| aoi22xp5_m2_20um | quiet aggressor, victim rising | delay (ps) | 99.36 | 99.40 | +0.04 | 0.008 | 99.59 | +0.23 | 0.045 |
| aoi22xp5_m2_20um | quiet aggressor, victim falling | delay (ps) | 96.57 | 96.65 | +0.08 | 0.017 | 96.82 | +0.26 | 0.053 |
| xor2xp5_m2_200um | functional, aggressor rising | peak (mV) | 65.10 | 65.01 | -0.09 |  | 65.14 | +0.04 |  |
| xor2xp5_m2_200um | functional, aggressor rising | peak time (ps) | 486.80 | 485.36 | -1.43 |  | 487.12 | +0.33 |  |
| xor2xp5_m2_200um | functional, aggressor falling | peak (mV) | 498.58 | 498.59 | +0.01 |  | 498.56 | -0.03 |  |
| xor2xp5_m2_200um | functional, aggressor falling | peak time (ps) | 382.50 | 381.61 | -0.89 |  | 382.82 | +0.32 |  |
| xor2xp5_m2_200um | in-phase rising | delay (ps) | 345.05 | 343.99 | -1.06 | 0.062 | 344.92 | -0.12 | 0.007 |
| xor2xp5_m2_200um | in-phase falling | delay (ps) | 200.51 | 200.19 | -0.31 | 0.031 | 200.89 | +0.39 | 0.038 |
| xor2xp5_m2_200um | out-phase, victim rising | delay (ps) | 836.20 | 833.64 | -2.56 | 0.061 | 836.02 | -0.18 | 0.004 |
| xor2xp5_m2_200um | out-phase, victim falling | delay (ps) | 330.36 | 329.48 | -0.88 | 0.053 | 330.89 | +0.53 | 0.032 |
| xor2xp5_m2_200um | quiet aggressor, victim rising | delay (ps) | 519.28 | 517.62 | -1.66 | 0.064 | 519.13 | -0.15 | 0.006 |
| xor2xp5_m2_200um | quiet aggressor, victim falling | delay (ps) | 276.89 | 276.25 | -0.64 | 0.046 | 277.31 | +0.42 | 0.030 |
| xor2xp5_m2_20um | functional, aggressor rising | peak (mV) | 16.36 | 16.30 | -0.06 |  | 16.37 | +0.00 |  |
| xor2xp5_m2_20um | functional, aggressor rising | peak time (ps) | 95.28 | 95.46 | +0.18 |  | 95.65 | +0.37 |  |
| xor2xp5_m2_20um | functional, aggressor falling | peak (mV) | 571.86 | 571.97 | +0.11 |  | 571.80 | -0.07 |  |
| xor2xp5_m2_20um | functional, aggressor falling | peak time (ps) | 90.40 | 90.74 | +0.34 |  | 90.88 | +0.48 |  |
| xor2xp5_m2_20um | in-phase rising | delay (ps) | 94.77 | 94.65 | -0.11 | 0.024 | 94.77 | +0.00 | 0.000 |
| xor2xp5_m2_20um | in-phase falling | delay (ps) | 55.80 | 56.05 | +0.25 | 0.091 | 56.11 | +0.31 | 0.111 |
| xor2xp5_m2_20um | out-phase, victim rising | delay (ps) | 141.59 | 141.21 | -0.38 | 0.053 | 141.56 | -0.03 | 0.004 |
| xor2xp5_m2_20um | out-phase, victim falling | delay (ps) | 65.17 | 65.41 | +0.24 | 0.073 | 65.51 | +0.34 | 0.105 |
| xor2xp5_m2_20um | quiet aggressor, victim rising | delay (ps) | 110.86 | 110.65 | -0.21 | 0.038 | 110.84 | -0.02 | 0.003 |
| xor2xp5_m2_20um | quiet aggressor, victim falling | delay (ps) | 61.96 | 62.18 | +0.22 | 0.073 | 62.27 | +0.31 | 0.100 |
| majx2_m2_200um | functional, aggressor rising | peak (mV) | 100.58 | 100.52 | -0.07 |  | 100.56 | -0.02 |  |
| majx2_m2_200um | functional, aggressor rising | peak time (ps) | 247.79 | 246.86 | -0.93 |  | 248.13 | +0.34 |  |
| majx2_m2_200um | functional, aggressor falling | peak (mV) | 518.33 | 518.37 | +0.04 |  | 518.36 | +0.04 |  |
| majx2_m2_200um | functional, aggressor falling | peak time (ps) | 242.31 | 241.70 | -0.61 |  | 242.94 | +0.63 |  |
| majx2_m2_200um | in-phase rising | delay (ps) | 167.69 | 167.20 | -0.49 | 0.059 | 167.86 | +0.17 | 0.020 |
| majx2_m2_200um | in-phase falling | delay (ps) | 160.82 | 160.74 | -0.08 | 0.009 | 161.39 | +0.58 | 0.072 |
| majx2_m2_200um | out-phase, victim rising | delay (ps) | 341.47 | 340.13 | -1.35 | 0.079 | 341.73 | +0.26 | 0.015 |
| majx2_m2_200um | out-phase, victim falling | delay (ps) | 307.06 | 306.12 | -0.94 | 0.061 | 307.69 | +0.63 | 0.041 |
| majx2_m2_200um | quiet aggressor, victim rising | delay (ps) | 236.19 | 235.36 | -0.83 | 0.070 | 236.39 | +0.20 | 0.017 |
| majx2_m2_200um | quiet aggressor, victim falling | delay (ps) | 220.92 | 220.51 | -0.41 | 0.037 | 221.51 | +0.59 | 0.053 |
| majx2_m2_20um | functional, aggressor rising | peak (mV) | 29.22 | 29.00 | -0.22 |  | 29.14 | -0.08 |  |
| majx2_m2_20um | functional, aggressor rising | peak time (ps) | 49.68 | 49.99 | +0.30 |  | 50.06 | +0.37 |  |
| majx2_m2_20um | functional, aggressor falling | peak (mV) | 590.31 | 590.36 | +0.05 |  | 590.20 | -0.11 |  |
| majx2_m2_20um | functional, aggressor falling | peak time (ps) | 55.92 | 56.30 | +0.38 |  | 56.36 | +0.44 |  |
| majx2_m2_20um | in-phase rising | delay (ps) | 42.76 | 42.91 | +0.15 | 0.069 | 42.95 | +0.19 | 0.089 |
| majx2_m2_20um | in-phase falling | delay (ps) | 45.00 | 45.51 | +0.51 | 0.226 | 45.55 | +0.55 | 0.243 |
| majx2_m2_20um | out-phase, victim rising | delay (ps) | 51.20 | 51.29 | +0.09 | 0.035 | 51.39 | +0.18 | 0.072 |
| majx2_m2_20um | out-phase, victim falling | delay (ps) | 52.11 | 52.55 | +0.44 | 0.171 | 52.63 | +0.52 | 0.199 |
| majx2_m2_20um | quiet aggressor, victim rising | delay (ps) | 46.67 | 46.81 | +0.14 | 0.061 | 46.87 | +0.21 | 0.088 |
| majx2_m2_20um | quiet aggressor, victim falling | delay (ps) | 48.33 | 48.80 | +0.47 | 0.196 | 48.85 | +0.53 | 0.219 |
| fax1_m2_200um | functional, aggressor rising | peak (mV) | 73.41 | 73.37 | -0.04 |  | 73.48 | +0.07 |  |
| fax1_m2_200um | functional, aggressor rising | peak time (ps) | 693.95 | 690.57 | -3.38 |  | 692.47 | -1.48 |  |
| fax1_m2_200um | functional, aggressor falling | peak (mV) | 523.70 | 523.69 | +0.00 |  | 523.61 | -0.09 |  |
| fax1_m2_200um | functional, aggressor falling | peak time (ps) | 635.59 | 633.61 | -1.98 |  | 635.14 | -0.45 |  |
| fax1_m2_200um | in-phase rising | delay (ps) | 434.82 | 432.53 | -2.29 | 0.105 | 433.59 | -1.23 | 0.057 |
| fax1_m2_200um | in-phase falling | delay (ps) | 344.06 | 342.75 | -1.31 | 0.076 | 343.62 | -0.44 | 0.026 |
| fax1_m2_200um | out-phase, victim rising | delay (ps) | 1028.53 | 1024.71 | -3.82 | 0.074 | 1027.46 | -1.07 | 0.021 |
| fax1_m2_200um | out-phase, victim falling | delay (ps) | 636.79 | 634.41 | -2.38 | 0.075 | 636.34 | -0.45 | 0.014 |
| fax1_m2_200um | quiet aggressor, victim rising | delay (ps) | 641.94 | 639.02 | -2.92 | 0.091 | 640.73 | -1.21 | 0.038 |
| fax1_m2_200um | quiet aggressor, victim falling | delay (ps) | 485.12 | 483.24 | -1.87 | 0.077 | 484.60 | -0.52 | 0.022 |
| fax1_m2_20um | functional, aggressor rising | peak (mV) | 24.18 | 24.23 | +0.05 |  | 24.32 | +0.13 |  |
| fax1_m2_20um | functional, aggressor rising | peak time (ps) | 164.65 | 162.00 | -2.65 |  | 162.27 | -2.38 |  |
| fax1_m2_20um | functional, aggressor falling | peak (mV) | 588.41 | 588.39 | -0.02 |  | 588.25 | -0.16 |  |
| fax1_m2_20um | functional, aggressor falling | peak time (ps) | 167.30 | 167.54 | +0.24 |  | 167.79 | +0.49 |  |
| fax1_m2_20um | in-phase rising | delay (ps) | 131.14 | 129.76 | -1.38 | 0.211 | 129.90 | -1.24 | 0.189 |
| fax1_m2_20um | in-phase falling | delay (ps) | 112.67 | 112.47 | -0.20 | 0.036 | 112.58 | -0.10 | 0.017 |
| fax1_m2_20um | out-phase, victim rising | delay (ps) | 183.56 | 181.78 | -1.78 | 0.194 | 182.20 | -1.36 | 0.148 |
| fax1_m2_20um | out-phase, victim falling | delay (ps) | 140.04 | 139.75 | -0.29 | 0.042 | 139.99 | -0.06 | 0.008 |
| fax1_m2_20um | quiet aggressor, victim rising | delay (ps) | 151.59 | 150.11 | -1.49 | 0.196 | 150.35 | -1.24 | 0.164 |
| fax1_m2_20um | quiet aggressor, victim falling | delay (ps) | 126.83 | 126.50 | -0.33 | 0.052 | 126.67 | -0.15 | 0.024 |

## Buses at ff

Peaks are the victim's far-end voltage at the vertex of the parabola through its extreme sample and their time runs from the aggressor's input crossing. Errors are the solver less ngspice.

| case | scenario | figure | ngspice | MRTD | error | share | FDTD | error | share |
|---|---|---|---|---|---|---|---|---|---|
| invx8_m2_200um | functional, aggressor rising | peak (mV) | 124.14 | 124.06 | -0.07 |  | 124.06 | -0.07 |  |
| invx8_m2_200um | functional, aggressor rising | peak time (ps) | 177.87 | 176.61 | -1.27 |  | 177.92 | +0.05 |  |
| invx8_m2_200um | functional, aggressor falling | peak (mV) | 644.92 | 645.00 | +0.08 |  | 645.00 | +0.08 |  |
| invx8_m2_200um | functional, aggressor falling | peak time (ps) | 174.67 | 173.27 | -1.40 |  | 174.59 | -0.08 |  |
| invx8_m2_200um | in-phase rising | delay (ps) | 119.43 | 118.51 | -0.93 | 0.155 | 119.15 | -0.28 | 0.047 |
| invx8_m2_200um | in-phase falling | delay (ps) | 116.07 | 115.13 | -0.94 | 0.162 | 115.77 | -0.30 | 0.051 |
| invx8_m2_200um | out-phase, victim rising | delay (ps) | 241.62 | 239.90 | -1.72 | 0.143 | 241.41 | -0.22 | 0.018 |
| invx8_m2_200um | out-phase, victim falling | delay (ps) | 237.46 | 235.71 | -1.75 | 0.147 | 237.22 | -0.24 | 0.020 |
| invx8_m2_200um | quiet aggressor, victim rising | delay (ps) | 169.55 | 168.32 | -1.23 | 0.145 | 169.29 | -0.26 | 0.030 |
| invx8_m2_200um | quiet aggressor, victim falling | delay (ps) | 165.77 | 164.52 | -1.25 | 0.151 | 165.50 | -0.27 | 0.033 |
| invx8_m2_20um | functional, aggressor rising | peak (mV) | 33.65 | 33.47 | -0.17 |  | 33.68 | +0.04 |  |
| invx8_m2_20um | functional, aggressor rising | peak time (ps) | 14.71 | 14.27 | -0.44 |  | 14.31 | -0.40 |  |
| invx8_m2_20um | functional, aggressor falling | peak (mV) | 734.24 | 734.43 | +0.19 |  | 734.22 | -0.02 |  |
| invx8_m2_20um | functional, aggressor falling | peak time (ps) | 12.17 | 11.31 | -0.86 |  | 11.35 | -0.82 |  |
| invx8_m2_20um | in-phase rising | delay (ps) | 12.34 | 11.84 | -0.49 | 0.247 | 11.88 | -0.46 | 0.231 |
| invx8_m2_20um | in-phase falling | delay (ps) | 9.41 | 8.88 | -0.53 | 0.265 | 8.91 | -0.50 | 0.249 |
| invx8_m2_20um | out-phase, victim rising | delay (ps) | 14.86 | 14.39 | -0.47 | 0.234 | 14.45 | -0.41 | 0.207 |
| invx8_m2_20um | out-phase, victim falling | delay (ps) | 11.57 | 11.07 | -0.50 | 0.251 | 11.12 | -0.45 | 0.225 |
| invx8_m2_20um | quiet aggressor, victim rising | delay (ps) | 13.51 | 13.04 | -0.48 | 0.238 | 13.08 | -0.43 | 0.217 |
| invx8_m2_20um | quiet aggressor, victim falling | delay (ps) | 10.57 | 10.06 | -0.51 | 0.257 | 10.10 | -0.47 | 0.237 |
| invx8_m2_1mm | functional, aggressor rising | peak (mV) | 155.10 | 155.11 | +0.02 |  | 154.98 | -0.12 |  |
| invx8_m2_1mm | functional, aggressor rising | peak time (ps) | 3300.94 | 3276.08 | -24.87 |  | 3304.64 | +3.70 |  |
| invx8_m2_1mm | functional, aggressor falling | peak (mV) | 614.66 | 614.65 | -0.01 |  | 614.78 | +0.12 |  |
| invx8_m2_1mm | functional, aggressor falling | peak time (ps) | 3295.46 | 3270.54 | -24.92 |  | 3299.19 | +3.73 |  |
| invx8_m2_1mm | in-phase rising | delay (ps) | 1997.45 | 1983.67 | -13.78 | 0.138 | 1997.29 | -0.16 | 0.002 |
| invx8_m2_1mm | in-phase falling | delay (ps) | 1992.10 | 1978.33 | -13.77 | 0.138 | 1991.99 | -0.11 | 0.001 |
| invx8_m2_1mm | out-phase, victim rising | delay (ps) | 4880.22 | 4845.85 | -34.37 | 0.141 | 4880.29 | +0.07 | 0.000 |
| invx8_m2_1mm | out-phase, victim falling | delay (ps) | 4869.67 | 4835.39 | -34.27 | 0.141 | 4869.80 | +0.14 | 0.001 |
| invx8_m2_1mm | quiet aggressor, victim rising | delay (ps) | 3099.98 | 3078.61 | -21.36 | 0.138 | 3099.53 | -0.45 | 0.003 |
| invx8_m2_1mm | quiet aggressor, victim falling | delay (ps) | 3092.42 | 3071.07 | -21.34 | 0.138 | 3092.07 | -0.34 | 0.002 |
| bufx4_m2_200um | functional, aggressor rising | peak (mV) | 123.65 | 123.59 | -0.06 |  | 123.60 | -0.06 |  |
| bufx4_m2_200um | functional, aggressor rising | peak time (ps) | 201.68 | 200.48 | -1.20 |  | 201.77 | +0.09 |  |
| bufx4_m2_200um | functional, aggressor falling | peak (mV) | 643.67 | 643.76 | +0.09 |  | 643.77 | +0.09 |  |
| bufx4_m2_200um | functional, aggressor falling | peak time (ps) | 201.68 | 200.80 | -0.88 |  | 202.09 | +0.41 |  |
| bufx4_m2_200um | in-phase rising | delay (ps) | 140.50 | 139.68 | -0.82 | 0.117 | 140.31 | -0.19 | 0.027 |
| bufx4_m2_200um | in-phase falling | delay (ps) | 140.34 | 139.85 | -0.49 | 0.070 | 140.49 | +0.14 | 0.020 |
| bufx4_m2_200um | out-phase, victim rising | delay (ps) | 269.60 | 267.97 | -1.63 | 0.121 | 269.48 | -0.12 | 0.009 |
| bufx4_m2_200um | out-phase, victim falling | delay (ps) | 265.42 | 264.11 | -1.31 | 0.099 | 265.61 | +0.20 | 0.015 |
| bufx4_m2_200um | quiet aggressor, victim rising | delay (ps) | 193.14 | 192.00 | -1.14 | 0.118 | 192.96 | -0.18 | 0.018 |
| bufx4_m2_200um | quiet aggressor, victim falling | delay (ps) | 191.69 | 190.88 | -0.80 | 0.084 | 191.85 | +0.17 | 0.017 |
| bufx4_m2_20um | functional, aggressor rising | peak (mV) | 35.79 | 35.41 | -0.38 |  | 35.60 | -0.19 |  |
| bufx4_m2_20um | functional, aggressor rising | peak time (ps) | 32.80 | 32.51 | -0.28 |  | 32.56 | -0.24 |  |
| bufx4_m2_20um | functional, aggressor falling | peak (mV) | 729.72 | 730.11 | +0.39 |  | 729.91 | +0.19 |  |
| bufx4_m2_20um | functional, aggressor falling | peak time (ps) | 34.66 | 34.61 | -0.06 |  | 34.65 | -0.01 |  |
| bufx4_m2_20um | in-phase rising | delay (ps) | 29.86 | 29.69 | -0.17 | 0.085 | 29.72 | -0.14 | 0.068 |
| bufx4_m2_20um | in-phase falling | delay (ps) | 31.23 | 31.33 | +0.10 | 0.050 | 31.37 | +0.13 | 0.066 |
| bufx4_m2_20um | out-phase, victim rising | delay (ps) | 33.04 | 32.85 | -0.19 | 0.095 | 32.91 | -0.13 | 0.065 |
| bufx4_m2_20um | out-phase, victim falling | delay (ps) | 34.26 | 34.36 | +0.10 | 0.050 | 34.42 | +0.15 | 0.076 |
| bufx4_m2_20um | quiet aggressor, victim rising | delay (ps) | 31.39 | 31.22 | -0.17 | 0.084 | 31.26 | -0.12 | 0.062 |
| bufx4_m2_20um | quiet aggressor, victim falling | delay (ps) | 32.68 | 32.78 | +0.10 | 0.049 | 32.82 | +0.14 | 0.070 |
| bufx4_m2_1mm | functional, aggressor rising | peak (mV) | 154.89 | 154.90 | +0.02 |  | 154.78 | -0.11 |  |
| bufx4_m2_1mm | functional, aggressor rising | peak time (ps) | 3347.22 | 3322.30 | -24.92 |  | 3350.91 | +3.69 |  |
| bufx4_m2_1mm | functional, aggressor falling | peak (mV) | 614.40 | 614.39 | -0.01 |  | 614.52 | +0.13 |  |
| bufx4_m2_1mm | functional, aggressor falling | peak time (ps) | 3340.69 | 3316.11 | -24.58 |  | 3344.83 | +4.15 |  |
| bufx4_m2_1mm | in-phase rising | delay (ps) | 2032.47 | 2018.69 | -13.78 | 0.136 | 2032.31 | -0.15 | 0.001 |
| bufx4_m2_1mm | in-phase falling | delay (ps) | 2026.43 | 2013.04 | -13.39 | 0.132 | 2026.74 | +0.32 | 0.003 |
| bufx4_m2_1mm | out-phase, victim rising | delay (ps) | 4946.20 | 4911.70 | -34.50 | 0.140 | 4946.37 | +0.16 | 0.001 |
| bufx4_m2_1mm | out-phase, victim falling | delay (ps) | 4921.97 | 4888.00 | -33.97 | 0.138 | 4922.82 | +0.85 | 0.003 |
| bufx4_m2_1mm | quiet aggressor, victim rising | delay (ps) | 3146.48 | 3125.03 | -21.45 | 0.136 | 3146.07 | -0.41 | 0.003 |
| bufx4_m2_1mm | quiet aggressor, victim falling | delay (ps) | 3133.82 | 3112.84 | -20.98 | 0.134 | 3133.99 | +0.17 | 0.001 |
| aoi22xp5_m2_200um | functional, aggressor rising | peak (mV) | 122.34 | 122.27 | -0.07 |  | 122.36 | +0.02 |  |
| aoi22xp5_m2_200um | functional, aggressor rising | peak time (ps) | 314.69 | 313.62 | -1.07 |  | 314.93 | +0.24 |  |
| aoi22xp5_m2_200um | functional, aggressor falling | peak (mV) | 649.70 | 649.78 | +0.07 |  | 649.69 | -0.02 |  |
| aoi22xp5_m2_200um | functional, aggressor falling | peak time (ps) | 315.24 | 314.13 | -1.11 |  | 315.45 | +0.21 |  |
| aoi22xp5_m2_200um | in-phase rising | delay (ps) | 196.16 | 195.57 | -0.59 | 0.060 | 196.32 | +0.16 | 0.016 |
| aoi22xp5_m2_200um | in-phase falling | delay (ps) | 198.47 | 197.92 | -0.55 | 0.056 | 198.67 | +0.20 | 0.020 |
| aoi22xp5_m2_200um | out-phase, victim rising | delay (ps) | 405.57 | 404.02 | -1.55 | 0.076 | 405.77 | +0.20 | 0.010 |
| aoi22xp5_m2_200um | out-phase, victim falling | delay (ps) | 413.90 | 412.38 | -1.52 | 0.073 | 414.15 | +0.25 | 0.012 |
| aoi22xp5_m2_200um | quiet aggressor, victim rising | delay (ps) | 280.42 | 279.45 | -0.97 | 0.069 | 280.59 | +0.17 | 0.012 |
| aoi22xp5_m2_200um | quiet aggressor, victim falling | delay (ps) | 284.64 | 283.71 | -0.93 | 0.065 | 284.86 | +0.22 | 0.016 |
| aoi22xp5_m2_20um | functional, aggressor rising | peak (mV) | 40.13 | 40.03 | -0.11 |  | 40.17 | +0.04 |  |
| aoi22xp5_m2_20um | functional, aggressor rising | peak time (ps) | 63.41 | 63.37 | -0.03 |  | 63.48 | +0.07 |  |
| aoi22xp5_m2_20um | functional, aggressor falling | peak (mV) | 731.64 | 731.74 | +0.10 |  | 731.60 | -0.04 |  |
| aoi22xp5_m2_20um | functional, aggressor falling | peak time (ps) | 64.64 | 64.67 | +0.02 |  | 64.77 | +0.12 |  |
| aoi22xp5_m2_20um | in-phase rising | delay (ps) | 45.42 | 45.53 | +0.12 | 0.052 | 45.59 | +0.17 | 0.077 |
| aoi22xp5_m2_20um | in-phase falling | delay (ps) | 46.70 | 46.87 | +0.17 | 0.071 | 46.92 | +0.22 | 0.096 |
| aoi22xp5_m2_20um | out-phase, victim rising | delay (ps) | 58.52 | 58.55 | +0.03 | 0.009 | 58.68 | +0.16 | 0.053 |
| aoi22xp5_m2_20um | out-phase, victim falling | delay (ps) | 61.44 | 61.53 | +0.09 | 0.028 | 61.66 | +0.22 | 0.071 |
| aoi22xp5_m2_20um | quiet aggressor, victim rising | delay (ps) | 51.57 | 51.65 | +0.08 | 0.030 | 51.74 | +0.17 | 0.065 |
| aoi22xp5_m2_20um | quiet aggressor, victim falling | delay (ps) | 53.30 | 53.42 | +0.13 | 0.049 | 53.51 | +0.22 | 0.082 |
| xor2xp5_m2_200um | functional, aggressor rising | peak (mV) | 101.62 | 101.53 | -0.09 |  | 101.65 | +0.03 |  |
| xor2xp5_m2_200um | functional, aggressor rising | peak time (ps) | 306.14 | 304.74 | -1.40 |  | 306.15 | +0.01 |  |
| xor2xp5_m2_200um | functional, aggressor falling | peak (mV) | 625.36 | 625.37 | +0.01 |  | 625.36 | +0.00 |  |
| xor2xp5_m2_200um | functional, aggressor falling | peak time (ps) | 263.30 | 262.19 | -1.10 |  | 263.42 | +0.13 |  |
| xor2xp5_m2_200um | in-phase rising | delay (ps) | 210.84 | 209.88 | -0.96 | 0.091 | 210.64 | -0.20 | 0.019 |
| xor2xp5_m2_200um | in-phase falling | delay (ps) | 157.96 | 157.43 | -0.53 | 0.067 | 158.12 | +0.15 | 0.020 |
| xor2xp5_m2_200um | out-phase, victim rising | delay (ps) | 460.39 | 458.42 | -1.97 | 0.086 | 460.23 | -0.16 | 0.007 |
| xor2xp5_m2_200um | out-phase, victim falling | delay (ps) | 290.53 | 289.22 | -1.31 | 0.090 | 290.80 | +0.27 | 0.019 |
| xor2xp5_m2_200um | quiet aggressor, victim rising | delay (ps) | 306.53 | 305.17 | -1.36 | 0.089 | 306.35 | -0.18 | 0.012 |
| xor2xp5_m2_200um | quiet aggressor, victim falling | delay (ps) | 219.00 | 218.15 | -0.85 | 0.078 | 219.19 | +0.18 | 0.017 |
| xor2xp5_m2_20um | functional, aggressor rising | peak (mV) | 23.78 | 23.68 | -0.10 |  | 23.79 | +0.01 |  |
| xor2xp5_m2_20um | functional, aggressor rising | peak time (ps) | 54.70 | 54.96 | +0.25 |  | 55.06 | +0.36 |  |
| xor2xp5_m2_20um | functional, aggressor falling | peak (mV) | 711.25 | 711.33 | +0.08 |  | 711.14 | -0.11 |  |
| xor2xp5_m2_20um | functional, aggressor falling | peak time (ps) | 50.34 | 50.50 | +0.16 |  | 50.58 | +0.24 |  |
| xor2xp5_m2_20um | in-phase rising | delay (ps) | 50.57 | 50.43 | -0.14 | 0.057 | 50.49 | -0.08 | 0.033 |
| xor2xp5_m2_20um | in-phase falling | delay (ps) | 33.15 | 33.27 | +0.12 | 0.060 | 33.31 | +0.16 | 0.080 |
| xor2xp5_m2_20um | out-phase, victim rising | delay (ps) | 70.22 | 69.96 | -0.26 | 0.074 | 70.12 | -0.10 | 0.028 |
| xor2xp5_m2_20um | out-phase, victim falling | delay (ps) | 38.65 | 38.77 | +0.11 | 0.056 | 38.84 | +0.18 | 0.091 |
| xor2xp5_m2_20um | quiet aggressor, victim rising | delay (ps) | 57.70 | 57.51 | -0.18 | 0.064 | 57.61 | -0.09 | 0.030 |
| xor2xp5_m2_20um | quiet aggressor, victim falling | delay (ps) | 36.58 | 36.69 | +0.10 | 0.052 | 36.74 | +0.16 | 0.081 |
| majx2_m2_200um | functional, aggressor rising | peak (mV) | 123.35 | 123.30 | -0.05 |  | 123.32 | -0.03 |  |
| majx2_m2_200um | functional, aggressor rising | peak time (ps) | 210.95 | 209.78 | -1.17 |  | 211.08 | +0.12 |  |
| majx2_m2_200um | functional, aggressor falling | peak (mV) | 642.73 | 642.80 | +0.07 |  | 642.80 | +0.06 |  |
| majx2_m2_200um | functional, aggressor falling | peak time (ps) | 210.92 | 210.20 | -0.72 |  | 211.49 | +0.57 |  |
| majx2_m2_200um | in-phase rising | delay (ps) | 144.01 | 143.33 | -0.69 | 0.095 | 143.98 | -0.03 | 0.005 |
| majx2_m2_200um | in-phase falling | delay (ps) | 143.54 | 143.38 | -0.16 | 0.022 | 144.03 | +0.50 | 0.069 |
| majx2_m2_200um | out-phase, victim rising | delay (ps) | 284.53 | 283.04 | -1.49 | 0.104 | 284.59 | +0.06 | 0.004 |
| majx2_m2_200um | out-phase, victim falling | delay (ps) | 277.52 | 276.48 | -1.04 | 0.075 | 278.02 | +0.50 | 0.036 |
| majx2_m2_200um | quiet aggressor, victim rising | delay (ps) | 201.02 | 200.01 | -1.00 | 0.100 | 201.01 | -0.01 | 0.001 |
| majx2_m2_200um | quiet aggressor, victim falling | delay (ps) | 198.48 | 197.99 | -0.49 | 0.049 | 198.99 | +0.51 | 0.051 |
| majx2_m2_20um | functional, aggressor rising | peak (mV) | 37.09 | 36.82 | -0.27 |  | 36.99 | -0.09 |  |
| majx2_m2_20um | functional, aggressor rising | peak time (ps) | 32.19 | 32.24 | +0.05 |  | 32.29 | +0.11 |  |
| majx2_m2_20um | functional, aggressor falling | peak (mV) | 727.92 | 728.00 | +0.08 |  | 727.81 | -0.11 |  |
| majx2_m2_20um | functional, aggressor falling | peak time (ps) | 35.29 | 35.51 | +0.22 |  | 35.56 | +0.27 |  |
| majx2_m2_20um | in-phase rising | delay (ps) | 27.92 | 27.90 | -0.02 | 0.009 | 27.94 | +0.02 | 0.009 |
| majx2_m2_20um | in-phase falling | delay (ps) | 29.89 | 30.32 | +0.43 | 0.215 | 30.36 | +0.46 | 0.232 |
| majx2_m2_20um | out-phase, victim rising | delay (ps) | 32.44 | 32.39 | -0.05 | 0.023 | 32.46 | +0.02 | 0.011 |
| majx2_m2_20um | out-phase, victim falling | delay (ps) | 34.27 | 34.66 | +0.39 | 0.196 | 34.72 | +0.45 | 0.226 |
| majx2_m2_20um | quiet aggressor, victim rising | delay (ps) | 30.08 | 30.07 | -0.01 | 0.007 | 30.12 | +0.04 | 0.018 |
| majx2_m2_20um | quiet aggressor, victim falling | delay (ps) | 31.94 | 32.35 | +0.41 | 0.206 | 32.39 | +0.46 | 0.229 |
| fax1_m2_200um | functional, aggressor rising | peak (mV) | 111.85 | 111.75 | -0.11 |  | 111.86 | +0.01 |  |
| fax1_m2_200um | functional, aggressor rising | peak time (ps) | 365.28 | 362.06 | -3.22 |  | 363.43 | -1.85 |  |
| fax1_m2_200um | functional, aggressor falling | peak (mV) | 643.29 | 643.50 | +0.21 |  | 643.41 | +0.13 |  |
| fax1_m2_200um | functional, aggressor falling | peak time (ps) | 337.55 | 335.28 | -2.26 |  | 336.58 | -0.97 |  |
| fax1_m2_200um | in-phase rising | delay (ps) | 231.55 | 229.58 | -1.98 | 0.171 | 230.36 | -1.20 | 0.103 |
| fax1_m2_200um | in-phase falling | delay (ps) | 204.36 | 202.70 | -1.67 | 0.163 | 203.45 | -0.91 | 0.089 |
| fax1_m2_200um | out-phase, victim rising | delay (ps) | 493.77 | 490.65 | -3.12 | 0.126 | 492.49 | -1.28 | 0.052 |
| fax1_m2_200um | out-phase, victim falling | delay (ps) | 406.13 | 403.67 | -2.45 | 0.121 | 405.46 | -0.66 | 0.033 |
| fax1_m2_200um | quiet aggressor, victim rising | delay (ps) | 332.63 | 330.22 | -2.40 | 0.144 | 331.43 | -1.19 | 0.072 |
| fax1_m2_200um | quiet aggressor, victim falling | delay (ps) | 289.87 | 287.85 | -2.02 | 0.139 | 289.00 | -0.87 | 0.060 |
| fax1_m2_20um | functional, aggressor rising | peak (mV) | 31.31 | 31.74 | +0.42 |  | 31.86 | +0.55 |  |
| fax1_m2_20um | functional, aggressor rising | peak time (ps) | 75.33 | 78.82 | +3.49 |  | 78.95 | +3.62 |  |
| fax1_m2_20um | functional, aggressor falling | peak (mV) | 728.37 | 728.70 | +0.33 |  | 728.54 | +0.17 |  |
| fax1_m2_20um | functional, aggressor falling | peak time (ps) | 70.29 | 73.29 | +2.99 |  | 73.40 | +3.11 |  |
| fax1_m2_20um | in-phase rising | delay (ps) | 59.62 | 59.15 | -0.47 | 0.156 | 59.22 | -0.39 | 0.132 |
| fax1_m2_20um | in-phase falling | delay (ps) | 49.41 | 49.09 | -0.32 | 0.128 | 49.15 | -0.26 | 0.104 |
| fax1_m2_20um | out-phase, victim rising | delay (ps) | 79.71 | 79.13 | -0.58 | 0.145 | 79.30 | -0.40 | 0.101 |
| fax1_m2_20um | out-phase, victim falling | delay (ps) | 62.26 | 61.85 | -0.41 | 0.130 | 61.98 | -0.28 | 0.090 |
| fax1_m2_20um | quiet aggressor, victim rising | delay (ps) | 67.89 | 67.36 | -0.53 | 0.156 | 67.47 | -0.42 | 0.123 |
| fax1_m2_20um | quiet aggressor, victim falling | delay (ps) | 56.05 | 55.70 | -0.35 | 0.123 | 55.80 | -0.25 | 0.090 |
