* timed path through the chain of chain.v, corner {{ corner }}
.lib "{{ models }}" {{ section }}
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}

* supplies
{% for supply in supplies %}
v_{{ supply.node }} {{ supply.node }} 0 {{ supply.volts }}
{% endfor %}

* side inputs
v_one one 0 {{ vdd }}
v_zero zero 0 0

* input ramps, rising first
v_in in 0 pwl(0 0 {{ rise_start }} 0 {{ rise_end }} {{ vdd }} {{ fall_start }} {{ vdd }} {{ fall_end }} 0)

* chain
{% for instance in instances %}
x{{ instance.name }} {{ instance.nodes | join(" ") }} {{ instance.cell }}
{% endfor %}
c_load out 0 {{ load }}

.tran {{ step }} {{ stop }}

* delays at the header thresholds
.meas tran delay_rise trig v(in) val={{ in_rise }} rise=1 targ v(out) val={{ out_rise }} rise=1
.meas tran delay_fall trig v(in) val={{ in_fall }} fall=1 targ v(out) val={{ out_fall }} fall=1

* output levels before each edge and one step before the end, since a measure
* at the stop time itself can fall out of the interval that ngspice simulated
.meas tran out_before_rise find v(out) at={{ rise_start }}
.meas tran out_before_fall find v(out) at={{ fall_start }}
.meas tran out_at_end find v(out) at={{ end }}

.end
