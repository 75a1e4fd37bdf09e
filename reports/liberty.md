# Liberty against ngspice and the kit

Made by `signoff run signoff/ubiety.toml` and `make report` at commit 0c4863b, signoff 1.6c, verdict OPEN.

The kit median is the median relative error of our delay and slew tables against the kit's at the kit's grid points. The arc errors are signoff's own ngspice runs against our tables, at the grid point and the point between grid points that signoff chose for each arc and edge; each is the item with the largest share of the bound of 5 % or 2 ps.

| corner | kit median error, all cells | entries |
|---|---|---|
| tt | 1.86 % | 556 |
| ss | 2.84 % | 556 |
| ff | 1.36 % | 484 |

| cell | corner | kit median error | worst on grid | worst between points |
|---|---|---|---|---|
| BUFx4_ASAP7_75t_L | tt | 2.03 % | -0.53 % (-0.98 ps) | -1.00 % (-0.91 ps) |
| BUFx4_ASAP7_75t_L | ss | 3.42 % | -0.30 % (-0.23 ps) | -1.07 % (-0.60 ps) |
| BUFx4_ASAP7_75t_L | ff | 1.35 % | -0.47 % (-0.59 ps) | -0.95 % (-0.37 ps) |
| INVx8_ASAP7_75t_SL | tt | 1.76 % | -0.26 % (-0.26 ps) | +0.42 % (+0.07 ps) |
| INVx8_ASAP7_75t_SL | ss | 2.32 % | -0.53 % (-0.27 ps) | -0.30 % (-0.50 ps) |
| INVx8_ASAP7_75t_SL | ff | 1.36 % | -0.46 % (-0.20 ps) | -0.98 % (-0.69 ps) |
