.subckt rnet16_follower VDD VSS N OUT IREF
Xin F1 F2 N OUT T VSS {{ parts.input }}
Xsrc F1 F2 VBP VBP VDD VDD {{ parts.chain }}
Xdio VDD VBP VBP VBP DIO VDD {{ parts.chain }}
Xc1 F1 D1 VBP VBP C1 VDD {{ parts.cascode }}
Xc2 F2 OUT VBP VBP C2 VDD {{ parts.cascode }}
Xmir D1 OUT D1 D1 VSS VSS {{ parts.mirror }}
Xbias IREF VBP T VSS VSS {{ parts.bias }}
{% for ring in rings %}
Xring{{ loop.index }} {{ "VSS" if loop.index <= 2 else "VDD" }} {{ ring }}
{% endfor %}
.ends rnet16_follower
