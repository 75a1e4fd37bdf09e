* {{ cell }} small-signal capacitance of {{ output }} along its swing, gate net {{ gate_net }} held at {{ gate_level }} V
{% include "header.sp" %}
.option rshunt={{ stage_shunt }}
vdd_stage vdd_stage 0 {{ vdd }}
vss_stage vss_stage 0 0
{% for pin, level in side.items() %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
vgate {{ gate }} 0 dc {{ gate_level }}
{% if input_level is not none %}
vin {{ related }} 0 {{ input_level }}
{% endif %}
vout {{ output }} 0 dc 0 ac 1
xdut {{ ports | join(" ") }} {{ cell }}

.control
{% for bias in biases %}
alter vout dc = {{ bias }}
ac lin 1 {{ frequency }} {{ frequency }}
let {{ names.gate_capacitance }}_{{ loop.index0 }} = imag(i(vgate)) / (2 * pi * {{ frequency }})
let {{ names.output_capacitance }}_{{ loop.index0 }} = -imag(i(vout)) / (2 * pi * {{ frequency }})
print {{ names.gate_capacitance }}_{{ loop.index0 }} {{ names.output_capacitance }}_{{ loop.index0 }}
destroy all
{% endfor %}
.endc
.end
