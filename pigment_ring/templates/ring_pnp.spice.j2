* {{ cell.name }}: closed p+ tap ring round the PNP field (pigment_ring ring_pnp), centre line {{ cell.width }} x {{ cell.height }} um.
* Written by pigment_ring from templates/ring_pnp.spice.j2. The ring holds no device: its one port is the collector/substrate.
.subckt {{ cell.name }} {{ cell.port }}
.ends {{ cell.name }}
