# Lumped-load points where a written driver arc was found outside the bound between its choice
# and gate points. `make drivers` runs each point on every arc of its cell and corner that the
# choice points write, and the gate benches run it beside the gate points. Slew and load are in
# the kit's Liberty units (ps and fF). A point stays on the list once the model meets it.
points:
  - cell: XOR2xp5_ASAP7_75t_L
    corner: ss
    input_edge: fall
    slew: 68
    load: 0.576
    found_on: B->Y/A=1
