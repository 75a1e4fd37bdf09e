* {{ cell }} stage {{ net }} currents against its gate {{ gate_net }} past both rails, {{ side_label }}
{% include "header.sp" %}
.option rshunt={{ stage_shunt }}
* The table is held to 0.1 % of the on-current, which is ngspice's default reltol, so the sweep is
* solved three times tighter. At the default, FAx1_ASAP7_75t_R's SN stage at tt put a glitch of 1 %
* of its on-current on four points of one gate row; at 1e-4 its CON stage found no operating point.
.option reltol=3e-4
vdd_stage vdd_stage 0 {{ vdd }}
vss_stage vss_stage 0 0
{% for pin, level in side.items() %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
{% for node, level in held.items() %}
vheld_{{ node }} {{ node }} 0 {{ level }}
{% endfor %}
vgate {{ gate }} 0 0
vout {{ output }} 0 0
xdut {{ ports | join(" ") }} {{ cell }}

.control
set wr_singlescale
set wr_vecnames
dc vout {{ output_start }} {{ output_stop }} {{ output_step }} vgate {{ gate_start }} {{ gate_stop }} {{ gate_step }}
let {{ names.gate }} = v({{ gate }})
let {{ names.output }} = v({{ output }})
let {{ names.pull_up }} = -i(vdd_stage)
let {{ names.pull_down }} = i(vss_stage)
let {{ names.into_output }} = -i(vout)
wrdata {{ table }} {{ names.gate }} {{ names.output }} {{ names.pull_up }} {{ names.pull_down }} {{ names.into_output }}
.endc
.end
