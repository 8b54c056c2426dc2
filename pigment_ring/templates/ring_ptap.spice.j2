* {{ cell.name }}: closed p+ tap ring on the p-substrate (pigment_ring ring_ptap), centre line {{ cell.width }} x {{ cell.height }} um.
* Written by pigment_ring from templates/ring_ptap.spice.j2. The ring holds no device: its one port is the substrate.
.subckt {{ cell.name }} {{ cell.port }}
.ends {{ cell.name }}
