"""SKY130 layout primitives for low-power RF front ends."""

__version__ = "0.1.0"
