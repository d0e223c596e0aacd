"""Layout generators of dac10's drawn cells, in the order they are written."""

from . import dac10_cascode_switch, dac10_unit, dac10_unit_array

GENERATORS = (dac10_unit, dac10_cascode_switch, dac10_unit_array)
