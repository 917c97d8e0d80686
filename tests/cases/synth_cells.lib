/* A Liberty excerpt, typed in for tests/test_synth.py (celsi.synth.liberty_cells): the groups that tell a
   cell's kind, written as the kit's sky130_fd_sc_hd Liberty writes them, each cell's other groups left out.
   sky130_fd_sc_hd__sdlclkp_1 is given a latch group beside its clock_gating_integrated_cell, so that a
   clock gate with a latch inside is counted a clock gate, not a latch. */
library ("synth_cells_excerpt") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.7536;
        pin ("HI") { direction : "output"; function : "1"; }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        area : 8.7584;
        pin ("X") { direction : "output"; function : "(A&!B) | (!A&B)"; }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
    }
    cell ("sky130_fd_sc_hd__dfstp_1") {
        area : 26.2752;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
        }
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        area : 17.5168;
        clock_gating_integrated_cell : "latch_posedge";
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L ,  L H : - : H ,  H - : - : N ";
        }
    }
    cell ("sky130_fd_sc_hd__sdlclkp_1") {
        area : 18.768;
        clock_gating_integrated_cell : "latch_posedge_precontrol";
        latch ("IQ","IQ_N") {
            data_in : "GATE | SCE";
            enable : "!CLK";
        }
    }
}
