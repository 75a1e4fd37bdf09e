* chain {{ nodes | join(", ") }}: table currents, capacitors and sensed coupling currents
.option reltol={{ relative_tolerance }}
* rshunt 1e15 Ohm holds every node at DC before the table sources have been evaluated once,
* without which the first Newton step of the operating point meets a singular matrix
.option rshunt=1e15
vin input 0 pwl(0 {{ ramp[0][1] }}{% for time, level in ramp %} {{ time }} {{ level }}{% endfor %})

{% for stage in stages %}
{% set k = loop.index0 %}
* {{ stage.node }} is {{ stage.name }}
astage{{ k }} {{ stage.gate }} {{ stage.node }} %id(0 {{ stage.node }}) table{{ k }}
.model table{{ k }} table2d (file="{{ stage.file }}")
c{{ k }} {{ stage.node }} 0 {{ stage.capacitance }}
{% for source, gain in stage.couplings %}
f{{ k }}_{{ source }} 0 {{ stage.node }} vsense_{{ source }} {{ gain }}
{% endfor %}

{% endfor %}
* Each coupling current is the current of a sense capacitor on a copy of its source, scaled by
* an f source, so that ngspice integrates it as a charge. ddt() in a b source put the buffer's
* delay and slew 0.46 % early in a trial, against 0.01 % this way.
{% for source in sensed %}
esense_{{ source }} copy_{{ source }} 0 {{ source }} 0 1
csense_{{ source }} copy_{{ source }} sensed_{{ source }} {{ sense }}
vsense_{{ source }} sensed_{{ source }} 0 0
{% endfor %}

.control
* The runner writes the deck alone, and table2D reads its file only when the run starts, so
* the deck writes the tables itself
{% for stage in stages %}
echo {{ stage.lines[0] }} > {{ stage.file }}
{% for line in stage.lines[1:] %}
echo {{ line }} >> {{ stage.file }}
{% endfor %}
{% endfor %}
tran {{ step }} {{ stop * window_scale }}
meas tran tin when v(input)={{ input_threshold }} {{ input_edge }}=1
meas tran tout when v({{ output }})={{ output_threshold }} {{ output_edge }}=1
meas tran tfirst when v({{ output }})={{ first_level }} {{ output_edge }}=1
meas tran tlast when v({{ output }})={{ last_level }} {{ output_edge }}=1
{% for stage in stages %}
meas tran {{ stage.lowest }} min v({{ stage.node }})
meas tran {{ stage.highest }} max v({{ stage.node }})
{% endfor %}
let {{ names.delay }} = tout - tin
let {{ names.slew }} = tlast - tfirst
print {{ names.delay }} {{ names.slew }}{% for stage in stages %} {{ stage.lowest }} {{ stage.highest }}{% endfor %}

.endc
.end
