# Kit cells that the datasheets set beside the library's cells
#
# shares is what the two have in common, as the datasheet says it.
# pins maps each pin of the cell that the kit cell shares to the kit's pin,
# and every input and output of the kit cell is mapped. data names the
# inputs whose arcs are compared. In the cycle of benches/cycle.tcl they
# rise in this order and then fall in it, and every other input of the cell
# stays at its idle level.
return {
    th22_1 {
        title "Two-input C-element with a cross-coupled keeper"
        shares "set A & B"
        kit sky130_fd_sc_hd__and2_1
        pins {A A B B Z X}
        data {A B}
        idle {}
    }
    th22r0_1 {
        title "Two-input C-element with an active-low reset to 0"
        shares "set A & B & RESET_B"
        kit sky130_fd_sc_hd__and3_1
        pins {A A B B RESET_B C Z X}
        data {A B}
        idle {RESET_B 1}
    }
    th22r1_1 {
        title "Two-input C-element with an active-low set to 1"
        shares "set A & B | !SET_B"
        kit sky130_fd_sc_hd__a21bo_1
        pins {A A1 B A2 SET_B B1_N Z X}
        data {A B}
        idle {SET_B 1}
    }
    th23_1 {
        title "Two-of-three threshold gate"
        shares "set A & B | B & C | A & C"
        kit sky130_fd_sc_hd__maj3_1
        pins {A A B B C C Z X}
        data {A B C}
        idle {}
    }
    th33_1 {
        title "Three-input C-element with a cross-coupled keeper"
        shares "set A & B & C"
        kit sky130_fd_sc_hd__and3_1
        pins {A A B B C C Z X}
        data {A B C}
        idle {}
    }
    th22_2 {
        title "Two-input C-element of drive 2 with a cross-coupled keeper"
        shares "set A & B"
        kit sky130_fd_sc_hd__and2_2
        pins {A A B B Z X}
        data {A B}
        idle {}
    }
    th24_1 {
        title "Two-of-four threshold gate with a cross-coupled keeper"
        shares "set (A | B) & (C | D)"
        kit sky130_fd_sc_hd__o22a_1
        pins {A A1 B A2 C B1 D B2 Z X}
        data {A B C D}
        idle {}
    }
    drlatr_1 {
        title "Dual-rail half-latch with ki and ko, reset to NULL"
        shares "one rail of storage with reset"
        kit sky130_fd_sc_hd__dlrtp_1
        pins {t_d D ki GATE RESET_B RESET_B t_q Q}
        data {t_d ki}
        idle {f_d 0 RESET_B 1}
    }
}
