"""Layout checks run on written GDS."""
