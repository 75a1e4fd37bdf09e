* {{ cell }} small-signal charge into the nets of the {{ related }} to {{ output }} chain from net {{ driven }} along its swing, the others held, {{ side_label }}
{% include "header.sp" %}
.option rshunt={{ stage_shunt }}
{% for pin, level in side.items() %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
{% for net in nets %}
{% if net.name == driven %}
v{{ net.node }} {{ net.node }} 0 dc 0 ac 1
{% else %}
v{{ net.node }} {{ net.node }} 0 dc {{ net.level }}
{% endif %}
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

.control
{% for bias in biases %}
{% set index = loop.index0 %}
alter v{{ driven_node }} dc = {{ bias }}
ac lin 1 {{ frequency }} {{ frequency }}
{% for net in nets %}
let {{ names.capacitance }}_{{ loop.index0 }}_{{ index }} = imag(i(v{{ net.node }})) / (2 * pi * {{ frequency }})
{% endfor %}
print {% for net in nets %}{{ names.capacitance }}_{{ loop.index0 }}_{{ index }}{{ " " if not loop.last }}{% endfor %}

destroy all
{% endfor %}
.endc
.end
