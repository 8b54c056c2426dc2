* {{ cell.name }}: common-centroid PMOS mirror (pigment_ring mirror_pmos_cc), written from templates/mirror_pmos_cc.spice.j2.
* Units {{ cell.device }} W = {{ cell.w }} um, L = {{ cell.l }} um, nf = 1; branches {% for b in cell.branches %}{{ b }} {{ cell.units[loop.index0] }}{{ ", " if not loop.last }}{% endfor %} units.
* Rows from the bottom: {{ cell.row_patterns | join(" / ") }} (D: dummy); {{ "its own n-well ring" if cell.ring else "no ring of its own (a block's shared ring)" }};
* Sources: {{ "common (S)" if cell.sources == "common" else "one a branch (" ~ cell.source_nets | join(" ") ~ "), a cascode row" }}; gate G common.
* {{ cell.dummy_count }} dummies in all, each with drain, gate and source on the well {{ cell.well_port }}.
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for u in cell.unit_list %}
X{{ u.inst }} {{ u.drain }} {{ u.gate }} {{ u.source }} {{ cell.well_port }} {{ cell.device }} w={{ cell.w }} l={{ cell.l }}
{% endfor %}
.ends {{ cell.name }}
