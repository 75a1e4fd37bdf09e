# Driver models

The driver of an arc is the chain of stages that the arc passes through from the input pin to the output, integrated as one system of node equations. The current of each stage is its own DC current, swept past both rails and committed as a coarse table that is read through a bicubic spline. This current-source form is the model we write. The modified alpha-power law of the MRTD paper (Section 3.2) is fitted beside it to the same sweeps, once as printed and once with a smooth turn-on. The nets of the chain are tied by a capacitance matrix from transient charge runs, checked against an AC admittance run. Each model is run into a lumped capacitor beside the transistor-level cell at the first, middle and last slew and load of the kit grid, on both input edges, and its share of the bound, 5 % or 2 ps, whichever is larger, is reported here. A point is within the bound when its delay and slew shares are both at most 1.

An arc is written when every one of its points in the table form is within the bound, and left out otherwise. Those points chose the arc, so each written arc is also run at eight points that neither the fit nor the choice saw. Their slews are the geometric means of the grid's first and middle and of its middle and last slew, their loads are the same means of its loads, both input edges are run, and the arc's gate share is the worst of the eight. Review points, where a written arc was found outside the bound, join the choice points of every written arc of their cell and corner.

| model | stages | current | ties |
|---|---|---|---|
| first landing | output stage only, its gate a straight ramp with the delay and slew measured once per input slew at the middle load | printed law | C_m and C_d of the output stage |
| printed law | chain | printed law | matrix |
| smooth law | chain | law with smooth turn-on | matrix |
| table | chain | table | matrix as measured from both sides |
| symmetric ties | chain | table | each tie as measured with the later net ramped |

Modelled by `ubiety-pi drivers --cells INVx8_ASAP7_75t_SL BUFx4_ASAP7_75t_L AOI22xp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_L MAJx2_ASAP7_75t_SL FAx1_ASAP7_75t_R --corners tt ss ff --out build/drivers --models drivers --sample INVx8_ASAP7_75t_SL XOR2xp5_ASAP7_75t_L` at commit 7887a09 in 17.8 minutes of wall time and 102.1 core minutes, and written by `ubiety-pi report-drivers`.

## Summary

Each worst share is taken over every modelled arc of the cell and every point of its lumped-load check, and the count beside it gives the points within the bound. An arc that the first landing rejects is still modelled in the chain forms. The gate share is the worst over the written arcs.

| cell | corner | arcs modelled | rejected | written | first landing | within | printed law | within | smooth law | within | table | within | table worst set by | gate | gate worst set by |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx8_ASAP7_75t_SL | tt | 1 | 0 | 1/1 | 3.64 | 14/18 | 4.44 | 15/18 | 2.50 | 15/18 | 0.30 | 18/18 | A->Y, fall input, 320 ps, 5.76 fF | 0.19 | A->Y, rise input, 113.137 ps, 16.2917 fF |
| BUFx4_ASAP7_75t_L | tt | 1 | 0 | 1/1 | 1.62 | 14/18 | 1.00 | 18/18 | 1.17 | 14/18 | 0.52 | 18/18 | A->Y, rise input, 320 ps, 2.88 fF | 0.26 | A->Y, rise input, 113.137 ps, 8.14587 fF |
| AOI22xp5_ASAP7_75t_R | tt | 12 | 0 | 4/12 | 4.86 | 156/216 | 5.04 | 165/216 | 2.43 | 189/216 | 1.72 | 204/216 | A2->Y A1=1 B2=0 B1=0, fall input, 320 ps, 0.36 fF | 0.59 | B1->Y A1=1 A2=0 B2=1, rise input, 113.137 ps, 1.01823 fF |
| XOR2xp5_ASAP7_75t_L | tt | 4 | 0 | 4/4 | 2.63 | 51/72 | 2.45 | 56/72 | 1.96 | 60/72 | 0.86 | 72/72 | B->Y A=0, rise input, 320 ps, 0.36 fF | 0.60 | B->Y A=1, fall input, 113.137 ps, 1.01823 fF |
| MAJx2_ASAP7_75t_SL | tt | 6 | 0 | 6/6 | 4.74 | 84/108 | 2.34 | 87/108 | 1.60 | 94/108 | 0.87 | 108/108 | B->Y A=0 C=1, fall input, 320 ps, 1.44 fF | 0.63 | B->Y A=0 C=1, fall input, 113.137 ps, 4.07294 fF |
| FAx1_ASAP7_75t_R | tt | 18 | 0 | 3/18 | 10.30 | 197/324 | 7.20 | 211/324 | 7.12 | 244/324 | 7.44 | 279/324 | CI->SN A=1 B=0, rise input, 5 ps, 0.72 fF | 0.93 | A->SN B=0 CI=1, rise input, 113.137 ps, 2.03647 fF |
| INVx8_ASAP7_75t_SL | ss | 1 | 0 | 1/1 | 3.30 | 15/18 | 3.61 | 15/18 | 2.01 | 15/18 | 0.21 | 18/18 | A->Y, rise input, 320 ps, 5.76 fF | 0.14 | A->Y, rise input, 113.137 ps, 16.2917 fF |
| BUFx4_ASAP7_75t_L | ss | 1 | 0 | 1/1 | 1.44 | 13/18 | 1.14 | 15/18 | 1.19 | 12/18 | 0.58 | 18/18 | A->Y, rise input, 320 ps, 2.88 fF | 0.26 | A->Y, fall input, 113.137 ps, 8.14587 fF |
| AOI22xp5_ASAP7_75t_R | ss | 12 | 0 | 6/12 | 5.16 | 151/216 | 4.86 | 168/216 | 2.63 | 172/216 | 1.83 | 206/216 | A2->Y A1=1 B2=1 B1=0, fall input, 40 ps, 0.36 fF | 0.89 | B1->Y A1=1 A2=0 B2=1, rise input, 113.137 ps, 1.01823 fF |
| XOR2xp5_ASAP7_75t_L | ss | 4 | 0 | 3/4 | 3.01 | 41/72 | 2.71 | 58/72 | 2.76 | 60/72 | 0.96 | 72/72 | B->Y A=1, fall input, 40 ps, 0.36 fF | 0.68 | B->Y A=0, rise input, 14.1421 ps, 1.01823 fF |
| MAJx2_ASAP7_75t_SL | ss | 6 | 0 | 6/6 | 4.57 | 77/108 | 2.23 | 91/108 | 1.48 | 87/108 | 0.83 | 108/108 | B->Y A=0 C=1, fall input, 320 ps, 1.44 fF | 0.65 | B->Y A=0 C=1, fall input, 113.137 ps, 4.07294 fF |
| FAx1_ASAP7_75t_R | ss | 18 | 0 | 1/18 | 11.00 | 187/324 | 4.00 | 198/324 | 5.38 | 227/324 | 2.44 | 272/324 | A->SN B=0 CI=0, rise input, 320 ps, 0.72 fF | 0.40 | B->SN A=0 CI=1, rise input, 113.137 ps, 2.03647 fF |
| INVx8_ASAP7_75t_SL | ff | 1 | 0 | 1/1 | 4.29 | 14/18 | 5.14 | 14/18 | 3.06 | 14/18 | 0.39 | 18/18 | A->Y, fall input, 320 ps, 5.76 fF | 0.25 | A->Y, rise input, 113.137 ps, 16.2917 fF |
| BUFx4_ASAP7_75t_L | ff | 1 | 0 | 1/1 | 2.20 | 14/18 | 1.17 | 16/18 | 1.25 | 16/18 | 0.46 | 18/18 | A->Y, rise input, 320 ps, 2.88 fF | 0.23 | A->Y, rise input, 113.137 ps, 8.14587 fF |
| AOI22xp5_ASAP7_75t_R | ff | 12 | 0 | 6/12 | 7.29 | 164/216 | 4.60 | 156/216 | 2.10 | 186/216 | 1.55 | 209/216 | A2->Y A1=1 B2=0 B1=0, fall input, 320 ps, 0.36 fF | 0.70 | A2->Y A1=1 B2=0 B1=1, fall input, 113.137 ps, 1.01823 fF |
| XOR2xp5_ASAP7_75t_L | ff | 4 | 0 | 3/4 | 3.93 | 48/72 | 4.16 | 54/72 | 2.80 | 57/72 | 1.06 | 71/72 | B->Y A=0, rise input, 320 ps, 2.88 fF | 0.45 | B->Y A=1, fall input, 14.1421 ps, 1.01823 fF |
| MAJx2_ASAP7_75t_SL | ff | 6 | 0 | 6/6 | 6.57 | 83/108 | 3.13 | 85/108 | 2.18 | 87/108 | 0.83 | 108/108 | C->Y A=1 B=0, rise input, 320 ps, 1.44 fF | 0.52 | B->Y A=0 C=1, fall input, 113.137 ps, 4.07294 fF |
| FAx1_ASAP7_75t_R | ff | 18 | 0 | 3/18 | 6.87 | 204/324 | 6.68 | 215/324 | 5.09 | 244/324 | 5.27 | 290/324 | CI->SN A=1 B=0, fall input, 5 ps, 0.72 fF | 0.77 | A->SN B=0 CI=1, rise input, 113.137 ps, 2.03647 fF |

