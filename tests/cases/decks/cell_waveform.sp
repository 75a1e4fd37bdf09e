* {{ cell }} {{ related }} to {{ output }}, input {{ input_edge }}, output waveform into {{ load }} F
{% include "header.sp" %}
{% for pin, level in side.items() %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
vin {{ related }} 0 pwl(0 {{ ramp[0][1] }}{% for time, level in ramp %} {{ time }} {{ level }}{% endfor %})
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 {{ load }}

.control
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }}
linearize v({{ output }})
let {{ names.output }} = v({{ output }})
wrdata {{ table }} {{ names.output }}
.endc
.end
