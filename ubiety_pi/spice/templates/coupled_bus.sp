* {{ case }} {{ scenario }}, victim line {{ victim }}: {{ cell }} at {{ corner }} drives two coupled lines of {{ segments }} symmetric pi segments
{% macro node(line, index) %}{{ "near%d" % line if index == 0 else "far%d" % line if index == segments else "n%d_%d" % (line, index) }}{% endmacro %}
{% include "header.sp" %}
.options {{ options }}

{% for driver in drivers %}
{% set line = loop.index0 %}
* line {{ line }}: {{ related }} {{ driver.input_edge }}, output {{ output }} {{ driver.output_edge }}
vin{{ line }} in{{ line }} 0 pwl({% for time, level in driver.input %}{{ " " if not loop.first }}{{ time }} {{ level }}{% endfor %})
{% for node, level in driver.held.items() %}
v{{ node }} {{ node }} 0 {{ level }}
{% endfor %}
xdriver{{ line }} {{ driver.nodes | join(" ") }} {{ cell }}
rvia{{ line }} out{{ line }} near{{ line }} {{ via }}
cload{{ line }} far{{ line }} 0 {{ load }}

{% endfor %}
* series R and L of each segment, the two L coupled
{% for index in range(1, segments + 1) %}
{% for line in (0, 1) %}
r{{ line }}_{{ index }} {{ node(line, index - 1) }} m{{ line }}_{{ index }} {{ resistance }}
l{{ line }}_{{ index }} m{{ line }}_{{ index }} {{ node(line, index) }} {{ inductance }}
{% endfor %}
k{{ index }} l0_{{ index }} l1_{{ index }} {{ coupling_factor }}
{% endfor %}

* shunt halves of adjacent segments merged; the two ends keep one half
{% for index in range(segments + 1) %}
{% set share = 0.5 if index in (0, segments) else 1.0 %}
cground0_{{ index }} {{ node(0, index) }} 0 {{ share * ground }}
cground1_{{ index }} {{ node(1, index) }} 0 {{ share * ground }}
ccoupling{{ index }} {{ node(0, index) }} {{ node(1, index) }} {{ share * coupling }}
{% endfor %}

.control
save {{ saved | join(" ") }}
tran {{ step }} {{ stop }} 0 {{ maximum_step }}
linearize {{ columns | join(" ") }}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata {{ table }} {{ columns | join(" ") }}
.endc
.end
