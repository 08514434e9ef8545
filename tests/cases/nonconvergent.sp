* pirb test deck for {{ cell }} of {{ kit }} at {{ corner }} that cannot converge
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
* a current that flips sign at mid-supply, so that no time step can follow the output
B_SNAP {{ output }} 0 I = 5m * sgn(v({{ output }}) - 0.9)
V_LOAD {{ output }} load_node 0
C_LOAD load_node 0 {{ load }}
V_RAMP_BREAK ramp_break 0 pulse(0 0 0 1p 1p 1p 4p 1)
R_RAMP_BREAK ramp_break 0 1k
V_OUTPUT_BREAK output_break 0 pulse(0 0 0 1p 1p 1p 4p 1)
R_OUTPUT_BREAK output_break 0 1k

.save time v({{ output }}){% for pin in inputs %} v({{ pin.node }}){% endfor %}{% for source in sources %} i({{ source }}){% endfor %}
.end
