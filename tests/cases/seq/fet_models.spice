* Made-up transistor models for the netlist writer's tests
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 ad=0 as=0 pd=0 ps=0
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__special_nfet_01v8 d g s b
.ends sky130_fd_pr__special_nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
.ends sky130_fd_pr__pfet_01v8_hvt
