* n-well to substrate junction
* the combined library that signoff loads has no ps2nw diode, so the kit's own model file is included beside
* this file, and its corner multipliers are held at the typical value, which the kit sets within 15 % of one.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1
