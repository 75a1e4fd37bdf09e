* {{ cell }} charge into the nets of the {{ related }} to {{ output }} chain as net {{ ramped }} is ramped, the others held, {{ side_label }}
{% include "header.sp" %}
.option rshunt={{ stage_shunt }}
{% for pin, level in side.items() %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
{% for net in nets %}
{% if net.name == ramped %}
v{{ net.node }} {{ net.node }} 0 pwl(0 0 {{ ramp_start }} 0 {{ ramp_end }} {{ vdd }})
{% else %}
v{{ net.node }} {{ net.node }} 0 {{ net.level }}
{% endif %}
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

.control
tran {{ step }} {{ settled }}
{% for net in nets %}
meas tran q{{ loop.index0 }} integ i(v{{ net.node }}) from={{ ramp_start }} to={{ settled }}
let {{ names.charge }}_{{ loop.index0 }} = q{{ loop.index0 }}
{% endfor %}
print {% for net in nets %}{{ names.charge }}_{{ loop.index0 }}{{ " " if not loop.last }}{% endfor %}

.endc
.end
