.subckt {{ name }} {{ ports | join(" ") }}
{% for finger in fingers %}
X{{ finger.name }} {{ finger.drain }} {{ finger.gate }} {{ finger.source }} B {{ model }} w={{ w }} l={{ l }}
{% endfor %}
.ends {{ name }}