## Written and left-out arcs

The arcs below are left out, each with the table-form point that sets its worst share, and every other modelled arc is written.

| cell | corner | arc | worst share | point |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | tt | A1->Y A2=1 B2=0 B1=0 | 1.22 | delay 36.72 ps against 39.15 ps, rise input at 320 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | tt | A1->Y A2=1 B2=0 B1=1 | 1.08 | slew 20.43 ps against 18.28 ps, fall input at 40 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | tt | A1->Y A2=1 B2=1 B1=0 | 1.23 | slew 21.84 ps against 19.37 ps, fall input at 40 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | tt | A2->Y A1=1 B2=0 B1=0 | 1.72 | delay 40.70 ps against 37.26 ps, fall input at 320 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | tt | A2->Y A1=1 B2=0 B1=1 | 1.27 | slew 19.76 ps against 17.22 ps, fall input at 40 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | tt | A2->Y A1=1 B2=1 B1=0 | 1.46 | slew 21.13 ps against 18.21 ps, fall input at 40 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | tt | B2->Y A1=0 A2=1 B1=1 | 1.06 | delay 39.77 ps against 37.64 ps, rise input at 320 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | tt | B1->Y A1=0 A2=1 B2=1 | 1.40 | delay 47.88 ps against 51.49 ps, fall input at 320 ps into 0.36 fF |
| FAx1_ASAP7_75t_R | tt | A->CON B=0 CI=1 | 1.29 | slew 32.77 ps against 35.36 ps, fall input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | B->CON A=0 CI=1 | 1.49 | slew 32.54 ps against 35.52 ps, fall input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | B->CON A=1 CI=0 | 1.71 | delay 64.63 ps against 59.53 ps, fall input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | CI->CON A=0 B=1 | 1.48 | slew 27.11 ps against 30.08 ps, rise input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | CI->CON A=1 B=0 | 1.64 | slew 35.79 ps against 39.07 ps, fall input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | A->SN B=0 CI=0 | 2.11 | slew 57.37 ps against 51.89 ps, rise input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | A->SN B=1 CI=0 | 1.43 | delay 29.09 ps against 26.22 ps, rise input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | A->SN B=1 CI=1 | 1.61 | slew 27.87 ps against 24.65 ps, fall input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | B->SN A=0 CI=0 | 1.92 | slew 41.15 ps against 37.31 ps, fall input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | B->SN A=1 CI=0 | 1.33 | delay 30.20 ps against 27.54 ps, rise input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | B->SN A=1 CI=1 | 1.37 | delay 23.90 ps against 26.63 ps, fall input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | CI->SN A=0 B=0 | 1.90 | slew 56.73 ps against 51.81 ps, rise input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | CI->SN A=0 B=1 | 1.99 | slew 27.39 ps against 23.42 ps, fall input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | CI->SN A=1 B=0 | 7.44 | slew 25.44 ps against 40.51 ps, rise input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | tt | CI->SN A=1 B=1 | 1.42 | delay 53.55 ps against 50.00 ps, fall input at 320 ps into 0.72 fF |
| AOI22xp5_ASAP7_75t_R | ss | A1->Y A2=1 B2=0 B1=1 | 1.27 | slew 28.84 ps against 26.30 ps, fall input at 40 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | ss | A1->Y A2=1 B2=1 B1=0 | 1.43 | slew 30.88 ps against 28.02 ps, fall input at 40 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | ss | A2->Y A1=1 B2=0 B1=0 | 1.46 | delay 45.88 ps against 42.75 ps, fall input at 320 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | ss | A2->Y A1=1 B2=0 B1=1 | 1.65 | slew 27.78 ps against 24.48 ps, fall input at 40 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | ss | A2->Y A1=1 B2=1 B1=0 | 1.83 | slew 29.80 ps against 26.14 ps, fall input at 40 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | ss | B1->Y A1=0 A2=1 B2=1 | 1.26 | delay 55.17 ps against 58.87 ps, fall input at 320 ps into 0.36 fF |
| XOR2xp5_ASAP7_75t_L | ss | B->Y A=1 | 1.06 | slew 36.72 ps against 34.59 ps, fall input at 68 ps into 0.576 fF |
| FAx1_ASAP7_75t_R | ss | A->CON B=0 CI=1 | 2.07 | slew 50.92 ps against 56.79 ps, fall input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | A->CON B=1 CI=0 | 1.43 | slew 35.63 ps against 38.50 ps, rise input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | B->CON A=0 CI=1 | 2.22 | slew 50.69 ps against 57.01 ps, fall input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | B->CON A=1 CI=0 | 1.94 | delay 33.95 ps against 30.07 ps, fall input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | CI->CON A=0 B=1 | 2.23 | slew 35.76 ps against 40.24 ps, rise input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | CI->CON A=1 B=0 | 2.09 | slew 52.38 ps against 58.49 ps, fall input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | A->SN B=0 CI=0 | 2.44 | slew 73.07 ps against 65.11 ps, rise input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | A->SN B=0 CI=1 | 1.11 | delay 49.12 ps against 52.01 ps, rise input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | A->SN B=1 CI=0 | 1.92 | delay 43.61 ps against 39.77 ps, rise input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | A->SN B=1 CI=1 | 1.69 | slew 41.28 ps against 37.91 ps, fall input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | B->SN A=0 CI=0 | 2.08 | slew 74.72 ps against 67.67 ps, rise input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | B->SN A=1 CI=0 | 1.59 | delay 45.24 ps against 41.91 ps, rise input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | B->SN A=1 CI=1 | 1.94 | delay 31.83 ps against 35.72 ps, fall input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | CI->SN A=0 B=0 | 2.15 | slew 72.06 ps against 65.07 ps, rise input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | CI->SN A=0 B=1 | 1.95 | slew 38.74 ps against 34.85 ps, fall input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | CI->SN A=1 B=0 | 1.57 | slew 45.69 ps against 42.37 ps, rise input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ss | CI->SN A=1 B=1 | 1.17 | slew 90.84 ps against 85.81 ps, fall input at 320 ps into 0.72 fF |
| AOI22xp5_ASAP7_75t_R | ff | A1->Y A2=1 B2=0 B1=0 | 1.03 | delay 22.88 ps against 24.95 ps, rise input at 320 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | ff | A1->Y A2=1 B2=1 B1=0 | 1.01 | slew 17.80 ps against 15.77 ps, fall input at 40 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | ff | A2->Y A1=1 B2=0 B1=0 | 1.55 | delay 31.30 ps against 28.20 ps, fall input at 320 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | ff | A2->Y A1=1 B2=1 B1=0 | 1.17 | slew 17.18 ps against 14.83 ps, fall input at 40 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | ff | B2->Y A1=0 A2=1 B1=1 | 1.03 | slew 48.41 ps against 46.05 ps, fall input at 320 ps into 0.36 fF |
| AOI22xp5_ASAP7_75t_R | ff | B1->Y A1=0 A2=1 B2=1 | 1.40 | delay 39.82 ps against 42.82 ps, fall input at 320 ps into 0.36 fF |
| XOR2xp5_ASAP7_75t_L | ff | B->Y A=0 | 1.06 | slew 38.37 ps against 36.24 ps, rise input at 320 ps into 2.88 fF |
| FAx1_ASAP7_75t_R | ff | B->CON A=0 CI=1 | 1.72 | delay 35.21 ps against 31.76 ps, rise input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | B->CON A=1 CI=0 | 2.21 | delay 49.02 ps against 44.14 ps, fall input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | CI->CON A=0 B=1 | 1.68 | delay 43.49 ps against 40.12 ps, rise input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | CI->CON A=1 B=0 | 1.54 | delay 56.22 ps against 52.20 ps, fall input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | A->SN B=0 CI=0 | 1.36 | slew 18.50 ps against 15.78 ps, rise input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | A->SN B=1 CI=0 | 1.09 | delay 21.04 ps against 18.86 ps, rise input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | A->SN B=1 CI=1 | 1.45 | slew 21.75 ps against 18.86 ps, fall input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | B->SN A=0 CI=0 | 1.61 | slew 30.51 ps against 27.29 ps, fall input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | B->SN A=0 CI=1 | 1.05 | delay 40.74 ps against 38.64 ps, rise input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | B->SN A=1 CI=0 | 1.70 | delay 52.83 ps against 48.68 ps, fall input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | B->SN A=1 CI=1 | 1.10 | delay 17.84 ps against 20.05 ps, fall input at 40 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | CI->SN A=0 B=0 | 1.71 | delay 27.24 ps against 23.83 ps, rise input at 320 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | CI->SN A=0 B=1 | 4.44 | slew 18.47 ps against 27.34 ps, rise input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | CI->SN A=1 B=0 | 5.27 | slew 15.46 ps against 26.00 ps, fall input at 5 ps into 0.72 fF |
| FAx1_ASAP7_75t_R | ff | CI->SN A=1 B=1 | 2.07 | delay 39.55 ps against 35.40 ps, fall input at 320 ps into 0.72 fF |

