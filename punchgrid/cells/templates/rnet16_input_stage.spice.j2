.subckt rnet16_input_stage VDD VSS S N IREFG B0 B1 B2 B3
* short instance names, because ngspice cuts device names in its tables at 21 characters
Xp F1 F2 S N T VSS {{ parts.pair }}
Xs1 F1 D1 VDD VDD {{ parts.source }}
Xs2 F2 D1 VDD VDD {{ parts.source_flipped }}
Xc1 D1 D1 F1 VDD {{ parts.cascode }}
Xc2 N D1 F2 VDD {{ parts.cascode }}
{% for row in legs %}
Xl{{ loop.index0 }} {{ row.ports[:-1] | join(" ") }} VSS {{ row.name }}
{% endfor %}
{% for drain, prefix in (("T", "W"), ("D1", "X"), ("N", "Y")) %}
{% for low in (0, 2) %}
X{{ prefix | lower }}{{ low }} {{ prefix }}{{ low }} {{ drain }} {{ prefix }}{{ low + 1 }} B{{ low }} B{{ low + 1 }} VSS {{ parts["switch_" ~ prefix ~ low] }}
{% endfor %}
{% endfor %}
.ends rnet16_input_stage
