"""temper: sizing, drawing and hand-over of the fbdac4 current cell."""

__version__ = "0.1.0"
