"""pigment_ring: matched SKY130 layout primitives and the blocks built from them."""
