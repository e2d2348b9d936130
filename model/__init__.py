from .channel import FULL_SCALE, MID_CODE, Channel, code_bits, unit_sigma
from .spice import ModelError

__all__ = ["FULL_SCALE", "MID_CODE", "Channel", "ModelError", "code_bits", "unit_sigma"]
