* {{ cell }} gate net {{ gate_net }} of {{ output }} against {{ related }}, {{ side_label }}
{% include "header.sp" %}
.option rshunt={{ stage_shunt }}
vdd_stage vdd_stage 0 {{ vdd }}
vss_stage vss_stage 0 0
{% for pin, level in side.items() %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
vin {{ related }} 0 0
vout {{ output }} 0 {{ output_level }}
xdut {{ ports | join(" ") }} {{ cell }}

.control
set wr_singlescale
set wr_vecnames
dc vin 0 {{ input_stop }} {{ input_step }}
let {{ names.gate }} = v({{ gate }})
wrdata {{ table }} {{ names.gate }}
.endc
.end
