* {{ cell }} DC truth table and supply current per input state
{% include "header.sp" %}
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
{% for pin in outputs %}
let {{ names.level }}_{{ loop.index0 }}_{{ state.index }} = v({{ pin }})
{% endfor %}
let {{ names.supply }}_{{ state.index }} = -i(vdd)
print {% for pin in outputs %}{{ names.level }}_{{ loop.index0 }}_{{ state.index }} {% endfor %}{{ names.supply }}_{{ state.index }}
destroy all
{% endfor %}
.endc
.end
