"""Layout primitives"""

from cerise_shift.primitives.guard_ring import nwell_ring, substrate_ring
from cerise_shift.primitives.mos import hv_mos, mos
from cerise_shift.primitives.mim import mim_array, mim_unit
from cerise_shift.primitives.pair import matched_pair
from cerise_shift.primitives.tgate import transmission_gate

__all__ = ["hv_mos", "matched_pair", "mim_array", "mim_unit", "mos", "nwell_ring", "substrate_ring", "transmission_gate"]
