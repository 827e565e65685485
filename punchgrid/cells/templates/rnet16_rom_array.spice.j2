.subckt {{ name }} VDD VSS PRE_N READ{% for row in table %}{% set node = loop.index0 %}{% for value in row %} C{{ node }}_{{ loop.index0 }}{% endfor %}{% endfor %}

{% for row in table %}
{% set node = loop.index0 %}
Xnode{{ node }} VDD VSS PRE_N READ{% for value in row %} C{{ node }}_{{ loop.index0 }}{% endfor %}{% for value in row %} {{ "BL" if value else "D" }}{{ node }}_{{ loop.index0 }}{% endfor %}{% for value in row %} BL{{ node }}_{{ loop.index0 }}{% endfor %} rnet16_rom
{% endfor %}
.ends {{ name }}
