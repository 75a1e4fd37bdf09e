* {{ cell }} charge into {{ pin }}, input {{ input_edge }}, {{ side_label }}
{% include "header.sp" %}
{% for name, level in side.items() %}
v{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
vin {{ pin }} 0 pwl(0 {{ ramp[0][1] }}{% for time, level in ramp %} {{ time }} {{ level }}{% endfor %})
xdut {{ ports | join(" ") }} {{ cell }}
{% for name in outputs %}
cload_{{ name }} {{ name }} 0 {{ load }}
{% endfor %}

.control
tran {{ step }} {{ stop * window_scale }}
meas tran qpin integ i(vin) from=0 to={{ stop * window_scale }}
let {{ names.pin_charge }} = -qpin
print {{ names.pin_charge }}
.endc
.end
