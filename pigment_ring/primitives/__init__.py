"""The layout primitives of pigment_ring (architecture section 3), by the name a design file gives them."""
from .mirror_pmos_cc import MirrorPmosCC
from .rings import RingNwell

PRIMITIVES = {
    "mirror_pmos_cc": MirrorPmosCC,
    "ring_nwell": RingNwell,
}
