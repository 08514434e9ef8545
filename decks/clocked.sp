* pirb clocked session deck for {{ cell }} of {{ kit }} at {{ corner }}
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
V_RAMP_BREAK ramp_break 0 pulse(0 0 0 1p 1p 1p 4p 1)
R_RAMP_BREAK ramp_break 0 1k
V_OUTPUT_BREAK output_break 0 pulse(0 0 0 1p 1p 1p 4p 1)
R_OUTPUT_BREAK output_break 0 1k
V_SECOND_BREAK second_break 0 pulse(0 0 0 1p 1p 1p 4p 1)
R_SECOND_BREAK second_break 0 1k
V_SECOND_OUTPUT_BREAK second_output_break 0 pulse(0 0 0 1p 1p 1p 4p 1)
R_SECOND_OUTPUT_BREAK second_output_break 0 1k
V_PRIOR_BREAK prior_break 0 pulse(0 0 0 1p 1p 1p 4p 1)
R_PRIOR_BREAK prior_break 0 1k
V_PRIOR_OUTPUT_BREAK prior_output_break 0 pulse(0 0 0 1p 1p 1p 4p 1)
R_PRIOR_OUTPUT_BREAK prior_output_break 0 1k

.save time v({{ output }}){% for pin in inputs %} v({{ pin.node }}){% endfor %}{% for source in sources %} i({{ source }}){% endfor %}
.end
