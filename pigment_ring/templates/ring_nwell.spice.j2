* {{ cell.name }}: closed n+ tap ring in n-well (pigment_ring ring_nwell), centre line {{ cell.width }} x {{ cell.height }} um.
* Written by pigment_ring from templates/ring_nwell.spice.j2. The ring holds no device: its one port is the well.
.subckt {{ cell.name }} {{ cell.port }}
.ends {{ cell.name }}
