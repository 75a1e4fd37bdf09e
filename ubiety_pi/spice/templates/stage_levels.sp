* {{ cell }} levels of the output-stage gate nets in each input state
{% include "header.sp" %}
.option rshunt={{ stage_shunt }}
{% for pin in inputs %}
v{{ pin }} {{ pin }} 0 0
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

.control
{% for state in states %}
{% for pin in inputs %}
alter v{{ pin }} = {{ state[pin] }}
{% endfor %}
op
{% for node in nodes %}
let {{ names.level }}_{{ loop.index0 }}_{{ state.index }} = v({{ node }})
{% endfor %}
print {% for node in nodes %}{{ names.level }}_{{ loop.index0 }}_{{ state.index }}{{ " " if not loop.last }}{% endfor %}

destroy all
{% endfor %}
.endc
.end
