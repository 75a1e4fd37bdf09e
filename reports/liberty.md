# Liberty against ngspice and the kit

Made by `signoff run signoff/ubiety.toml` and `make report` at commit 75eda0c, signoff 1.6c, verdict OPEN.

The kit median is the median relative error of our delay and slew tables against the kit's at the kit's grid points. The arc errors are signoff's own ngspice runs against our tables, at the grid point and the point between grid points that signoff chose for each arc and edge; each is the item with the largest share of the bound of 5 % or 2 ps, taken against the slowest side state that signoff simulated for the group.

| corner | kit median error, all cells | entries |
|---|---|---|
| tt | 2.12 % | 5320 |
| ss | 3.22 % | 4408 |
| ff | 1.50 % | 4048 |

| cell | corner | kit median error | worst on grid | worst between points |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | tt | 2.41 % | -0.77 % (-0.35 ps) | -1.46 % (-1.73 ps) |
| AOI22xp5_ASAP7_75t_R | ss | 3.49 % | -1.22 % (-0.95 ps) | -2.45 % (-1.03 ps) |
| AOI22xp5_ASAP7_75t_R | ff | 1.96 % | -0.52 % (-0.42 ps) | -1.32 % (-0.57 ps) |
| BUFx4_ASAP7_75t_L | tt | 2.03 % | -0.53 % (-0.98 ps) | -1.00 % (-0.91 ps) |
| BUFx4_ASAP7_75t_L | ss | 3.43 % | -0.31 % (-0.23 ps) | -1.07 % (-0.60 ps) |
| BUFx4_ASAP7_75t_L | ff | 1.35 % | -0.46 % (-0.57 ps) | -0.96 % (-0.37 ps) |
| INVx8_ASAP7_75t_SL | tt | 1.76 % | -0.26 % (-0.26 ps) | +0.42 % (+0.07 ps) |
| INVx8_ASAP7_75t_SL | ss | 2.32 % | -0.53 % (-0.27 ps) | -0.30 % (-0.48 ps) |
| INVx8_ASAP7_75t_SL | ff | 1.36 % | -0.46 % (-0.20 ps) | -0.98 % (-0.69 ps) |
| MAJx2_ASAP7_75t_SL | tt | 1.65 % | -0.63 % (-0.44 ps) | -0.68 % (-0.24 ps) |
| MAJx2_ASAP7_75t_SL | ss | 2.77 % | -1.28 % (-0.42 ps) | -1.56 % (-0.56 ps) |
| MAJx2_ASAP7_75t_SL | ff | 1.14 % | -0.23 % (-0.14 ps) | -1.57 % (-0.54 ps) |
| XOR2xp5_ASAP7_75t_L | tt | 2.14 % | -0.51 % (-1.70 ps) | -1.43 % (-0.60 ps) |
| XOR2xp5_ASAP7_75t_L | ss | 3.31 % | -1.14 % (-0.30 ps) | -2.03 % (-1.02 ps) |
| XOR2xp5_ASAP7_75t_L | ff | 1.40 % | -0.70 % (-0.50 ps) | -0.83 % (-0.81 ps) |

## Time step of the transition decks

`scripts/step_study.py` at commit 97111f0 ran 168 points under each rule and under stop/4000: the first arc of each output of every cell, at the smallest and largest input slew and load of the kit's grid, both input edges, at every corner. A rule passes where every delay and slew is within 0.1 % or 0.05 ps, whichever is larger, of stop/4000. The share is the worst error over that allowance, and the count is of delays and slews beyond it. The transition decks use stop/1000. The rules took turns on each cell and corner of one run, and stop/4000 took 2.180 core-seconds per point.

| rule | core-s per point | cost against stop/1000 | worst share | beyond | at | error |
|---|---|---|---|---|---|---|
| stop/1000 | 0.694 | 1.00 | 0.89 | 0 | XOR2xp5_ASAP7_75t_L/ff/A->Y/fall/320/0.36 slew | +0.0445 ps |
| transition/40 | 0.350 | 0.51 | 3.74 | 24 | XOR2xp5_ASAP7_75t_L/ff/A->Y/fall/320/0.36 slew | +0.1870 ps |
| transition/80 | 0.695 | 1.00 | 0.93 | 0 | XOR2xp5_ASAP7_75t_L/tt/A->Y/rise/5/23.04 delay | +0.1477 ps |
| transition/120 | 0.711 | 1.02 | 0.49 | 0 | XOR2xp5_ASAP7_75t_L/ss/A->Y/rise/5/23.04 delay | +0.1222 ps |
| max(stop/1000, fastest/80) | 0.662 | 0.95 | 0.85 | 0 | XOR2xp5_ASAP7_75t_L/ff/A->Y/fall/320/0.36 slew | +0.0423 ps |
