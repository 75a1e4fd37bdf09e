* {{ cell }} small-signal capacitance of {{ pin }} along the DC transfer, {{ side_label }}
{% include "header.sp" %}
{% for name, level in side.items() %}
v{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
vin {{ pin }} 0 dc 0 ac 1
xdut {{ ports | join(" ") }} {{ cell }}
{% for name in outputs %}
cload_{{ name }} {{ name }} 0 {{ load }}
{% endfor %}

.control
{% for bias in biases %}
alter vin dc = {{ bias }}
ac lin 1 {{ frequency }} {{ frequency }}
let {{ names.capacitance }}_{{ loop.index0 }} = -imag(i(vin)) / (2 * pi * {{ frequency }})
print {{ names.capacitance }}_{{ loop.index0 }}
destroy all
{% endfor %}
.endc
.end