## Review points

Each review point runs on every arc of its cell and corner that the choice points write, and joins those points, so an arc that misses it is left out.

| cell | corner | arc | input | slew (ps) | load (fF) | share | status |
|---|---|---|---|---|---|---|---|
| XOR2xp5_ASAP7_75t_L | ss | A->Y B=0 | fall | 68 | 0.576 | 0.31 | written |
| XOR2xp5_ASAP7_75t_L | ss | A->Y B=1 | fall | 68 | 0.576 | 0.64 | written |
| XOR2xp5_ASAP7_75t_L | ss | B->Y A=0 | fall | 68 | 0.576 | 0.35 | written |
| XOR2xp5_ASAP7_75t_L | ss | B->Y A=1 | fall | 68 | 0.576 | 1.06 | left out |

## Stage tables

The interpolation error is the worst error of a committed table on the grid lines held back from it, in percent of the stage's on-current, and the limit is 0.1 %. The law errors are taken on the same lines, in percent of each device's on-current, and each is the worst over both devices and every table of the cell.

| cell | corner | tables | gate lines | output lines | interpolation error (%) | linear, printed (%) | linear, smooth (%) | saturation, printed (%) | saturation, smooth (%) |
|---|---|---|---|---|---|---|---|---|---|
| INVx8_ASAP7_75t_SL | tt | 1 | 13 | 22 | 0.087 | 8.0 | 7.6 | 7.6 | 7.0 |
| BUFx4_ASAP7_75t_L | tt | 2 | 13 to 18 | 20 to 24 | 0.091 | 9.3 | 8.7 | 9.7 | 8.5 |
| AOI22xp5_ASAP7_75t_R | tt | 12 | 13 to 15 | 24 to 30 | 0.099 | 9.3 | 8.8 | 10.9 | 9.6 |
| XOR2xp5_ASAP7_75t_L | tt | 8 | 13 to 18 | 20 to 30 | 0.099 | 10.6 | 9.8 | 10.2 | 8.9 |
| MAJx2_ASAP7_75t_SL | tt | 12 | 14 to 18 | 20 to 30 | 0.098 | 11.9 | 11.4 | 12.1 | 11.4 |
| FAx1_ASAP7_75t_R | tt | 24 | 14 to 20 | 24 to 33 | 0.098 | 11.0 | 13.5 | 12.5 | 12.5 |
| INVx8_ASAP7_75t_SL | ss | 1 | 11 | 20 | 0.086 | 9.0 | 6.4 | 8.8 | 8.3 |
| BUFx4_ASAP7_75t_L | ss | 2 | 12 to 16 | 18 to 20 | 0.097 | 9.3 | 7.5 | 8.9 | 8.6 |
| AOI22xp5_ASAP7_75t_R | ss | 12 | 11 to 14 | 20 to 24 | 0.099 | 9.6 | 8.9 | 9.4 | 8.2 |
| XOR2xp5_ASAP7_75t_L | ss | 8 | 11 to 14 | 18 to 24 | 0.099 | 11.3 | 10.3 | 10.3 | 9.5 |
| MAJx2_ASAP7_75t_SL | ss | 12 | 12 to 15 | 18 to 27 | 0.098 | 10.0 | 9.1 | 11.1 | 10.1 |
| FAx1_ASAP7_75t_R | ss | 24 | 11 to 18 | 18 to 24 | 0.098 | 10.1 | 9.0 | 11.2 | 12.3 |
| INVx8_ASAP7_75t_SL | ff | 1 | 13 | 20 | 0.098 | 9.9 | 6.8 | 9.1 | 8.6 |
| BUFx4_ASAP7_75t_L | ff | 2 | 13 to 20 | 22 to 24 | 0.100 | 9.5 | 8.8 | 9.3 | 8.6 |
| AOI22xp5_ASAP7_75t_R | ff | 12 | 15 to 18 | 27 to 30 | 0.096 | 12.5 | 11.3 | 11.2 | 10.4 |
| XOR2xp5_ASAP7_75t_L | ff | 8 | 16 to 20 | 24 to 37 | 0.098 | 10.7 | 10.0 | 12.2 | 11.3 |
| MAJx2_ASAP7_75t_SL | ff | 12 | 16 to 20 | 24 to 30 | 0.099 | 10.0 | 9.8 | 10.6 | 11.0 |
| FAx1_ASAP7_75t_R | ff | 24 | 16 to 27 | 24 to 33 | 0.099 | 12.1 | 11.2 | 12.8 | 14.3 |

