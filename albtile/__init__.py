"""albtile: SG13G2 layout primitives, an array compiler and the blocks built from them."""

__version__ = "0.1.0"
