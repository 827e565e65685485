.subckt rnet16_rom VDD VSS PRE_N READ {% for kind in ("CODE", "D", "BL") %}{% for bit in bits %}{{ kind }}{{ bit }} {% endfor %}{% endfor %}

{% for name, nets, cell in instances %}
X{{ name }} {{ nets | join(" ") }} {{ cell }}
{% endfor %}
.ends rnet16_rom
