# ubiety-pi

ubiety-pi gives timing engineers wire and driver figures for ASAP7 that OpenSTA reads and that a
transistor-level run stands behind. Driver cells are characterised in ngspice from the kit's
post-layout netlists, and the Liberty written from those runs is judged by `signoff`, which
simulates the cells again and compares them with the kit's own tables. Later parts add the
driver models, the coupled-line solvers, reduced SPEF and SDF, and their correlation with
ngspice (see `doc/` and `signoff/pending` for what is not built yet).

## Design

The kit is read where it is installed (`$PDK_ROOT/asap7` and `$FLOW_HOME/platforms/asap7`).
Nothing from it is copied here. Both variables must be set, and `ubiety-pi` stops with a one-line
message that names a missing one, a missing kit folder or an unknown cell.

| stage | module | what it does |
|---|---|---|
| Kit access | `ubiety_pi/kit.py` | Corner voltage and temperature from the platform Liberty headers, thresholds, units and index grids, area from the LEF, and the cell's netlist with its `PM_` subcircuits, device names prefixed `N` and `W=` dropped for OSDI BSIM-CMG |
| Runner | `ubiety_pi/spice/` | Jinja2 deck templates, one folder and one thread per ngspice run, both output streams read, every figure required, one rerun with twice the window, a cache keyed by deck text, a process pool of one worker per core |
| Characterisation | `ubiety_pi/characterise/` | Function from a DC truth table checked against the platform Liberty, arcs and side states, delay, slew and internal energy tables with midpoint refinement, pin capacitance, leakage per input state |
| Liberty writer | `ubiety_pi/liberty/writer.py` | One NLDM library per corner in the kit's units and thresholds |
| Driver models | `ubiety_pi/drivers/` | Each arc's chain of stages traced from the netlist, each stage's DC current as a bicubic table with the modified alpha-power law fitted beside it, the capacitance matrix of the chain's nets from charge runs, the chain integrated into a lumped load |
| Mapping | `ubiety_pi/mapping/` | Yosys maps small designs onto the library's cells and proves the netlist equal to the RTL |
| Line parameters | `ubiety_pi/lines/parameters.py`, `inductance.py` | Per-metre R, L and Maxwell C of two coupled lines, with the C matrix checked when built; M2 resistance from `setRC.tcl`, ground and coupling capacitance from `rcx_patterns.rules`, loop inductance from closed-form partial inductances |
| Line solvers | `ubiety_pi/lines/coefficients.py`, `mrtd.py`, `fdtd.py` | D4 connection coefficients by quadrature, and the MRTD paper's two-line scheme on that stencil and on the single FDTD coefficient, with a linear near-end driver and a capacitive far end |
| Cell-driven buses | `ubiety_pi/lines/buses.py`, `drivers.py`, `coupled.py`, `bus_reference.py` | Bus cases driven by library cells, the fitted chains at the solvers' near end, the victim's peak and delays, and the kit cells on the ngspice ladder as their reference |
| Line references | `ubiety_pi/lines/ladder.py`, `modal.py` | The ngspice ladder of symmetric pi segments, refined by doubling, and the exact even and odd mode solution |
| Benches | `ubiety_pi/benches/` | Commands that `signoff` runs for the figures it does not simulate itself |
| Own checks | `ubiety_pi/correlate/` | The pending-list check and the Liberty, drivers, lines and crosstalk reports |

The library is built for six drivers: INVx8_ASAP7_75t_SL, BUFx4_ASAP7_75t_L,
AOI22xp5_ASAP7_75t_R, XOR2xp5_ASAP7_75t_L, MAJx2_ASAP7_75t_SL and FAx1_ASAP7_75t_R with its two
outputs CON and SN. FAx1_ASAP7_75t_R is left out of all three libraries for now, for the reasons
that `signoff/pending` gives. Each input and output pair gets one timing group whose tables hold, at each grid point, the
slowest of the side states that sensitise the input. A cell at a faster side state is therefore
timed slow, and a hold check through it is optimistic. A timed path through
AOI22xp5_ASAP7_75t_R at its fastest side state already fails the 10 % bound for whole timed
paths. OpenSTA takes the slew of the unconditional group at an XOR2xp5_ASAP7_75t_L output even
with the other input tied. Where those side states give both senses,
as on XOR2xp5_ASAP7_75t_L and the SN output of FAx1_ASAP7_75t_R, the group is `non_unate` and is
followed by one group per side state, with that state as its `when` and `sdf_cond` and its own
sense and tables. Internal power is written once for each pair, as the largest energy over its
side states.

