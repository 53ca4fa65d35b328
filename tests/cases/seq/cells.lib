library (cases) {
    cell ("sky130_fd_sc_hd__nand2_1") {
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }
        pin ("B") { direction : "input"; }
        pin ("A") { direction : "input"; }
    }
    cell ("sky130_fd_sc_hd__mux2_1") {
        pin ("X") { direction : "output"; }
        pin ("S") { direction : "input"; }
        pin ("A1") { direction : "input"; }
        pin ("A0") { direction : "input"; }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
        pin ("Q") { direction : "output"; }
        pin ("RESET_B") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("CLK") { direction : "input"; clock : "true"; }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") { direction : "output"; }
        pin ("LO") { direction : "output"; }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") { direction : "output"; }
        pin ("A") { direction : "input"; }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("X") { direction : "output"; }
        pin ("A") { direction : "input"; }
    }
    cell ("sky130_fd_sc_hd__clkinv_1") {
        pin ("Y") { direction : "output"; }
        pin ("A") { direction : "input"; }
    }
}
