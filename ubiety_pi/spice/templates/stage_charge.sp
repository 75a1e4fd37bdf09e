* {{ cell }} charge into gate net {{ gate_net }} and {{ output }} as the output is ramped, gate held at {{ gate_level }} V
{% include "header.sp" %}
.option rshunt={{ stage_shunt }}
vdd_stage vdd_stage 0 {{ vdd }}
vss_stage vss_stage 0 0
{% for pin, level in side.items() %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
vgate {{ gate }} 0 {{ gate_level }}
{% if input_level is not none %}
vin {{ related }} 0 {{ input_level }}
{% endif %}
vout {{ output }} 0 pwl(0 0 {{ ramp_start }} 0 {{ ramp_end }} {{ vdd }})
xdut {{ ports | join(" ") }} {{ cell }}

.control
tran {{ step }} {{ settled }}
meas tran qgate integ i(vgate) from={{ ramp_start }} to={{ settled }}
meas tran qout integ i(vout) from={{ ramp_start }} to={{ settled }}
let {{ names.gate_charge }} = qgate
let {{ names.output_charge }} = -qout
print {{ names.gate_charge }} {{ names.output_charge }}
.endc
.end
