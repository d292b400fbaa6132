"""Array compiler: tile maps, planner, netlister and tiler."""
