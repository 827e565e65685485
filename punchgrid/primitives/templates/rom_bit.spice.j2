{% include "matched_pair.spice.j2" %}
