* {{ cell.name }}: 1:N PNP array (pigment_ring pnp_array), written from templates/pnp_array.spice.j2.
* Units {{ cell.device }}; a {{ cell.tile }} x {{ cell.tile }} tile with Q1 at its centre and N = {{ cell.n }} Q2 units
* round it{% if cell.n3 %}, n3 = {{ cell.n3 }} Q3 units (E3) in the tile's other places{% endif %}, {{ cell.dummy_rings }} ring(s) of dummies round the tile.
* Rows from the bottom (1: Q1, 2: Q2{% if cell.n3 %}, 3: Q3{% endif %}, D: dummy):
* {{ cell.row_patterns | join(" / ") }}
* {{ cell.dummy_count }} dummies, each with emitter, base and collector on C. Device pins: collector base emitter.
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for u in cell.unit_list %}
X{{ u.inst }} {{ u.collector }} {{ u.base }} {{ u.emitter }} {{ cell.device }}
{% endfor %}
.ends {{ cell.name }}
