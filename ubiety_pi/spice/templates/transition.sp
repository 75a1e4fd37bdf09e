* {{ cell }} {{ related }} to {{ output }}, input {{ input_edge }}, {{ side_label }}, input slew {{ slew_label }}
{% include "header.sp" %}
{% for pin, level in side.items() %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
vin {{ related }} 0 pwl(0 {{ ramp[0][1] }}{% for time, level in ramp %} {{ time }} {{ level }}{% endfor %})
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 {{ points[0].load }}

.control
{% for point in points %}
* load {{ point.label }}
alter cload = {{ point.load }}
tran {{ point.step }} {{ point.stop * window_scale }}
meas tran tin when v({{ related }})={{ input_threshold }} {{ input_edge }}=1
meas tran tout when v({{ output }})={{ output_threshold }} {{ output_edge }}=1
meas tran tfirst when v({{ output }})={{ first_level }} {{ output_edge }}=1
meas tran tlast when v({{ output }})={{ last_level }} {{ output_edge }}=1
meas tran qsupply integ i(vdd) from=0 to={{ point.stop * window_scale }}
meas tran vstart find v({{ output }}) at=0
meas tran vend find v({{ output }}) at={{ 0.999 * point.stop * window_scale }}
let delay_{{ loop.index0 }} = tout - tin
let slew_{{ loop.index0 }} = tlast - tfirst
let charge_{{ loop.index0 }} = -qsupply
let window_{{ loop.index0 }} = {{ point.stop * window_scale }}
let start_{{ loop.index0 }} = vstart
let end_{{ loop.index0 }} = vend
print delay_{{ loop.index0 }} slew_{{ loop.index0 }} charge_{{ loop.index0 }} window_{{ loop.index0 }} start_{{ loop.index0 }} end_{{ loop.index0 }}
destroy all
{% endfor %}
.endc
.end