Delay and slew are measured with a straight input ramp whose 10 to 90 percent time is the table's
input transition. The grid starts from the kit's grid for the cell. Every cell midpoint of the grid
is simulated, and the row and column through a midpoint are added wherever bilinear
interpolation misses it by more than half of the specification's bound for delay and slew
against transistor-level runs (5 % or 2 ps, whichever is larger). The tables
judged are the groups as written, so an unconditional group is judged on its slowest side state,
crease included. A cell whose written groups still miss a midpoint by more than the whole bound
after refinement is left out of that corner's library, and `ubiety-pi characterise` prints the
group, point and error. `--leave-out CELL/CORNER` skips a cell at a corner altogether. The input
ramp is written as ten straight pieces, because ngspice lands a step on each corner of a source
and a long window's step could otherwise cross the ramp in two or three steps. Internal energy
is the charge drawn from VDD times VDD, less leakage, and less C VDD^2 of the load on a rising
output.

Every node of a characterisation deck is shunted to ground through 1e15 Ohm, because some nodes
of FAx1_ASAP7_75t_R are held only by leakage. At ff that cell takes 5e14 Ohm, since with A, B and
CI high no operating point is found under 1e15, 2e14 or 1e14 Ohm. The value is set per cell and
corner (`CELL_SHUNT_OHMS` in `ubiety_pi/characterise/cell.py`), so no other deck changes.

Each library's `default_max_transition` is the largest input transition that it was
characterised at, the last `index_1` value over its tables, so that `sta` reports a slew beyond
it instead of extrapolating in silence.

A transition run prints every thousandth of its window, and that print step also caps
ngspice's own step. A cap taken from the waveform was tried instead. `scripts/step_study.py`
runs candidate rules beside a run at stop/4000 on the extreme slews and loads of every cell and
corner, and writes `reports/step_study.json`, which `make report` puts into `reports/liberty.md`.
No rule that kept every delay and slew within 0.1 % or 0.05 ps of stop/4000 cost less than
0.95 of stop/1000, and a cap of a fortieth of the output transition, at half the cost, missed 24
of 336 figures. The decks therefore keep stop/1000.

## Driver models

