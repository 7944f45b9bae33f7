// Handshake testbench of the routed block: a 4-phase sender and receiver
// around ncl_pipe, which must give z0 = a0 & a1 and z1 = !(a0 | a1) for
// each DATA word, and done = 1 once both output bits hold DATA and 0 again
// only when all four output rails are NULL.
//
// The sender sends each of the four words twice, first in rising order and
// then in falling order, and in the second pass raises bit 1 a step before
// bit 0. Both ends answer after ENV_DELAY; the receiver checks each word when
// both bits hold DATA, and answers once done has followed. With SDF defined, the SDF of the
// timing step is annotated. Each line of the form "name = value" is read
// by tests/block.test.
`timescale 1ns / 1ps

module ncl_pipe_tb;
    parameter real ENV_DELAY = 0.0;
    parameter real STAGGER = 0.05;
    parameter real LIMIT = 200.0;

    reg RESET_B, ki;
    reg a0_t, a0_f, a1_t, a1_f;
    wire ko, z0_t, z0_f, z1_t, z1_f, done;

    ncl_pipe dut (
        .RESET_B(RESET_B), .a0_t(a0_t), .a0_f(a0_f), .a1_t(a1_t), .a1_f(a1_f),
        .ko(ko), .z0_t(z0_t), .z0_f(z0_f), .z1_t(z1_t), .z1_f(z1_f), .done(done), .ki(ki)
    );

`ifdef SDF
    initial $sdf_annotate(`SDF, dut);
`endif

    localparam WORDS = 8;
    reg [1:0] words [0:WORDS-1];
    integer sent, received, errors, done_words;
    real start, first_word, last_word, period, largest;

    // output bits are DATA when one rail is high; both rails high is illegal
    wire out_data = (z0_t | z0_f) & (z1_t | z1_f);
    wire out_null = !(z0_t | z0_f | z1_t | z1_f);

    initial begin
        words[0] = 2'b00; words[1] = 2'b01; words[2] = 2'b10; words[3] = 2'b11;
        words[4] = 2'b11; words[5] = 2'b10; words[6] = 2'b01; words[7] = 2'b00;
        sent = 0;
        received = 0;
        errors = 0;
        done_words = 0;
        largest = 0.0;
        {a0_t, a0_f, a1_t, a1_f} = 4'b0000;
        ki = 1'b1;
        RESET_B = 1'b0;
        #5 RESET_B = 1'b1;
        #5;
        if (ko !== 1'b1 || !out_null || done !== 1'b0) begin
            $display("error: after reset ko = %b, outputs %b%b %b%b, done = %b", ko, z0_t, z0_f, z1_t, z1_f, done);
            errors = errors + 1;
        end
    end

    // sender: DATA while ko asks for it, NULL when ko falls
    initial begin
        wait (RESET_B === 1'b1);
        #5;
        while (sent < WORDS) begin
            wait (ko === 1'b1);
            #(ENV_DELAY);
            if (sent == 0)
                start = $realtime;
            if (sent < WORDS / 2) begin
                {a0_t, a0_f, a1_t, a1_f} = {words[sent][0], !words[sent][0], words[sent][1], !words[sent][1]};
            end else begin
                {a1_t, a1_f} = {words[sent][1], !words[sent][1]};
                #(STAGGER);
                {a0_t, a0_f} = {words[sent][0], !words[sent][0]};
            end
            sent = sent + 1;
            wait (ko === 1'b0);
            #(ENV_DELAY);
            if (sent <= WORDS / 2) begin
                {a0_t, a0_f, a1_t, a1_f} = 4'b0000;
            end else begin
                {a1_t, a1_f} = 2'b00;
                #(STAGGER);
                {a0_t, a0_f} = 2'b00;
            end
        end
    end

    // receiver: checks each word, then lowers ki until the outputs are NULL
    always @(posedge out_data) begin : receive
        reg [1:0] word, expected;
        if (received >= WORDS) begin
            $display("error: word %0d out where %0d were sent", received + 1, WORDS);
            errors = errors + 1;
        end else begin
            word = words[received];
            expected = {!(word[0] | word[1]), word[0] & word[1]};
            if (z0_t & z0_f || z1_t & z1_f) begin
                $display("error: word %0d has both rails of a bit high", received);
                errors = errors + 1;
            end else if ({z1_t, z0_t} !== expected) begin
                $display("error: word %0d (a1 a0 = %b) gave z1 z0 = %b, expected %b", received, word, {z1_t, z0_t}, expected);
                errors = errors + 1;
            end
        end
        if (received == 0) begin
            first_word = $realtime;
            $display("latency_ns = %0.4f", first_word - start);
        end else begin
            period = $realtime - last_word;
            $display("period_%0d_ns = %0.4f", received, period);
            if (period > largest)
                largest = period;
        end
        last_word = $realtime;
        received = received + 1;
        wait (done === 1'b1);
        #(ENV_DELAY) ki = 1'b0;
        wait (out_null);
        wait (done === 1'b0);
        #(ENV_DELAY) ki = 1'b1;
    end

    // done rises only while both bits hold DATA, and falls only when all
    // four rails are NULL
    always @(posedge done) begin
        if (RESET_B === 1'b1) begin
            done_words = done_words + 1;
            if (!out_data) begin
                $display("error: done rose with outputs %b%b %b%b", z0_t, z0_f, z1_t, z1_f);
                errors = errors + 1;
            end
        end
    end

    always @(negedge done) begin
        if (RESET_B === 1'b1 && !out_null) begin
            $display("error: done fell with outputs %b%b %b%b", z0_t, z0_f, z1_t, z1_f);
            errors = errors + 1;
        end
    end

    // an output rail that falls while its word is held, or a word that is
    // both DATA and NULL, is a hysteresis fault of the block
    always @(negedge z0_t or negedge z0_f or negedge z1_t or negedge z1_f) begin
        if (RESET_B === 1'b1 && ki === 1'b1 && received > 0) begin
            $display("error: an output rail fell while ki asked for DATA");
            errors = errors + 1;
        end
    end

    initial begin
        #(LIMIT);
        $display("words_out = %0d", received);
        $display("done_words = %0d", done_words);
        $display("largest_period_ns = %0.4f", largest);
        $display("errors = %0d", errors);
        if (received != WORDS)
            $display("error: %0d of %0d words out within %0.1f ns", received, WORDS, LIMIT);
        $finish;
    end
endmodule