## Arcs

The chain runs from the input pin through the output net of each stage. A net that toggles under the arc and is held at its final level in a stage is named after the chain. Each share is the worst of the arc's points, and an arc that the first landing rejected reads rejected in its column. The gate column gives a written arc's gate share. The AC difference is the largest difference between an entry of the AC run's matrix and the same entry from the charge runs, in percent of the diagonal entry of the net that takes the charge.

### At tt

| cell | arc | chain | first landing | printed law | smooth law | table | symmetric ties | status | gate | AC difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| INVx8_ASAP7_75t_SL | A->Y | A -> Y | 3.64 | 4.44 | 2.50 | 0.30 | 0.41 | written | 0.19 | 0.05 |
| BUFx4_ASAP7_75t_L | A->Y | A -> 4 -> Y | 1.62 | 1.00 | 1.17 | 0.52 | 0.54 | written | 0.26 | 0.01 |
| AOI22xp5_ASAP7_75t_R | A1->Y A2=1 B2=0 B1=0 | A1 -> Y | 4.44 | 4.22 | 1.61 | 1.22 | 1.54 | left out | left out | 1.42 |
| AOI22xp5_ASAP7_75t_R | A1->Y A2=1 B2=0 B1=1 | A1 -> Y | 4.69 | 4.85 | 1.58 | 1.08 | 1.16 | left out | left out | 1.74 |
| AOI22xp5_ASAP7_75t_R | A1->Y A2=1 B2=1 B1=0 | A1 -> Y | 4.86 | 5.04 | 1.63 | 1.23 | 1.46 | left out | left out | 0.30 |
| AOI22xp5_ASAP7_75t_R | A2->Y A1=1 B2=0 B1=0 | A2 -> Y | 3.40 | 3.56 | 2.43 | 1.72 | 1.58 | left out | left out | 2.29 |
| AOI22xp5_ASAP7_75t_R | A2->Y A1=1 B2=0 B1=1 | A2 -> Y | 3.32 | 3.38 | 1.61 | 1.27 | 1.26 | left out | left out | 2.76 |
| AOI22xp5_ASAP7_75t_R | A2->Y A1=1 B2=1 B1=0 | A2 -> Y | 2.74 | 2.83 | 1.83 | 1.46 | 1.46 | left out | left out | 0.90 |
| AOI22xp5_ASAP7_75t_R | B2->Y A1=0 A2=0 B1=1 | B2 -> Y | 2.10 | 1.50 | 1.03 | 0.58 | 0.51 | written | 0.27 | 0.01 |
| AOI22xp5_ASAP7_75t_R | B2->Y A1=0 A2=1 B1=1 | B2 -> Y | 2.72 | 1.98 | 1.50 | 1.06 | 1.01 | left out | left out | 1.66 |
| AOI22xp5_ASAP7_75t_R | B2->Y A1=1 A2=0 B1=1 | B2 -> Y | 2.09 | 1.25 | 1.24 | 0.71 | 0.65 | written | 0.40 | 0.01 |
| AOI22xp5_ASAP7_75t_R | B1->Y A1=0 A2=0 B2=1 | B1 -> Y | 4.67 | 4.75 | 1.09 | 0.92 | 1.12 | written | 0.51 | 0.95 |
| AOI22xp5_ASAP7_75t_R | B1->Y A1=0 A2=1 B2=1 | B1 -> Y | 4.74 | 4.98 | 0.99 | 1.40 | 1.58 | left out | left out | 2.27 |
| AOI22xp5_ASAP7_75t_R | B1->Y A1=1 A2=0 B2=1 | B1 -> Y | 4.59 | 4.65 | 1.49 | 0.80 | 1.00 | written | 0.59 | 0.94 |
| XOR2xp5_ASAP7_75t_L | A->Y B=0 | A -> 5 -> Y (stage Y holds A) | 1.71 | 1.25 | 1.01 | 0.60 | 0.58 | written | 0.19 | 0.76 |
| XOR2xp5_ASAP7_75t_L | A->Y B=1 | A -> Y | 2.51 | 2.08 | 1.96 | 0.54 | 0.92 | written | 0.29 | 1.30 |
| XOR2xp5_ASAP7_75t_L | B->Y A=0 | B -> 5 -> Y (stage Y holds B) | 2.12 | 1.24 | 1.16 | 0.86 | 0.84 | written | 0.48 | 0.85 |
| XOR2xp5_ASAP7_75t_L | B->Y A=1 | B -> Y | 2.63 | 2.45 | 1.89 | 0.81 | 0.63 | written | 0.60 | 0.68 |
| MAJx2_ASAP7_75t_SL | A->Y B=0 C=1 | A -> 6 -> Y | 4.11 | 2.12 | 1.60 | 0.39 | 0.41 | written | 0.24 | 0.17 |
| MAJx2_ASAP7_75t_SL | A->Y B=1 C=0 | A -> 6 -> Y | 4.09 | 1.98 | 1.38 | 0.26 | 0.28 | written | 0.10 | 0.88 |
| MAJx2_ASAP7_75t_SL | B->Y A=0 C=1 | B -> 6 -> Y | 4.23 | 2.27 | 1.54 | 0.87 | 0.70 | written | 0.63 | 0.59 |
| MAJx2_ASAP7_75t_SL | B->Y A=1 C=0 | B -> 6 -> Y | 4.74 | 2.19 | 1.22 | 0.43 | 0.82 | written | 0.45 | 1.83 |
| MAJx2_ASAP7_75t_SL | C->Y A=0 B=1 | C -> 6 -> Y | 4.37 | 2.34 | 1.45 | 0.76 | 1.07 | written | 0.48 | 0.17 |
| MAJx2_ASAP7_75t_SL | C->Y A=1 B=0 | C -> 6 -> Y | 4.54 | 2.29 | 1.42 | 0.80 | 1.16 | written | 0.60 | 1.27 |
| FAx1_ASAP7_75t_R | A->CON B=0 CI=1 | A -> CON | 2.99 | 2.45 | 1.46 | 1.29 | 1.59 | left out | left out | 1.55 |
| FAx1_ASAP7_75t_R | A->CON B=1 CI=0 | A -> CON | 2.77 | 2.45 | 1.14 | 0.57 | 1.56 | written | 0.68 | 3.89 |
| FAx1_ASAP7_75t_R | B->CON A=0 CI=1 | B -> CON | 1.95 | 2.00 | 1.28 | 1.49 | 1.49 | left out | left out | 0.82 |
| FAx1_ASAP7_75t_R | B->CON A=1 CI=0 | B -> CON | 1.16 | 1.29 | 1.70 | 1.71 | 1.48 | left out | left out | 5.35 |
| FAx1_ASAP7_75t_R | CI->CON A=0 B=1 | CI -> CON | 1.90 | 1.50 | 1.67 | 1.48 | 1.35 | left out | left out | 3.95 |
| FAx1_ASAP7_75t_R | CI->CON A=1 B=0 | CI -> CON | 1.26 | 1.57 | 1.81 | 1.64 | 1.44 | left out | left out | 3.77 |
| FAx1_ASAP7_75t_R | A->SN B=0 CI=0 | A -> SN | 3.41 | 3.57 | 4.14 | 2.11 | 2.33 | left out | left out | 0.79 |
| FAx1_ASAP7_75t_R | A->SN B=0 CI=1 | A -> CON -> SN (stage SN holds A) | 1.43 | 2.79 | 1.17 | 0.96 | 1.63 | written | 0.93 | 3.64 |
| FAx1_ASAP7_75t_R | A->SN B=1 CI=0 | A -> CON -> SN (stage SN holds A) | 1.77 | 2.51 | 1.36 | 1.43 | 1.36 | left out | left out | 5.33 |
| FAx1_ASAP7_75t_R | A->SN B=1 CI=1 | A -> SN | 3.60 | 3.16 | 2.28 | 1.61 | 1.92 | left out | left out | 1.02 |
| FAx1_ASAP7_75t_R | B->SN A=0 CI=0 | B -> SN | 4.03 | 3.70 | 3.71 | 1.92 | 2.37 | left out | left out | 3.00 |
| FAx1_ASAP7_75t_R | B->SN A=0 CI=1 | B -> CON -> SN (stage SN holds B) | 1.52 | 2.12 | 0.80 | 0.67 | 0.85 | written | 0.43 | 2.77 |
| FAx1_ASAP7_75t_R | B->SN A=1 CI=0 | B -> CON -> SN (stage SN holds B) | 1.43 | 1.55 | 1.49 | 1.33 | 1.07 | left out | left out | 4.11 |
| FAx1_ASAP7_75t_R | B->SN A=1 CI=1 | B -> SN | 4.53 | 4.01 | 3.73 | 1.37 | 2.36 | left out | left out | 0.36 |
| FAx1_ASAP7_75t_R | CI->SN A=0 B=0 | CI -> SN | 2.76 | 2.40 | 3.56 | 1.90 | 2.06 | left out | left out | 0.97 |
| FAx1_ASAP7_75t_R | CI->SN A=0 B=1 | CI -> CON -> SN (stage SN holds CI) | 10.30 | 2.47 | 2.15 | 1.99 | 6.55 | left out | left out | 2.75 |
| FAx1_ASAP7_75t_R | CI->SN A=1 B=0 | CI -> CON -> SN (stage SN holds CI) | 9.52 | 7.20 | 7.12 | 7.44 | 7.41 | left out | left out | 2.02 |
| FAx1_ASAP7_75t_R | CI->SN A=1 B=1 | CI -> SN | 2.70 | 1.98 | 1.84 | 1.42 | 1.34 | left out | left out | 3.95 |

