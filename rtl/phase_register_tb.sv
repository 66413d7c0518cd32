// Self-checking testbench of phase_register, with its reset test.
`timescale 1ns / 1ps

module phase_register_tb;

    localparam realtime PERIOD = 20ns;
    localparam realtime SETTLE = 5ns;

    // Word 11 differs from word 0 in every output that can move, so a strobe under reset is loud.
    localparam int FARTHEST = 11;

    logic       strobe = 1'b0;
    logic       rst_n;
    logic [3:0] phase = 4'd0;

    // nets, so that an undriven output reads z
    wire [3:0] seg_i;
    wire [3:0] seg_q;
    wire       neg_i;
    wire       neg_q;

    phase_register dut (
        .strobe(strobe),
        .rst_n(rst_n),
        .phase(phase),
        .seg_i(seg_i),
        .seg_q(seg_q),
        .neg_i(neg_i),
        .neg_q(neg_q)
    );

    // units delivered and sign bits of each word, from the code table
    int units_i [16] = '{25, 21, 14, 5, 5, 14, 21, 25, 25, 21, 14, 5, 5, 14, 21, 25};
    int units_q [16] = '{5, 14, 21, 25, 25, 21, 14, 5, 5, 14, 21, 25, 25, 21, 14, 5};
    bit sign_i [16] = '{0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0};
    bit sign_q [16] = '{0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1};

    int checks = 0;
    int failures = 0;

    // output watch
    wire [9:0] outputs = {seg_i, seg_q, neg_i, neg_q};
    string     names [10] = '{"seg_i[3]", "seg_i[2]", "seg_i[1]", "seg_i[0]", "seg_q[3]", "seg_q[2]",
                              "seg_q[1]", "seg_q[0]", "neg_i", "neg_q"};
    int        changes [10];
    realtime   changed_at [10];

    for (genvar index = 0; index < 10; index++) begin : watch
        always @(outputs[index]) begin
            changes[index]++;
            changed_at[index] = $realtime;
        end
    end

    task automatic clear_watch();
        for (int index = 0; index < 10; index++) begin
            changes[index] = 0;
            changed_at[index] = -1.0;
        end
    endtask

    // segment weights 5, 9, 7 and 4 from seg[0] up
    function automatic int units(input logic [3:0] seg);
        units = (seg[0] ? 5 : 0) + (seg[1] ? 9 : 0) + (seg[2] ? 7 : 0) + (seg[3] ? 4 : 0);
    endfunction

    task automatic fail(input string what, input int from_word, input int to_word, input string detail);
        failures++;
        $display("FAIL %s, word %0d to word %0d: %s (seg_i %b seg_q %b neg_i %b neg_q %b at %t)",
                 what, from_word, to_word, detail, seg_i, seg_q, neg_i, neg_q, $realtime);
    endtask

    // outputs against the table; every bit must be 0 or 1
    task automatic check_word(input string what, input int from_word, input int to_word, input int word);
        checks++;
        if ((^outputs) === 1'bx) begin
            fail(what, from_word, to_word, "output unknown or floating");
        end else if (units(seg_i) != units_i[word] || units(seg_q) != units_q[word]
                     || neg_i != sign_i[word] || neg_q != sign_q[word]) begin
            fail(what, from_word, to_word, $sformatf("expected word %0d: I %0d, Q %0d units, neg_i %0d, neg_q %0d",
                 word, units_i[word], units_q[word], sign_i[word], sign_q[word]));
        end
    endtask

    task automatic check_still(input string what, input int from_word, input int to_word);
        checks++;
        for (int index = 0; index < 10; index++)
            if (changes[index] != 0)
                fail(what, from_word, to_word, {names[9 - index], " moved"});
    endtask

    // Every bit that differs between the two words must change once, at the edge.
    task automatic check_edge(input int from_word, input int to_word, input logic [9:0] previous, input realtime rise_time);
        checks++;
        for (int index = 0; index < 10; index++) begin
            if (previous[index] !== outputs[index]) begin
                if (changes[index] != 1 || changed_at[index] != rise_time)
                    fail("strobe", from_word, to_word, $sformatf("%s made %0d changes, the last at %t",
                         names[9 - index], changes[index], changed_at[index]));
            end else if (changes[index] != 0) begin
                fail("strobe", from_word, to_word, {names[9 - index], " glitched"});
            end
        end
    endtask

    // one strobe period: phase moves with strobe low, the rising edge comes half a period later
    task automatic load(input int from_word, input int to_word);
        logic [9:0] previous;
        realtime    rise_time;

        clear_watch();
        phase = to_word[3:0];
        #SETTLE;
        check_word("hold", from_word, to_word, from_word);
        check_still("hold", from_word, to_word);

        previous = outputs;
        #(PERIOD / 2 - SETTLE);
        rise_time = $realtime;
        strobe = 1'b1;
        #SETTLE;
        check_word("strobe", from_word, to_word, to_word);
        check_edge(from_word, to_word, previous, rise_time);

        #(PERIOD / 2 - SETTLE);
        strobe = 1'b0;
    endtask

    // Reset falls and rises with strobe low, and a whole strobe period passes while it is held.
    task automatic reset_from(input int from_word);
        #(PERIOD / 2);
        rst_n = 1'b0;
        #SETTLE;
        check_word("reset asserted", from_word, 0, 0);

        phase = FARTHEST;
        #(PERIOD / 2 - SETTLE);
        clear_watch();
        strobe = 1'b1;
        #SETTLE;
        check_word("strobe under reset", from_word, FARTHEST, 0);
        check_still("strobe under reset", from_word, FARTHEST);
        #(PERIOD / 2 - SETTLE);
        strobe = 1'b0;

        #(PERIOD / 2);
        clear_watch();
        rst_n = 1'b1;
        #SETTLE;
        check_word("reset released", from_word, 0, 0);
        check_still("reset released", from_word, 0);
        #(PERIOD / 2 - SETTLE);
    endtask

    int word;

    initial begin
        // power-up under reset
        // rst_n starts at x, so its fall to 0 is an edge that the register sees.
        $timeformat(-9, 1, " ns", 0);
        clear_watch();
        rst_n = 1'b0;
        #SETTLE;
        check_word("power-up reset", 0, 0, 0);
        #(PERIOD - SETTLE);
        rst_n = 1'b1;
        #PERIOD;
        word = 0;

        // every ordered pair of words, with a reset from each word
        for (int from_word = 0; from_word < 16; from_word++) begin
            for (int to_word = 0; to_word < 16; to_word++) begin
                load(word, from_word);
                load(from_word, to_word);
                word = to_word;
            end
            load(word, from_word);
            reset_from(from_word);
            word = 0;
        end

        $display("phase_register_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
