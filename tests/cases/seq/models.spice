* Made-up model library for the netlist writer's tests
.lib tt
.include "fet_models.spice"
.endl tt

.subckt sky130_fd_pr__res_generic_po r0 r1 mult=1
.param w=1 l=0 r=0
.ends sky130_fd_pr__res_generic_po
