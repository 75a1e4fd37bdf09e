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
{% set index = loop.index0 %}
let {{ names.delay }}_{{ index }} = tout - tin
let {{ names.slew }}_{{ index }} = tlast - tfirst
let {{ names.charge }}_{{ index }} = -qsupply
let {{ names.window }}_{{ index }} = {{ point.stop * window_scale }}
let {{ names.start }}_{{ index }} = vstart
let {{ names.end }}_{{ index }} = vend
print {% for name in names %}{{ name }}_{{ index }}{{ " " if not loop.last }}{% endfor %}

destroy all
{% endfor %}
.endc
.end
