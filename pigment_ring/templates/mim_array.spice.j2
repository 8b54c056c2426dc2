* {{ cell.name }}: MIM capacitor array (pigment_ring mim_array), written from templates/mim_array.spice.j2.
* Units {{ cell.device }} w = {{ cell.w }} um, l = {{ cell.l }} um; {{ cell.nx }} x {{ cell.ny }} active units in
* {{ cell.dummy_rings }} ring(s) of dummies. Rows from the bottom (C: active, D: dummy): {{ cell.row_patterns | join(" / ") }}
* {{ cell.dummy_count }} dummies, both plates on CB. Device pins: top plate (c0), bottom plate (c1).
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for u in cell.unit_list %}
X{{ u.inst }} {{ u.top }} {{ u.bottom }} {{ cell.device }} w={{ cell.w }} l={{ cell.l }}
{% endfor %}
.ends {{ cell.name }}
