* rc stage, {{ resistance }} ohm into {{ capacitance }} F
vin in 0 pwl(0 0 {{ rise }} {{ level }})
r1 in out {{ resistance }}
c1 out 0 {{ capacitance }}

.control
tran {{ step }} {{ stop * (window_scale | default(1)) }}
{% for name, fraction in crossings.items() %}
meas tran {{ name }} when v(out)={{ fraction * level }} rise=1
{% endfor %}
print {{ crossings | join(" ") }}
.endc
.end
