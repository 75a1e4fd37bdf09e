* one stage of the modified alpha-power law written out as a b source, into {{ load }} F
.option reltol=1e-6
vin input 0 pwl(0 {{ ramp[0][1] }}{% for time, level in ramp %} {{ time }} {{ level }}{% endfor %})
.param vdd={{ vdd }}
* ngspice differentiates pow() at a zero base to infinity, so the printed law's overdrive stops
* at 1e-12 V, which leaves some 1e-11 A per volt of drain at cut-off
{% for device, law in laws.items() %}
* {{ device }}: gate and drain voltages from its own rail
.func overdrive_{{ device }}(g) {% if law.form == "smooth" %}{{ law.slope_factor * law.thermal_voltage }} * ln(1 + exp((g - {{ law.threshold }}) / {{ law.slope_factor * law.thermal_voltage }})){% else %}max(g - {{ law.threshold }}, 1e-12){% endif %}

.func current_{{ device }}(g, d) min({{ law.saturation_gain }} * pow(overdrive_{{ device }}(g), {{ law.alpha }}) * (1 + {{ law.sigma }} * d), {{ law.linear_gain }} * pow(overdrive_{{ device }}(g), {{ law.alpha / 2 }}) * d)
{% endfor %}
bstage 0 out i = current_pmos(vdd - v(input), vdd - v(out)) - current_nmos(v(input), v(out))
* the input's coupling into the node as a capacitor to it, the rest of the node's own capacitance to ground
ccouple input out {{ coupling }}
cground out 0 {{ ground }}

.control
tran {{ step }} {{ stop }}
meas tran tin when v(input)={{ input_threshold }} {{ input_edge }}=1
meas tran tout when v(out)={{ output_threshold }} {{ output_edge }}=1
meas tran tfirst when v(out)={{ first_level }} {{ output_edge }}=1
meas tran tlast when v(out)={{ last_level }} {{ output_edge }}=1
let {{ names.delay }} = tout - tin
let {{ names.slew }} = tlast - tfirst
print {{ names.delay }} {{ names.slew }}
.endc
.end
