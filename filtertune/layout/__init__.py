"""Hand-drawn SKY130A layout primitives (klayout.db): devices, routing, matched pairs."""
from .devices import Pins, MimPins, L, nfet, pfet, fet, mim_cap, label  # noqa: F401
from .route import wire, via_stack, rect, pin, place, moved, um  # noqa: F401
