"""citadel-flash: layout primitives and the interpolating flash front end on sky130."""
