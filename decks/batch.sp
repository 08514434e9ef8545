* pirb unseen-point batch for {{ cell }} of {{ kit }} at {{ corner }}
.lib {{ models }} {{ section }}
.include {{ netlist }}
.temp {{ temp }}

{% for supply in supplies -%}
V_{{ supply.pin }} {{ supply.node }} 0 {{ supply.volts }}
{% endfor %}
{%- for pin in inputs -%}
V_{{ pin.name }} {{ pin.node }} 0 pwl(0 0 1 0)
{% endfor %}
X_DUT {{ ports | join(" ") }} {{ subckt }}
V_LOAD {{ output }} load_node 0
C_LOAD load_node 0 {{ load }}

.control
{% for point in points %}
* {{ point.label }}
{% for line in point.alter -%}
{{ line }}
{% endfor -%}
{{ point.tran }}
let supply = -({{ powered }})
meas tran q_supply integ supply from={{ point.from }} to={{ point.window }}
meas tran q_load integ i({{ load_source }}) from={{ point.from }} to={{ point.window }}
meas tran q_input integ i({{ point.input_source }}) from={{ point.from }} to={{ point.window }}
meas tran i_before avg supply from={{ point.quiet }} to={{ point.before }}
meas tran i_after avg supply from={{ point.after }} to={{ point.window }}
let energy_{{ point.name }} = {{ vdd }} * (q_supply - (q_load + abs(q_load)) / 2) - {{ vdd }} * (i_before + i_after) / 2 * {{ point.length }}
let charge_{{ point.name }} = -q_input
print energy_{{ point.name }} charge_{{ point.name }}
destroy all
{% endfor %}
quit
.endc
.end
