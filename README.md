# ubiety-pi

ubiety-pi gives timing engineers wire and driver figures for ASAP7 that OpenSTA reads and that a
transistor-level run stands behind. Driver cells are characterised in ngspice from the kit's
post-layout netlists, and the Liberty written from those runs is judged by `signoff`, which
simulates the cells again and compares them with the kit's own tables. Later parts add the
fitted driver models, the coupled-line solvers, reduced SPEF and SDF, and their correlation with
ngspice (see `doc/` and `signoff/pending` for what is not built yet).

## Design

The kit is read where it is installed (`$PDK_ROOT/asap7` and `$FLOW_HOME/platforms/asap7`).
Nothing from it is copied here.

| stage | module | what it does |
|---|---|---|
| Kit access | `ubiety_pi/kit.py` | Corner voltage and temperature from the platform Liberty headers, thresholds, units and index grids, area from the LEF, and the cell's netlist with its `PM_` subcircuits, device names prefixed `N` and `W=` dropped for OSDI BSIM-CMG |
| Runner | `ubiety_pi/spice/` | Jinja2 deck templates, one folder and one thread per ngspice run, both output streams read, every figure required, one rerun with twice the window, a cache keyed by deck text, a process pool of one worker per core |
| Characterisation | `ubiety_pi/characterise/` | Function from a DC truth table checked against the platform Liberty, arcs and side states, delay, slew and internal energy tables with midpoint refinement, pin capacitance, leakage per input state |
| Liberty writer | `ubiety_pi/liberty/writer.py` | One NLDM library per corner in the kit's units and thresholds |
| Own checks | `ubiety_pi/correlate/` | The pending-list check and the Liberty report |

Delay and slew are measured with a straight input ramp whose 10 to 90 percent time is the table's
input transition. The grid starts from the kit's grid for the cell. Every cell midpoint of the grid
is simulated, and the row and column through a midpoint are added wherever bilinear
interpolation misses it by more than half of `signoff`'s arc bound (5 % or 2 ps). Internal energy
is the charge drawn from VDD times VDD, less leakage, and less C VDD^2 of the load on a rising
output.

## Set-up

Two commands, from the repository's root:

| command | what it does |
|---|---|
| `make run` | Characterises INVx8_ASAP7_75t_SL and BUFx4_ASAP7_75t_L at tt, ss and ff and writes `liberty/ubiety_<corner>.lib` and the sample `liberty/sample/ubiety_sample_<corner>.lib` |
| `make test` | Runs pytest, rebuilds the CI sample into `build/lib/`, runs `signoff run signoff/ubiety.toml`, and prints `signoff/pending` with its own check |

Both create `.venv` with the Python packages of `pyproject.toml` on first use. `.ci/run` installs
what is missing from Debian and then calls `make test`.

The tools needed are ngspice 45, OpenSTA (`sta`), Yosys, Python 3.11 and `signoff`, the project's
sign-off command. `signoff run signoff/ubiety.toml` resimulates every delay and slew table of the
committed library on and between grid points, compares them with the kit's tables, and runs our
own benches as they are added. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on the pending list.

## The Liberty sample

The committed library in `liberty/` is the full build of `make run`. CI cannot afford the full
build, so it rebuilds a fixed sample, INVx8_ASAP7_75t_SL at every corner, and `[[rebuilt]]` in
`signoff/ubiety.toml` compares it with `liberty/sample/`, which `make run` writes from the same
runs as the full library. The sample is a library of its own because `[[rebuilt]]` pairs committed
and built files by name and compares them whole, so a one-cell build cannot stand against the
two-cell library.

## Open items

`signoff/pending` lists every cell, corner, part and fault of the specification that is not built
yet, and every measured miss by name with its error. No accuracy figure may stand on it, and
`ubiety-pi pending` fails CI if one does. The review findings and the test that covers each are in
`doc/design_review.rst`. Measured errors are in `reports/liberty.md`, which `make report` writes
from the last `signoff run`.