### At ss

| cell | arc | chain | first landing | printed law | smooth law | table | symmetric ties | status | gate | AC difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| INVx8_ASAP7_75t_SL | A->Y | A -> Y | 3.30 | 3.61 | 2.01 | 0.21 | 0.33 | written | 0.14 | 0.06 |
| BUFx4_ASAP7_75t_L | A->Y | A -> 4 -> Y | 1.44 | 1.14 | 1.19 | 0.58 | 0.59 | written | 0.26 | 0.00 |
| AOI22xp5_ASAP7_75t_R | A1->Y A2=1 B2=0 B1=0 | A1 -> Y | 3.59 | 3.28 | 2.19 | 0.93 | 1.27 | written | 0.80 | 0.27 |
| AOI22xp5_ASAP7_75t_R | A1->Y A2=1 B2=0 B1=1 | A1 -> Y | 4.97 | 4.67 | 2.53 | 1.27 | 1.60 | left out | left out | 0.33 |
| AOI22xp5_ASAP7_75t_R | A1->Y A2=1 B2=1 B1=0 | A1 -> Y | 5.16 | 4.86 | 2.06 | 1.43 | 1.95 | left out | left out | 1.57 |
| AOI22xp5_ASAP7_75t_R | A2->Y A1=1 B2=0 B1=0 | A2 -> Y | 2.61 | 2.25 | 2.07 | 1.46 | 1.26 | left out | left out | 1.20 |
| AOI22xp5_ASAP7_75t_R | A2->Y A1=1 B2=0 B1=1 | A2 -> Y | 2.40 | 2.20 | 2.21 | 1.65 | 1.69 | left out | left out | 1.53 |
| AOI22xp5_ASAP7_75t_R | A2->Y A1=1 B2=1 B1=0 | A2 -> Y | 2.71 | 2.38 | 2.42 | 1.83 | 1.88 | left out | left out | 0.69 |
| AOI22xp5_ASAP7_75t_R | B2->Y A1=0 A2=0 B1=1 | B2 -> Y | 0.93 | 0.99 | 0.91 | 0.55 | 0.47 | written | 0.27 | 0.01 |
| AOI22xp5_ASAP7_75t_R | B2->Y A1=0 A2=1 B1=1 | B2 -> Y | 1.63 | 1.64 | 1.05 | 0.80 | 0.76 | written | 0.58 | 2.37 |
| AOI22xp5_ASAP7_75t_R | B2->Y A1=1 A2=0 B1=1 | B2 -> Y | 0.89 | 0.91 | 1.07 | 0.68 | 0.62 | written | 0.37 | 0.01 |
| AOI22xp5_ASAP7_75t_R | B1->Y A1=0 A2=0 B2=1 | B1 -> Y | 4.16 | 4.21 | 1.85 | 0.81 | 1.07 | written | 0.79 | 1.33 |
| AOI22xp5_ASAP7_75t_R | B1->Y A1=0 A2=1 B2=1 | B1 -> Y | 4.25 | 4.23 | 1.73 | 1.26 | 1.49 | left out | left out | 3.26 |
| AOI22xp5_ASAP7_75t_R | B1->Y A1=1 A2=0 B2=1 | B1 -> Y | 4.03 | 4.04 | 2.63 | 0.79 | 0.93 | written | 0.89 | 1.31 |
| XOR2xp5_ASAP7_75t_L | A->Y B=0 | A -> 5 -> Y (stage Y holds A) | 1.96 | 0.99 | 1.04 | 0.59 | 0.58 | written | 0.27 | 0.26 |
| XOR2xp5_ASAP7_75t_L | A->Y B=1 | A -> Y | 1.96 | 1.90 | 2.76 | 0.51 | 1.22 | written | 0.38 | 2.49 |
| XOR2xp5_ASAP7_75t_L | B->Y A=0 | B -> 5 -> Y (stage Y holds B) | 2.43 | 1.35 | 1.22 | 0.87 | 0.86 | written | 0.68 | 1.15 |
| XOR2xp5_ASAP7_75t_L | B->Y A=1 | B -> Y | 3.01 | 2.71 | 1.81 | 0.96 | 0.90 | left out | left out | 1.69 |
| MAJx2_ASAP7_75t_SL | A->Y B=0 C=1 | A -> 6 -> Y | 3.87 | 2.14 | 1.48 | 0.47 | 0.49 | written | 0.28 | 0.03 |
| MAJx2_ASAP7_75t_SL | A->Y B=1 C=0 | A -> 6 -> Y | 3.99 | 1.96 | 1.33 | 0.30 | 0.31 | written | 0.13 | 1.04 |
| MAJx2_ASAP7_75t_SL | B->Y A=0 C=1 | B -> 6 -> Y | 4.49 | 2.23 | 1.44 | 0.83 | 0.69 | written | 0.65 | 0.07 |
| MAJx2_ASAP7_75t_SL | B->Y A=1 C=0 | B -> 6 -> Y | 4.26 | 1.77 | 1.37 | 0.49 | 1.15 | written | 0.47 | 2.40 |
| MAJx2_ASAP7_75t_SL | C->Y A=0 B=1 | C -> 6 -> Y | 4.47 | 2.19 | 1.26 | 0.66 | 1.20 | written | 0.41 | 0.48 |
| MAJx2_ASAP7_75t_SL | C->Y A=1 B=0 | C -> 6 -> Y | 4.57 | 2.17 | 1.28 | 0.76 | 1.61 | written | 0.61 | 1.86 |
| FAx1_ASAP7_75t_R | A->CON B=0 CI=1 | A -> CON | 3.15 | 2.47 | 2.31 | 2.07 | 2.32 | left out | left out | 3.61 |
| FAx1_ASAP7_75t_R | A->CON B=1 CI=0 | A -> CON | 2.73 | 2.01 | 1.50 | 1.43 | 2.33 | left out | left out | 0.80 |
| FAx1_ASAP7_75t_R | B->CON A=0 CI=1 | B -> CON | 1.96 | 2.05 | 1.89 | 2.22 | 2.22 | left out | left out | 4.08 |
| FAx1_ASAP7_75t_R | B->CON A=1 CI=0 | B -> CON | 1.13 | 1.11 | 1.54 | 1.94 | 1.10 | left out | left out | 2.28 |
| FAx1_ASAP7_75t_R | CI->CON A=0 B=1 | CI -> CON | 2.11 | 2.22 | 2.05 | 2.23 | 2.15 | left out | left out | 3.28 |
| FAx1_ASAP7_75t_R | CI->CON A=1 B=0 | CI -> CON | 1.81 | 1.91 | 1.86 | 2.09 | 2.07 | left out | left out | 0.63 |
| FAx1_ASAP7_75t_R | A->SN B=0 CI=0 | A -> SN | 4.01 | 3.16 | 5.38 | 2.44 | 3.55 | left out | left out | 3.39 |
| FAx1_ASAP7_75t_R | A->SN B=0 CI=1 | A -> CON -> SN (stage SN holds A) | 2.14 | 2.55 | 1.43 | 1.11 | 1.85 | left out | left out | 5.30 |
| FAx1_ASAP7_75t_R | A->SN B=1 CI=0 | A -> CON -> SN (stage SN holds A) | 1.98 | 2.29 | 1.83 | 1.92 | 1.41 | left out | left out | 3.43 |
| FAx1_ASAP7_75t_R | A->SN B=1 CI=1 | A -> SN | 3.88 | 2.72 | 2.80 | 1.69 | 2.77 | left out | left out | 2.18 |
| FAx1_ASAP7_75t_R | B->SN A=0 CI=0 | B -> SN | 3.91 | 3.17 | 5.13 | 2.08 | 3.24 | left out | left out | 0.90 |
| FAx1_ASAP7_75t_R | B->SN A=0 CI=1 | B -> CON -> SN (stage SN holds B) | 2.36 | 1.78 | 0.83 | 0.59 | 0.99 | written | 0.40 | 3.96 |
| FAx1_ASAP7_75t_R | B->SN A=1 CI=0 | B -> CON -> SN (stage SN holds B) | 1.92 | 1.62 | 1.67 | 1.59 | 0.94 | left out | left out | 2.63 |
| FAx1_ASAP7_75t_R | B->SN A=1 CI=1 | B -> SN | 4.60 | 4.00 | 4.77 | 1.94 | 3.40 | left out | left out | 3.74 |
| FAx1_ASAP7_75t_R | CI->SN A=0 B=0 | CI -> SN | 2.45 | 2.06 | 4.75 | 2.15 | 2.34 | left out | left out | 4.43 |
| FAx1_ASAP7_75t_R | CI->SN A=0 B=1 | CI -> CON -> SN (stage SN holds CI) | 11.00 | 2.60 | 2.22 | 1.95 | 1.99 | left out | left out | 1.89 |
| FAx1_ASAP7_75t_R | CI->SN A=1 B=0 | CI -> CON -> SN (stage SN holds CI) | 10.74 | 2.24 | 2.20 | 1.57 | 1.58 | left out | left out | 2.65 |
| FAx1_ASAP7_75t_R | CI->SN A=1 B=1 | CI -> SN | 1.72 | 1.36 | 2.01 | 1.17 | 1.18 | left out | left out | 1.08 |

