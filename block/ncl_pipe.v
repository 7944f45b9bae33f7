// Three-stage, two-bit, dual-rail NCL pipeline of the otkeep cells.
//
// Each stage is a register of two drlatr_1 cells. A stage's acknowledge is
// the C-element of its two ko outputs, 1 when both bits are NULL. The
// block's own ko joins the first register's two ko outputs with the second
// stage's acknowledge in a 3-input C-element, so that the sender is asked
// for DATA only when the first two stages are NULL. The second completion
// drives three pins, both ki of the first register and c1, and is the
// C-element of drive 2. Between
// the first and second register, bit 0 becomes a0 & a1 and bit 1 becomes
// a0 | a1. The false rail of the AND and the true rail of the OR are 2-of-3
// gates whose third input is the OR of the other rails, so that each fires
// only when both input bits hold DATA. Bit 1 crosses to the third register
// with its rails swapped, so the block gives z0 = a0 & a1 and
// z1 = !(a0 | a1).
//
// done, a 2-of-4 gate of the four output rails, is 1 once both output bits
// hold DATA and 0 again only when all four rails are NULL: the completion
// that a receiver of the outputs waits for.
//
// RESET_B clears every register to NULL, the NULL-going rail of the OR to 0
// and the last completion to 1, which asks the second register for DATA.

module ncl_pipe (
    input  wire RESET_B,
    input  wire a0_t,
    input  wire a0_f,
    input  wire a1_t,
    input  wire a1_f,
    output wire ko,
    output wire z0_t,
    output wire z0_f,
    output wire z1_t,
    output wire z1_f,
    output wire done,
    input  wire ki
);

    wire q0_t, q0_f, q1_t, q1_f, r1_ko0, r1_ko1;
    wire p_t, p_f, s_t, s_f, q_any_t, q_any_f;
    wire b0_t, b0_f, b1_t, b1_f, r2_ko0, r2_ko1;
    wire r3_ko0, r3_ko1;
    wire k2, k3;

    // first register and its completion
    drlatr_1 r1_0 (.t_d(a0_t), .f_d(a0_f), .ki(k2), .RESET_B(RESET_B), .t_q(q0_t), .f_q(q0_f), .ko(r1_ko0));
    drlatr_1 r1_1 (.t_d(a1_t), .f_d(a1_f), .ki(k2), .RESET_B(RESET_B), .t_q(q1_t), .f_q(q1_f), .ko(r1_ko1));
    th33_1 c1 (.A(r1_ko0), .B(r1_ko1), .C(k2), .Z(ko));

    // p = q0 & q1
    sky130_fd_sc_hd__or2_1 any_t (.A(q0_t), .B(q1_t), .X(q_any_t));
    th22_1 and_t (.A(q0_t), .B(q1_t), .Z(p_t));
    th23_1 and_f (.A(q0_f), .B(q1_f), .C(q_any_t), .Z(p_f));

    // s = q0 | q1
    sky130_fd_sc_hd__or2_1 any_f (.A(q0_f), .B(q1_f), .X(q_any_f));
    th23_1 or_t (.A(q0_t), .B(q1_t), .C(q_any_f), .Z(s_t));
    th22r0_1 or_f (.A(q0_f), .B(q1_f), .RESET_B(RESET_B), .Z(s_f));

    // second register and its completion
    drlatr_1 r2_0 (.t_d(p_t), .f_d(p_f), .ki(k3), .RESET_B(RESET_B), .t_q(b0_t), .f_q(b0_f), .ko(r2_ko0));
    drlatr_1 r2_1 (.t_d(s_t), .f_d(s_f), .ki(k3), .RESET_B(RESET_B), .t_q(b1_t), .f_q(b1_f), .ko(r2_ko1));
    th22_2 c2 (.A(r2_ko0), .B(r2_ko1), .Z(k2));

    // third register, bit 1 inverted by its rails
    drlatr_1 r3_0 (.t_d(b0_t), .f_d(b0_f), .ki(ki), .RESET_B(RESET_B), .t_q(z0_t), .f_q(z0_f), .ko(r3_ko0));
    drlatr_1 r3_1 (.t_d(b1_f), .f_d(b1_t), .ki(ki), .RESET_B(RESET_B), .t_q(z1_t), .f_q(z1_f), .ko(r3_ko1));
    th22r1_1 c3 (.A(r3_ko0), .B(r3_ko1), .SET_B(RESET_B), .Z(k3));

    // completion of the outputs for the receiver
    th24_1 d3 (.A(z0_t), .B(z0_f), .C(z1_t), .D(z1_f), .Z(done));

endmodule
