"""The layout primitives of pigment_ring (architecture section 3), by the name a design file gives them."""
from .mirror_pmos_cc import MirrorPmosCC
from .pair_nmos import PairNmos
from .pnp_array import PnpArray, RingPnp
from .rings import RingNwell, RingPtap

PRIMITIVES = {
    "mirror_pmos_cc": MirrorPmosCC,
    "pair_nmos": PairNmos,
    "ring_nwell": RingNwell,
    "ring_ptap": RingPtap,
    "pnp_array": PnpArray,
    "ring_pnp": RingPnp,
}
