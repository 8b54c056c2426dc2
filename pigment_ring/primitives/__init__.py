"""The layout primitives of pigment_ring, by the name a design file gives them."""
from .mim_array import MimArray
from .mirror_pmos_cc import MirrorPmosCC
from .pair_nmos import PairNmos
from .pnp_array import PnpArray, RingPnp
from .res_string import ResString
from .rings import RingNwell, RingPtap

PRIMITIVES = {
    "mirror_pmos_cc": MirrorPmosCC,
    "pair_nmos": PairNmos,
    "ring_nwell": RingNwell,
    "ring_ptap": RingPtap,
    "pnp_array": PnpArray,
    "ring_pnp": RingPnp,
    "res_string": ResString,
    "mim_array": MimArray,
}