### At ff

| cell | arc | chain | first landing | printed law | smooth law | table | symmetric ties | status | gate | AC difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| INVx8_ASAP7_75t_SL | A->Y | A -> Y | 4.29 | 5.14 | 3.06 | 0.39 | 0.51 | written | 0.25 | 0.02 |
| BUFx4_ASAP7_75t_L | A->Y | A -> 4 -> Y | 2.20 | 1.17 | 1.25 | 0.46 | 0.53 | written | 0.23 | 0.04 |
| AOI22xp5_ASAP7_75t_R | A1->Y A2=1 B2=0 B1=0 | A1 -> Y | 6.39 | 4.14 | 1.25 | 1.03 | 1.24 | left out | left out | 1.58 |
| AOI22xp5_ASAP7_75t_R | A1->Y A2=1 B2=0 B1=1 | A1 -> Y | 7.26 | 4.27 | 1.17 | 0.78 | 0.79 | written | 0.53 | 1.98 |
| AOI22xp5_ASAP7_75t_R | A1->Y A2=1 B2=1 B1=0 | A1 -> Y | 7.29 | 4.60 | 1.57 | 1.01 | 1.18 | left out | left out | 0.63 |
| AOI22xp5_ASAP7_75t_R | A2->Y A1=1 B2=0 B1=0 | A2 -> Y | 4.98 | 3.97 | 2.10 | 1.55 | 1.54 | left out | left out | 2.33 |
| AOI22xp5_ASAP7_75t_R | A2->Y A1=1 B2=0 B1=1 | A2 -> Y | 4.73 | 3.36 | 1.28 | 0.99 | 1.01 | written | 0.70 | 2.91 |
| AOI22xp5_ASAP7_75t_R | A2->Y A1=1 B2=1 B1=0 | A2 -> Y | 4.47 | 3.16 | 1.56 | 1.17 | 1.06 | left out | left out | 1.24 |
| AOI22xp5_ASAP7_75t_R | B2->Y A1=0 A2=0 B1=1 | B2 -> Y | 0.90 | 0.83 | 1.44 | 0.54 | 0.55 | written | 0.26 | 0.01 |
| AOI22xp5_ASAP7_75t_R | B2->Y A1=0 A2=1 B1=1 | B2 -> Y | 1.58 | 1.65 | 1.73 | 1.03 | 1.03 | left out | left out | 1.32 |
| AOI22xp5_ASAP7_75t_R | B2->Y A1=1 A2=0 B1=1 | B2 -> Y | 0.79 | 0.69 | 1.32 | 0.67 | 0.67 | written | 0.38 | 0.01 |
| AOI22xp5_ASAP7_75t_R | B1->Y A1=0 A2=0 B2=1 | B1 -> Y | 6.21 | 3.45 | 1.57 | 0.83 | 0.96 | written | 0.39 | 0.78 |
| AOI22xp5_ASAP7_75t_R | B1->Y A1=0 A2=1 B2=1 | B1 -> Y | 6.99 | 4.46 | 1.81 | 1.40 | 1.54 | left out | left out | 1.77 |
| AOI22xp5_ASAP7_75t_R | B1->Y A1=1 A2=0 B2=1 | B1 -> Y | 6.86 | 4.00 | 1.49 | 0.79 | 0.94 | written | 0.37 | 0.76 |
| XOR2xp5_ASAP7_75t_L | A->Y B=0 | A -> 5 -> Y (stage Y holds A) | 2.17 | 1.39 | 1.32 | 0.84 | 0.83 | written | 0.17 | 0.79 |
| XOR2xp5_ASAP7_75t_L | A->Y B=1 | A -> Y | 2.86 | 3.06 | 2.37 | 0.30 | 0.74 | written | 0.22 | 0.93 |
| XOR2xp5_ASAP7_75t_L | B->Y A=0 | B -> 5 -> Y (stage Y holds B) | 2.25 | 1.76 | 1.61 | 1.06 | 1.06 | left out | left out | 0.71 |
| XOR2xp5_ASAP7_75t_L | B->Y A=1 | B -> Y | 3.93 | 4.16 | 2.80 | 0.59 | 0.58 | written | 0.45 | 0.44 |
| MAJx2_ASAP7_75t_SL | A->Y B=0 C=1 | A -> 6 -> Y | 5.64 | 2.61 | 1.93 | 0.37 | 0.39 | written | 0.21 | 0.25 |
| MAJx2_ASAP7_75t_SL | A->Y B=1 C=0 | A -> 6 -> Y | 5.71 | 2.45 | 1.70 | 0.22 | 0.26 | written | 0.10 | 0.68 |
| MAJx2_ASAP7_75t_SL | B->Y A=0 C=1 | B -> 6 -> Y | 6.57 | 2.96 | 1.89 | 0.65 | 0.66 | written | 0.52 | 0.69 |
| MAJx2_ASAP7_75t_SL | B->Y A=1 C=0 | B -> 6 -> Y | 5.76 | 2.59 | 1.79 | 0.36 | 0.67 | written | 0.38 | 1.39 |
| MAJx2_ASAP7_75t_SL | C->Y A=0 B=1 | C -> 6 -> Y | 5.99 | 3.05 | 2.18 | 0.78 | 1.03 | written | 0.49 | 0.29 |
| MAJx2_ASAP7_75t_SL | C->Y A=1 B=0 | C -> 6 -> Y | 5.87 | 3.13 | 2.13 | 0.83 | 1.09 | written | 0.52 | 0.90 |
| FAx1_ASAP7_75t_R | A->CON B=0 CI=1 | A -> CON | 4.58 | 3.75 | 1.22 | 0.80 | 1.39 | written | 0.56 | 0.89 |
| FAx1_ASAP7_75t_R | A->CON B=1 CI=0 | A -> CON | 4.66 | 3.65 | 1.20 | 0.62 | 1.08 | written | 0.74 | 3.10 |
| FAx1_ASAP7_75t_R | B->CON A=0 CI=1 | B -> CON | 3.92 | 2.27 | 1.05 | 1.72 | 1.48 | left out | left out | 1.21 |
| FAx1_ASAP7_75t_R | B->CON A=1 CI=0 | B -> CON | 3.02 | 2.07 | 1.83 | 2.21 | 2.01 | left out | left out | 4.28 |
| FAx1_ASAP7_75t_R | CI->CON A=0 B=1 | CI -> CON | 1.21 | 1.20 | 1.78 | 1.68 | 1.08 | left out | left out | 2.02 |
| FAx1_ASAP7_75t_R | CI->CON A=1 B=0 | CI -> CON | 0.93 | 1.29 | 1.61 | 1.54 | 1.02 | left out | left out | 2.51 |
| FAx1_ASAP7_75t_R | A->SN B=0 CI=0 | A -> SN | 5.09 | 5.25 | 2.28 | 1.36 | 1.67 | left out | left out | 2.45 |
| FAx1_ASAP7_75t_R | A->SN B=0 CI=1 | A -> CON -> SN (stage SN holds A) | 1.47 | 3.66 | 1.10 | 0.77 | 1.13 | written | 0.77 | 2.79 |
| FAx1_ASAP7_75t_R | A->SN B=1 CI=0 | A -> CON -> SN (stage SN holds A) | 2.02 | 2.98 | 1.29 | 1.09 | 1.08 | left out | left out | 5.25 |
| FAx1_ASAP7_75t_R | A->SN B=1 CI=1 | A -> SN | 4.48 | 4.68 | 2.01 | 1.45 | 1.39 | left out | left out | 1.62 |
| FAx1_ASAP7_75t_R | B->SN A=0 CI=0 | B -> SN | 5.05 | 6.68 | 3.13 | 1.61 | 1.63 | left out | left out | 4.16 |
| FAx1_ASAP7_75t_R | B->SN A=0 CI=1 | B -> CON -> SN (stage SN holds B) | 1.17 | 2.38 | 0.89 | 1.05 | 0.79 | left out | left out | 2.14 |
| FAx1_ASAP7_75t_R | B->SN A=1 CI=0 | B -> CON -> SN (stage SN holds B) | 1.42 | 1.56 | 1.58 | 1.70 | 1.53 | left out | left out | 4.12 |
| FAx1_ASAP7_75t_R | B->SN A=1 CI=1 | B -> SN | 5.11 | 4.85 | 2.85 | 1.10 | 1.73 | left out | left out | 0.72 |
| FAx1_ASAP7_75t_R | CI->SN A=0 B=0 | CI -> SN | 4.55 | 2.89 | 2.16 | 1.71 | 1.43 | left out | left out | 0.45 |
| FAx1_ASAP7_75t_R | CI->SN A=0 B=1 | CI -> CON -> SN (stage SN holds CI) | 6.87 | 4.29 | 4.24 | 4.44 | 4.42 | left out | left out | 2.94 |
| FAx1_ASAP7_75t_R | CI->SN A=1 B=0 | CI -> CON -> SN (stage SN holds CI) | 6.27 | 5.11 | 5.09 | 5.27 | 1.96 | left out | left out | 2.04 |
| FAx1_ASAP7_75t_R | CI->SN A=1 B=1 | CI -> SN | 4.29 | 3.36 | 2.11 | 2.07 | 1.89 | left out | left out | 4.30 |

