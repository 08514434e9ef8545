* pirb unseen-point batch for flip-flop {{ cell }} of {{ kit }} at {{ corner }}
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
{% for edge in point.edges -%}
{% for node in probes -%}
meas tran level_{{ edge.name }}_{{ node }} find v({{ node }}) at={{ edge.read }}
let state_{{ edge.name }}_{{ node }} = level_{{ edge.name }}_{{ node }}
print state_{{ edge.name }}_{{ node }}
{% endfor -%}
meas tran q_supply_{{ edge.name }} integ supply from={{ edge.from }} to={{ edge.window }}
meas tran q_load_{{ edge.name }} integ i({{ load_source }}) from={{ edge.from }} to={{ edge.window }}
meas tran q_input_{{ edge.name }} integ i({{ point.input_source }}) from={{ edge.from }} to={{ edge.window }}
meas tran i_before_{{ edge.name }} avg supply from={{ edge.quiet }} to={{ edge.before }}
meas tran i_after_{{ edge.name }} avg supply from={{ edge.after }} to={{ edge.window }}
let energy_{{ edge.name }} = {{ vdd }} * (q_supply_{{ edge.name }} - (q_load_{{ edge.name }} + abs(q_load_{{ edge.name }})) / 2) - {{ vdd }} * (i_before_{{ edge.name }} + i_after_{{ edge.name }}) / 2 * {{ edge.length }}
let charge_{{ edge.name }} = -q_input_{{ edge.name }}
print energy_{{ edge.name }}
print charge_{{ edge.name }}
{% endfor -%}
destroy all
{% endfor %}
quit
.endc
.end
