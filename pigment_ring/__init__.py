"""pigment_ring: matched SKY130 layout primitives, each one parameter set giving a SPICE template and a Magic Tcl
writer, and the blocks built from them (the bandgap of A CMOS Bandgap Reference Voltage Generator for a CMOS
Active Pixel Sensor Imager, section 2, redrawn for sky130A)."""
