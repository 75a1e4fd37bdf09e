* {{ cell }} gate net {{ gate_net }} of {{ output }}, {{ related }} {{ input_edge }}, {{ side_label }}, input slew {{ slew_label }}
{% include "header.sp" %}
.option rshunt={{ stage_shunt }}
vdd_stage vdd_stage 0 {{ vdd }}
vss_stage vss_stage 0 0
{% for pin, level in side.items() %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
vin {{ related }} 0 pwl(0 {{ ramp[0][1] }}{% for time, level in ramp %} {{ time }} {{ level }}{% endfor %})
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 {{ load }}

.control
tran {{ step }} {{ stop * window_scale }}
meas tran tin when v({{ related }})={{ input_threshold }} {{ input_edge }}=1
meas tran tgate when v({{ gate }})={{ gate_threshold }} {{ gate_edge }}=1
meas tran tfirst when v({{ gate }})={{ first_level }} {{ gate_edge }}=1
meas tran tlast when v({{ gate }})={{ last_level }} {{ gate_edge }}=1
let {{ names.delay }} = tgate - tin
let {{ names.transition }} = tlast - tfirst
print {{ names.delay }} {{ names.transition }}
.endc
.end