The line solvers and the effective-capacitance iteration drive their near end with a model of
the cell built per arc, that is per cell, input, side state and output, at each corner. The
model is the chain of stages that the arc passes through, from the input pin to the output,
integrated as one system of node equations. Each stage's current is a table of its own DC
current, and the capacitances between the chain's nets come from charge runs. `ubiety-pi
drivers` keeps its records in `build/drivers/<corner>/<cell>.json` and writes the committed
models to `drivers/<corner>.json`, and `ubiety-pi report-drivers` writes `reports/drivers.md`.

**A deviation the user must know.** The specification names the modified alpha-power law of the
MRTD paper (Section 3.2) as the driver model. The models we write, and every figure we publish
from them, take the table currents instead. The law is fitted to the same sweeps in two forms
and reported beside the tables, because no form of it met the bound near the switching point,
where the net current must be right to about 1 % of the on-current.

### Chains

Each `PM_` subcircuit of the kit's netlist is the extracted RC of one net. A stage is every
device whose channel joins its net through other channels short of the rails. Under an arc,
the stage's gate is the net that toggles on the devices that turn on and on those that turn
off, from the simulated logic level of every gate net in the two input states. Where a pin and
an internal net both qualify, the internal net is taken, since it switches later. The chain is
traced from the output stage back through the stage that drives each gate, until the gate is
the arc's input pin. A trace that loops, or reaches a net that nothing drives, raises.

| cell | chains |
|---|---|
| INVx8_ASAP7_75t_SL, AOI22xp5_ASAP7_75t_R | one stage, gated by the pin |
| BUFx4_ASAP7_75t_L | A, net 4, Y |
| XOR2xp5_ASAP7_75t_L | one stage with the other input high; with it low, A or B, net 5, Y |
| MAJx2_ASAP7_75t_SL | the pin, net 6, Y |
| FAx1_ASAP7_75t_R | CON arcs one stage; SN arcs one stage where CON stays, else the pin, CON, SN |

A stage whose devices are also gated by another net that toggles under the arc, as A in the
output stage of XOR2xp5_ASAP7_75t_L with B low, is swept with that net at its final level, so
such a stage has one table per input edge. CON of FAx1_ASAP7_75t_R is a node of its SN chains
and carries the load that the transistor-level reference gives that pin, which is none.

### Stage tables

Each stage is swept in DC on rails of its own, its gate and its net forced, so that the pull-up
and pull-down currents are read from their own sources. The sweep requires them to add up to
the net's current within 0.1 % of the on-current. The net runs 30 steps of VDD/70 past each
rail (0.3 V at tt), and so does the gate where an internal net drives it, because an output
into a small load goes past its rails and a held bus victim is pushed further. The written
table is the coarsest grid whose interpolating bicubic spline, with no smoothing, misses the
sweep by less than 0.1 % of the on-current on every fourth grid line of each axis, which is
held back from every candidate grid. The fine sweep stays in `build/`. An evaluation outside
the swept box raises with the excursion, and a table with a non-finite entry is refused. The
table is evaluated from bicubic coefficients computed once.

### The law beside the tables

Each device's current in the same sweep, within the rails, is fitted with lmfit to the
saturation branch `Ks (Vg - Vt)^a (1 + s Vd)`, the linear branch `Kl (Vg - Vt)^(a/2) Vd` and
cut-off, taking the smaller branch so that the two meet at the saturation voltage. This is the
printed form. The smooth form replaces the overdrive `Vg - Vt` in both branches by
`n phi_t ln(1 + exp((Vg - Vt) / (n phi_t)))`, with `phi_t = kT/q` and `n` fitted between 1 and 3,
so that the current turns on as it does below threshold. Neither form sees the grid lines that
the table holds back, and each reports its error on them, in the linear and saturation regions.

### Capacitances

The chain's nets, the input pin first, are ramped one at a time over 10 ps and 20 ps with the
others held at the levels before and after the input moves, and the charge into every net is
read from its source. The two ramp times remove the held stages' DC current. The result is the
matrix K of the node equations, `sum over m of K[n, m] dV_m/dt = c_in[n] dV_in/dt + I_n`, whose
diagonal holds each net's own capacitance with its neighbours held (so an internal net holds
the next stage's gate-to-rail capacitance as well as the driving stage's drain) and whose
other entries are the charge one net takes when another moves. The device transcapacitances
are not reciprocal, so K is not symmetric. On BUFx4_ASAP7_75t_L at tt, net 4 takes 0.62 fF per
volt of Y, and Y takes 0.84 fF per volt of net 4. An AC run at 141 biases along each net's swing
gives the same matrix as a second measurement.

Two forms of the ties were run. The kept one takes K as measured from both sides. The other
takes, for each pair of nets, the tie measured with the later net ramped in both directions, as
the first landing's C_m was. The report gives both.

### Decks

| deck | what it gives |
|---|---|
| `stage_levels.sp` | Logic level of every gate net in every input state, for the gate choice |
| `stage_table.sp` | A stage's pull-up and pull-down currents past both rails, solved at a reltol of 3e-4 |
| `chain_charge.sp` | Charge into every net of the chain as one net is ramped with the others held |
| `chain_admittance.sp` | The same from an AC run along the driven net's swing |
| `stage_transfer.sp` | The output stage's gate against the input in 281 points; an arc whose gate swings less than 90 % of VDD is rejected |
| `stage_sweep.sp`, `stage_charge.sp`, `stage_admittance.sp`, `gate_ramp.sp` | The first landing's model of the output stage alone, kept for the report |

The stage decks set `rshunt` to 10 GOhm. With the 1e15 Ohm of the characterisation decks,
FAx1_ASAP7_75t_R finds no operating point at some points of its sweeps, and at 10 GOhm a node at VDD
leaks 70 pA, far below any stage's on-current.

### Lumped-load check

Each model runs into the smallest, middle and largest load of the kit's grid at its smallest,
middle and largest input slew, both edges, against the transistor-level cell into the same
capacitor. Its error is taken as a share of the bound, 5 % or 2 ps, whichever is larger, for
delay and for slew. Five models are run: the first landing's (the printed law on the output
stage alone, its gate a straight ramp measured once per slew at the middle load), the chain
with the printed law, the chain with the smooth law, the chain with the table currents, and
the table chain with symmetric ties.

### Written arcs and the gate

The 18 points decide which models are written. An arc whose table chain keeps every point within
the bound at a corner is written at that corner, and any other arc is left out there. The law's
shares at the same points are reported beside the table's and gate nothing. `ubiety-pi drivers
--models drivers` writes one file per corner, `drivers/<corner>.json`, that lists every arc of
every cell as written or left out with its worst point and share. A written arc carries its
chain, its capacitance matrix and the coarse stage tables it uses, each with both laws'
parameters. `drivers/sample/<corner>.json` holds the sample's entries from the same runs. Both
are committed like the Liberty, so that later benches read every cell's models without fitting
them.

`ubiety_pi/drivers/library.py` reads the models back. It raises on a left-out arc, naming its
miss, and on an arc that the file does not list, so that a failed trace cannot pass as a
left-out arc. A case that needs a left-out arc is left out with it and named in
`signoff/pending`. Each left-out arc stands there as `drivers:<cell>/<corner>/<arc>` with its
miss, and each cell and corner where the law misses as `drivers:law/<cell>/<corner>`. `ubiety-pi
pending-drivers` writes these rows from the corner files, and a test fails when the committed
rows differ from what it would write.

The 18 points chose the written arcs, so they cannot gate them. The gate is eight points per
written arc that neither the fit nor the choice saw, at the geometric means of the grid's first
and middle and of its middle and last slew, crossed with the same means of its loads, on both
edges. `make run` applies it to every written arc, and two benches that `signoff` runs at each
corner apply it to the sample cells on `signoff`'s own header and netlist.

An arc can meet the bound at all 26 points and still miss between them. Where such a point is
found, it joins the review points of `tests/cases/drivers/review_points.yaml` and stays there.
`make drivers` runs each review point on every arc of its cell and corner that the 18 points
write, and an arc that misses it is left out like any other. The benches run the review points
of their cell and corner beside the gate points.

| bench | cell | figure | row |
|---|---|---|---|
| `gate_invx8` | INVx8_ASAP7_75t_SL | `worst_gate_share`, the worst share over the gate points and review points of the written arcs | at most 1 |
| | | `unlisted_arcs`, the arcs of the cell's truth table neither written nor named in `signoff/pending` | exactly 0 |
| `gate_xor2xp5` | XOR2xp5_ASAP7_75t_L | as `gate_invx8` | as `gate_invx8` |

A bench prints the arc and point that set the worst share. A sample cell with no written arc at
a corner prints no worst share, so its row fails.

CI rebuilds the sample at every corner with the table form only and compares it with
`drivers/sample/` value by value. It fails on any difference beyond these tolerances, which
`ubiety_pi/drivers/committed.py` names with their reasons.

| value | tolerance |
|---|---|
| Stage table current | 1e-4 of the table's on-current, a tenth of the table's own limit |
| Capacitance matrix entry | 1e-4 of the matrix's largest entry |
| Law parameter | 1e-3 of its value |
| Worst share of an arc, at its choice points, its review points and its gate points | 1e-3 of the bound |
| Stage table axes | 1 nV |
| Arc list, status and chain | equal |

### Results

| setting | value | where |
|---|---|---|
| Sweep step | VDD/70 on both axes | `decks.SWEEP_STEPS` |
| Sweep past each rail | 30 steps | `decks.BEYOND_STEPS` |
| Table limit on the held-back lines | 0.1 % of the on-current | `table.LIMIT_SHARE` |
| Charge ramps | 10 ps and 20 ps, each held as long again | `baseline.CHARGE_RAMPS` |
| AC biases along a net's swing | 141 | `baseline.ADMITTANCE_BIASES` |
| Integration | LSODA with the tables' own slopes as Jacobian, relative tolerance 1e-8 | `chain.respond` |

`ubiety-pi drivers` with the cells and corners of `make drivers` gave the figures below, and
`reports/drivers.md` gives them per cell, corner and arc. They come from one run of every cell at
every corner at 7887a09, which wrote `drivers/ss.json` and its sample. The files of tt and ff were
written at 684f380 from the caches of empty-cache runs, and the run at 7887a09 agrees with them
within the tolerances of the sample comparison. Of the 2268 points of the lumped-load check, the
table chain keeps 2107 within the bound. 58 of the 126 arcs keep all 18 of theirs, and 57 are
written, because one of them misses its review point.

| cell | written at tt | at ss | at ff | worst gate share |
|---|---|---|---|---|
| INVx8_ASAP7_75t_SL | 1 of 1 | 1 of 1 | 1 of 1 | 0.25 |
| BUFx4_ASAP7_75t_L | 1 of 1 | 1 of 1 | 1 of 1 | 0.26 |
| AOI22xp5_ASAP7_75t_R | 4 of 12 | 6 of 12 | 6 of 12 | 0.89 |
| XOR2xp5_ASAP7_75t_L | 4 of 4 | 3 of 4 | 3 of 4 | 0.68 |
| MAJx2_ASAP7_75t_SL | 6 of 6 | 6 of 6 | 6 of 6 | 0.65 |
| FAx1_ASAP7_75t_R | 3 of 18 | 1 of 18 | 3 of 18 | 0.93 |

Every written arc meets the bound at its eight gate points, and a test holds the committed files
to that. Every miss of the choice points but one is at the smallest load of the kit's grid. We
take the cause to be the charge of the nets inside the series stacks, which a DC table does not
hold and which is comparable with such a load, but it was not measured. The one other miss is
B to Y of XOR2xp5_ASAP7_75t_L with A low at ff, its slew at 320 ps into 2.88 fF, by 1.06 of the
bound. Its output stage holds B at its final level, and at the slowest ramp B spends longest
between its levels; that cause was not tested. Each left-out arc stands in `signoff/pending`
with its figures.

B to Y of XOR2xp5_ASAP7_75t_L with A high at ss keeps its 18 points and is left out on its
review point, its rise slew at 68 ps into 0.576 fF, by 1.06 of the bound. In the charge runs of
the run at 7887a09, Y takes 0.458 fF of its own with B low and 0.588 fF with B high, where the
PMOS stack node between the B pull-up and the device gated by net 5 follows Y. The chain takes
the mean, 0.523 fF. As Y rises, B is low and the B pull-up charges that node from VDD, so the
chain's rise is slow. A constant matrix cannot hold both states, and the arc stays left out
until the capacitances depend on the voltages.

| model | points within |
|---|---|
| First landing: printed law, output stage only, measured gate ramp | 1527 |
| Chain, printed law | 1637 |
| Chain, smooth law | 1793 |
| Chain, table currents, symmetric ties | 1957 |
| Chain, table currents, ties from both sides (written) | 2107 |

The law keeps every point of a cell within the bound only once, the printed form on
BUFx4_ASAP7_75t_L at tt. Its misses stand in `signoff/pending` per cell and corner and gate
nothing, since no model we write uses the law.

The empty-cache run took 38.4 minutes of wall time and 175 core-minutes on six cores, 96 of them
for FAx1_ASAP7_75t_R. FAx1_ASAP7_75t_R at ff took 55 core-minutes more, and writing the committed
files from the caches 33.

## Coupled lines

A bus case is a pair of equal coupled lines with a linear driver behind each near end and a load
capacitance at each far end. The committed cases in `tests/cases/buses/` are written by
`tests/cases/make_cases.py`.

| case | line | driver and load |
|---|---|---|
| `paper` | The MRTD paper's line (Section 4), 1 mm | 3.2 kOhm, 2 fF, 0.8 V |
| `m2_1mm` | 1 mm of M2 at minimum width and spacing | INVx8_ASAP7_75t_SL from our tt Liberty, 0.7 V |
| `m2_200um` | 200 um of M2 | as `m2_1mm` |
| `m2_20um` | 20 um of M2, at the fewest cells the D4 stencil allows | as `m2_1mm` |

The aggressor rises in each of three switching modes, and the victim is held low (functional),
rises with it (in-phase) or falls (out-phase). FDTD and MRTD run the three modes at once and are
held to the converged ladder on the far-end waveform of both lines. The bench `lines` prints the
worst error of each solver over every case, and two `[[spec]]` rows hold them to 10 mV. The
generator chose each solver's cell count as the fewest of a doubling series within 2.5 mV of the
ladder. The kit gives no inductance, so the M2 cases take it from closed-form partial inductances
at an assumed thickness of 36 nm and height of 36 nm over the return plane.

| setting | value | where |
|---|---|---|
| Time step | 0.95 of the Courant bound q dz / v, with v from the matrices as the update uses them | `mrtd.COURANT_SHARE` |
| Fewest cells of a D4 line | 13, so that the two truncation bands stay apart | `mrtd.least_cells` |
| Ladder convergence | a far-end change under 0.5 mV, within five doublings | `ladder.CONVERGED_VOLTS` |
| Ladder integration | trapezoidal, or gear where the line's L/R is below the 0.25 ps maximum step (M2) | `ladder.ladder_job` |

`make report-lines` writes `reports/lines.md` from the bench's records in `build/xtalk/`, and
`scripts/benchmark_lines.py` prints cells, steps, time step and run time of each solver and ladder.

The bench's cost was measured in CI on a clean clone on two cores. `signoff` starts it for the
three corners at once, and the first to take a lock on `build/ladders.lock` runs the ladders
while the others wait and read them from the cache.

| run | core time |
|---|---|
| First corner, ladders and solvers | 45 s |
| Each other corner, solvers only | 8 s |
| Each fault copy, three corners, ladders from the carried cache | 27 to 39 s |

### Buses driven by the fitted drivers

The bench `xtalk` drives each bus with the library's own cells. A case in `tests/cases/xtalk/`,
written by `tests/cases/make_xtalk_cases.py`, puts one cell on both lines of a bus of M2 at
minimum width and spacing, through the same arc, and ends each line in a capacitor of the
capacitance that our Liberty gives pin A of INVx8_ASAP7_75t_SL at the corner. Every cell of the
library runs on 200 um and on 20 um, where the driver rather than the wire sets the figures, and
INVx8_ASAP7_75t_SL and BUFx4_ASAP7_75t_L also on 1 mm, so each corner has 14 cases. The arc at a
corner is the first of `drivers/<corner>.json` written at every corner. FAx1_ASAP7_75t_R has no
such arc, so it takes the first written at each corner.

In the solvers each near end is the arc's chain of stages from `drivers/<corner>.json`. The
chain's output node is V_0 of the MRTD paper's Eq. 14, behind R_fixed, which for a copper line is
the V1 via from the cell's M1 pin to the M2 line (17.2 Ohm in `setRC.tcl`). The chain's K holds
C_m and C_d. At each step the chain's node equations, taken backward in time as Eq. 15b writes
them, are solved together with Eq. 19, which gives the line's first node from V_0, by Newton's
method over both lines and every scenario at once. The reference is the same bus in ngspice,
with the kit cells, the same via and load, and a ladder of 20 symmetric pi segments.

| scenario | victim | aggressor | figure |
|---|---|---|---|
| functional | holds low, or high | rises, or falls | far-end peak and its time from the aggressor's input crossing |
| in-phase | rises, or falls | the same | 50 % delay from the victim's input crossing to its far end |
| out-phase | rises, or falls | the opposite | 50 % delay |
| quiet aggressor | rises, or falls | holds the rail the victim leaves | 50 % delay |

| figure | row | bound |
|---|---|---|
| `worst_peak_error_mv`, MRTD, over every case and functional edge | `xtalk_peak` | 10 mV |
| `worst_delay_share`, MRTD, over every case and in-phase and out-phase edge | `xtalk_delay` | 1 |
| The same for FDTD, the worst peak time error and the worst quiet-aggressor delay share | printed | none |

A case that fails to run fails the bench, and with it both rows.

| setting | value | where |
|---|---|---|
| Input ramp | 50 ps, the 40 ps middle slew of the kit's grid between 10 % and 90 % | `make_xtalk_cases.py` |
| Window | from the input's 50 % crossing, the larger of 1.5 times and 20 ps past the latest victim figure of a transistor-level run in a window twice as wide as the driver model and the wire's Elmore delay suggest | `make_xtalk_cases.py` |
| Ladder | 20 pi segments, gear, a step of at most the larger of an 80th of the input ramp and a 4000th of the window, 2000 table rows | `bus_reference.py` |
| Newton step limit | 1 uV, at most 20 iterations | `drivers.NEWTON_VOLTS` |

`ubiety-pi xtalk --laws printed smooth` at a3f3173, from an empty run cache, gave the figures
below, and `reports/xtalk.md` gives them per bus, scenario and corner. Every case meets both rows
at every corner with most of the bound to spare. MRTD is early on every 200 um delay, by 0.1 to
4.1 ps, where FDTD runs from 2.0 ps early to 0.6 ps late, which fits MRTD's first-order
convergence at the line's ends.

| corner | MRTD worst peak error (mV) | MRTD worst delay share | FDTD worst peak error (mV) | FDTD worst delay share |
|---|---|---|---|---|
| tt | 0.48, bufx4_m2_20um | 0.24, majx2_m2_20um | 0.33 | 0.26 |
| ss | 0.50, bufx4_m2_20um | 0.23, majx2_m2_20um | 0.33 | 0.24 |
| ff | 0.42, fax1_m2_20um | 0.27, invx8_m2_20um | 0.55 | 0.25 |

The solvers run the cases on the same line, via, ramp and load side by side, each case's eight
scenarios as modes of one run over the longest of their windows. A Newton step of the near end
reads every stage of every chain from one bank of tables in one call. The same run took the
times below, one process per corner on two cores.

| corner | transistor-level transients | their core time | table solver runs | their time |
|---|---|---|---|---|
| tt | 112 | 157 s | 6 | 118 s |
| ss | 112 | 188 s | 6 | 157 s |
| ff | 112 | 145 s | 6 | 101 s |

MRTD with the printed and smooth alpha-power laws in place of the tables, which `make xtalk` runs
beside them and no row reads, keeps every peak within 7.6 mV. Its worst delay share is 1.19, the
printed law on fax1_m2_200um at tt, and the laws of every cell and corner already stand in
`signoff/pending` for their lumped-load misses.

## Set-up

Two commands, from the repository's root:

| command | what it does |
|---|---|
| `make run` | Characterises the drivers at tt, ss and ff, less those named in the Makefile's `LEAVE_OUT`, and writes `liberty/ubiety_<corner>.lib` and the sample `liberty/sample/ubiety_sample_<corner>.lib`; then models every arc of every driver at every corner, writes `drivers/<corner>.json` and `drivers/sample/<corner>.json`, `reports/drivers.md` and the driver rows of `signoff/pending` (`make drivers` does this part alone); last, runs the crosstalk bus cases at every corner with MRTD on the fitted laws beside the tables and writes `reports/xtalk.md` (`make xtalk`) |
| `make test` | Runs pytest on every core, rebuilds the CI sample into `build/lib/`, models the sample's arcs at every corner in the table form and compares them with `drivers/sample/`, maps the designs of `tests/cases/mapping/` onto the committed libraries, runs `signoff run signoff/ubiety.toml`, and prints `signoff/pending` with its own check |

Both create `.venv` with the Python packages of `pyproject.toml` on first use. `.ci/run` installs
what is missing from Debian and then calls `make test`.

The tools needed are ngspice 45, OpenSTA (`sta`), Yosys, Python 3.11 and `signoff`, the project's
sign-off command. `signoff run signoff/ubiety.toml` resimulates every delay and slew table of the
committed library on and between grid points, compares them with the kit's tables, and runs our
own benches as they are added. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on the pending list.

### Running on other machines

A full `make run` can be spread over several machines with a `dask.distributed` cluster. With
`--scheduler HOST:PORT`, `characterise` and `drivers` hand their ngspice jobs to the cluster in
place of the local process pool. The machine that runs the command keeps `build/cache/`. It sends
only the decks that are not cached, one task per deck, and stores each result as a local run
would, so the cache and the library are the same as from the local pool. Each task runs in a
scratch folder of its own on its worker, and the deck and log of a failed run are written to
`build/runs/` on the command's machine. The lumped-load solves of `drivers` still run locally.

Every worker machine needs the following at the same paths as the command's machine, because each
deck names its model cards, and its `.spiceinit` the OSDI library, by full path.

| item | why |
|---|---|
| The ASAP7 kit under `$PDK_ROOT` | the decks include its model cards and load its OSDI library |
| `ngspice` on `PATH` | each task runs `ngspice -b` |
| The project's `.venv`, installed from the same commit | the workers run the runner's own code |

The platform under `$FLOW_HOME` is read only on the command's machine. Start a scheduler on one
machine and, on each worker machine, one worker process per core with one thread each, so that
each process runs one ngspice at a time.

```
.venv/bin/dask scheduler
.venv/bin/dask worker tcp://HOST:8786 --nworkers 16 --nthreads 1
make run SCHEDULER=HOST:8786
```

`--nworkers` is the worker machine's core count. A scheduler that does not answer within 3 s, or
has no worker within another 3 s, stops the command with a one-line error before any run. The
tasks of a worker lost during the run go to the other workers, and with none left the command
waits until one joins. A lost scheduler stops the command.

### CI budget

CI must end within 60 minutes on two cores. `.ci/run` and `make test` print the time of each
stage. The figures below were measured in CI on a clean clone of 2ffb20f on two cores of an
otherwise idle machine, which took 46 minutes in all.

| stage | time |
|---|---|
| Python packages | 52 s |
| pytest, two workers | 7.1 minutes |
| Sample rebuild | 17.5 minutes |
| Driver sample, table form, three corners, and its comparison | 7.5 minutes |
| Mapping | 4 s |
| `signoff run` | 13.3 minutes |

`signoff` runs the benches of the three corners at once. In that run the bench `xtalk` took 242,
301 and 218 core-seconds at tt, ss and ff, 12.7 core-minutes in all, of which the transistor-level
runs took 6.5 and the solvers 5.2. The bench `lines` took 161 core-seconds at the corner that ran
its ladders and 34 to 37 at the others, `gate_invx8` 8 to 9 a corner and `gate_xor2xp5` 15 to 23.
A run of a3f3173 while other runs kept the machine's other six cores busy took 52 minutes. The
driver stage finds the grid points of its references in the cache that the sample rebuild leaves,
and from an empty cache it took 8.1 minutes and 12.3 core-minutes. Of pytest, the paper case's
640-segment ladders take about 280 s and the scheduler test about 250 s, each on one worker.

## The Liberty sample

The committed library in `liberty/` is the full build of `make run`. CI cannot afford the full
build, so it rebuilds a fixed sample, INVx8_ASAP7_75t_SL and XOR2xp5_ASAP7_75t_L at every corner,
so that side states and a non-unate pin are rebuilt on every landing. `[[rebuilt]]` in
`signoff/ubiety.toml` compares it with `liberty/sample/`, which `make run` writes from the same
runs as the full library. The sample is a library of its own because `[[rebuilt]]` pairs committed
and built files by name and compares them whole, so a two-cell build cannot stand against the
six-cell library.

The characterisation cost was measured with `time make run` on eight cores. The first run below
had only the DC decks in its cache, and a separate run of FAx1_ASAP7_75t_R alone had already put
part of that cell's tt points there. The second added the points that judging the written groups
asked for, with FAx1_ASAP7_75t_R left out.

| run | wall | core time |
|---|---|---|
| Six cells at three corners, FAx1_ASAP7_75t_R stopping at ff | 87 min | 552 core-minutes |
| Rows and columns added for the written groups | 8 min | 32 core-minutes |

## Mapping with Yosys

`ubiety-pi map` synthesises each design of `tests/cases/mapping/designs.list`, a four-bit ripple
adder and an eight-to-one multiplexer tree, onto each committed library, and fails if the netlist
keeps a cell that the library does not hold. Yosys then reads the netlist back with the cells'
Liberty functions as logic, and `equiv_simple` and `equiv_induct` must prove every equivalence
point against the RTL.

ABC cannot map onto the six drivers by itself. Both of its mappers need a two-input AND or NAND
in the library, and the drivers hold none. `tests/test_mapping.py` keeps that failure in view.
So `extract_fa` turns the full adders into FAx1_ASAP7_75t_R, ABC optimises the remaining logic
onto Yosys's generic gates, and `ubiety_pi/mapping/cells.v` maps those gates onto our cells, with
AOI22xp5_ASAP7_75t_R as a two-input NAND or NOR where both pins of a pair share one signal. At a
corner whose library leaves FAx1_ASAP7_75t_R out, ABC builds the adder from the other cells. The
library holds no flip-flop, so `dfflibmap` maps nothing, and a design with a register is refused.

## Open items

`signoff/pending` lists every cell, corner, part and fault of the specification that is not built
yet, and every measured miss by name with its error. No accuracy figure may stand on it, and
`ubiety-pi pending` fails CI if one does. The review findings and the test that covers each are in
`doc/design_review.rst`. Measured errors are in `reports/liberty.md`, which `make report` writes
from the last `signoff run`, and in `reports/drivers.md`, which `make drivers` writes.
