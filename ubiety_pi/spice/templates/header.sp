.include "{{ models }}"
.temp {{ temperature }}
* abstol 10 pA in place of 1 pA: at the default, BUFx4_ASAP7_75t_L stalls in Newton iterations on
* its operating point with A low (30 s) and on slow-input transients (over 100 s against 0.3 s).
* Delays agree to five digits, and the currents measured are nA and more.
.option abstol=1e-11
* vntol 10 uV in place of 1 uV: with A, B and CI high, FAx1_ASAP7_75t_R has internal nodes held
* only by leakage of a few pA, and no operating point meets 1 uV (gmin and source stepping both
* fail). The other seven states give the same supply current to seven digits either way.
.option vntol=1e-5
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
