* {{ cell.name }}: interdigitated res_xhigh_po string (pigment_ring res_string), written from templates/res_string.spice.j2.
* Segments {{ cell.device }} W = {{ cell.w }} um, L = {{ cell.l }} um; {{ cell.resistor_summary }}.
{% if cell.rows == 1 %}
* Row from the left (D: dummy, both heads on {{ "SUB" }}): {{ cell.row | join(" ") }}
{% else %}
* Folded in {{ cell.rows }} rows, each from the left (D: dummy, both heads on {{ "SUB" }}); rows from the top:
{% for pattern in cell.row_patterns | reverse %}
* row {{ cell.rows - loop.index0 }}: {{ pattern | join(" ") }}
{% endfor %}
* Each resistor's chunks are joined in series from the bottom row up (its series nodes shared across rows are nets).
{% endif %}
* Each resistor's segments in series, from <R>_1 to <R>_2; LVS merges the series segments. Body: the substrate SUB.
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for s in cell.segment_list %}
X{{ s.inst }} {{ s.bottom }} {{ s.top }} SUB {{ cell.device }} w={{ cell.w }} l={{ cell.l }}
{% endfor %}
.ends {{ cell.name }}
