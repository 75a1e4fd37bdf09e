{% if header is defined and header %}
{{ header }}
{% else %}
.include "{{ models }}"
.temp {{ temperature }}
{% endif %}
* abstol 10 pA in place of 1 pA: at the default, BUFx4_ASAP7_75t_L stalls in Newton iterations on
* its operating point with A low (30 s) and on slow-input transients (over 100 s against 0.3 s).
* Delays agree to five digits, and the currents measured are nA and more.
.option abstol=1e-11
* rshunt 1e15 Ohm from every node to ground: FAx1_ASAP7_75t_R has internal nodes held only by
* leakage of a few pA. Without it no operating point is found with A, B and CI high (gmin and
* source stepping both fail), and some transients into that state stop on "timestep too small".
* A shunt takes 0.7 fA at VDD, so the 500 or so nodes of FAx1 add at most 0.2 % to its 200 pA.
.option rshunt={{ shunt }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
