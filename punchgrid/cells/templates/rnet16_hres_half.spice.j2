.subckt rnet16_hres_half VDD VSS N ML MR VG OUT HOFF HOFF_N
{% for index, nets in rows.items() %}
X{{ index }} {% for pin in ("DA", "SA", "DB", "SB", "DC", "SC") %}{{ nets[pin] }} {% endfor %}PG VG VSS {{ parts["row%d" % index] }}
{% endfor %}
Xsn VG HOFF_N PG VSS {{ parts.switch_n }}
Xsp VG HOFF PG VDD {{ parts.switch_p }}
Xo PG HOFF VSS VSS {{ parts.off }}
Xground VSS {{ parts.ground }}
Xsupply VDD {{ parts.supply }}
.ends rnet16_hres_half
