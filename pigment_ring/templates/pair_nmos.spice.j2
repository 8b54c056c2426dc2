* {{ cell.name }}: cross-coupled NMOS input pair (pigment_ring pair_nmos), written from templates/pair_nmos.spice.j2.
* Units {{ cell.device }} W = {{ cell.w }} um, L = {{ cell.l }} um, nf = 1; {{ cell.units }} units a side{{ ", %d tail units" % cell.tail_units if cell.tail_units }}.
* Rows from the bottom: {{ cell.row_patterns | join(" / ") }} (D: dummy, T: tail); {{ "its own p-tap ring" if cell.ring else "no ring of its own (a block's shared ring)" }};
* {{ cell.dummy_count }} dummies in all, each with drain, gate and source on the substrate {{ cell.sub_port }}.
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for u in cell.unit_list %}
X{{ u.inst }} {{ u.drain }} {{ u.gate }} {{ u.source }} {{ cell.sub_port }} {{ cell.device }} w={{ cell.w }} l={{ cell.l }}
{% endfor %}
.ends {{ cell.name }}