## Ties between nets

The table model takes each tie as measured from both sides, so the charge into one net per volt on the other need not match its reverse, and it is the form we keep. The symmetric form takes the tie between two nets as measured with the later net ramped, in both directions, as the first landing's C_m was.

| cell | corner | table | within | symmetric ties | within |
|---|---|---|---|---|---|
| INVx8_ASAP7_75t_SL | tt | 0.30 | 18/18 | 0.41 | 18/18 |
| BUFx4_ASAP7_75t_L | tt | 0.52 | 18/18 | 0.54 | 18/18 |
| AOI22xp5_ASAP7_75t_R | tt | 1.72 | 204/216 | 1.58 | 198/216 |
| XOR2xp5_ASAP7_75t_L | tt | 0.86 | 72/72 | 0.92 | 72/72 |
| MAJx2_ASAP7_75t_SL | tt | 0.87 | 108/108 | 1.16 | 103/108 |
| FAx1_ASAP7_75t_R | tt | 7.44 | 279/324 | 7.41 | 245/324 |
| INVx8_ASAP7_75t_SL | ss | 0.21 | 18/18 | 0.33 | 18/18 |
| BUFx4_ASAP7_75t_L | ss | 0.58 | 18/18 | 0.59 | 18/18 |
| AOI22xp5_ASAP7_75t_R | ss | 1.83 | 206/216 | 1.95 | 189/216 |
| XOR2xp5_ASAP7_75t_L | ss | 0.96 | 72/72 | 1.22 | 69/72 |
| MAJx2_ASAP7_75t_SL | ss | 0.83 | 108/108 | 1.61 | 95/108 |
| FAx1_ASAP7_75t_R | ss | 2.44 | 272/324 | 3.55 | 241/324 |
| INVx8_ASAP7_75t_SL | ff | 0.39 | 18/18 | 0.51 | 18/18 |
| BUFx4_ASAP7_75t_L | ff | 0.46 | 18/18 | 0.53 | 18/18 |
| AOI22xp5_ASAP7_75t_R | ff | 1.55 | 209/216 | 1.54 | 206/216 |
| XOR2xp5_ASAP7_75t_L | ff | 1.06 | 71/72 | 1.06 | 71/72 |
| MAJx2_ASAP7_75t_SL | ff | 0.83 | 108/108 | 1.09 | 104/108 |
| FAx1_ASAP7_75t_R | ff | 5.27 | 290/324 | 4.42 | 256/324 |

## Rejected arcs

No arc was rejected.

## Left out

No cell was left out of the run.
