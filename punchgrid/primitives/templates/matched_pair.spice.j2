.subckt {{ name }} {{ ports | join(" ") }}
{% for finger in fingers %}
X{{ finger.name }} {{ finger.drain }} {{ finger.gate }} {{ finger.source }} B {{ model }} w={{ w }} l={{ microns(finger.length) }}
{% endfor %}
.ends {{ name }}
