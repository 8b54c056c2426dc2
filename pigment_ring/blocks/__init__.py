"""The blocks of pigment_ring, composed of the primitives, by the name a design file gives them."""
from .bandgap import Bandgap
from .pierce import Pierce

BLOCKS = {
    "bandgap": Bandgap,
    "pierce": Pierce,
}
