// ==============================================================================
// crest_vote_bus_tb.v  testbench of the routed block's design
// ==============================================================================

`timescale 1ns / 1ps

module crest_vote_bus_tb;

    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg  [3:0] load = 4'b0000;
    reg  [3:0] d_a = 4'b0000;
    reg  [3:0] d_b = 4'b0000;
    wire [3:0] q;
    wire [1:0] source;
    wire [3:0] held;

    crest_vote_bus dut (
        .clk(clk), .rst_n(rst_n), .load(load), .d_a(d_a), .d_b(d_b),
        .q(q), .source(source), .held(held)
    );

    always #5 clk = ~clk;

    reg [3:0] expected [0:3];
    integer   errors = 0;
    integer   checks = 0;

    // The described vote, from what the testbench drives: at each rising edge
    // a loaded bit takes its copies' value where they agree and keeps its last
    // agreed value otherwise. q takes the vote of the source in turn before the
    // edge, and held the vote of source 0 after the edge that starts its turn.
    reg [3:0] vote [0:3];
    reg [3:0] copy_a [0:3];
    reg [3:0] copy_b [0:3];
    reg [3:0] vote_q;
    reg [1:0] vote_source;
    reg [3:0] vote_held;
    integer   turn = 0;
    integer   swaps = 0;

    always @(posedge clk) begin : described
        integer k;
        if (!rst_n) begin
            turn = 0;
        end else begin
            vote_q      = vote[turn];
            vote_source = turn;
            turn        = (turn + 1) % 4;
        end
        for (k = 0; k < 4; k = k + 1) begin
            if (load[k]) begin
                // a swap: copies that disagreed take each other's values
                if (|((copy_a[k] ^ copy_b[k]) & (d_a ^ d_b) & (d_a ^ copy_a[k])))
                    swaps = swaps + 1;
                vote[k]   = (~(d_a ^ d_b) & d_a) | ((d_a ^ d_b) & vote[k]);
                copy_a[k] = d_a;
                copy_b[k] = d_b;
            end
        end
        if (rst_n && turn == 0)
            vote_held = vote[0];
    end

    task write_source(input integer slot, input [3:0] copy_a, input [3:0] copy_b);
        begin
            @(negedge clk);
            load = 4'b0001 << slot;
            d_a  = copy_a;
            d_b  = copy_b;
            @(negedge clk);
            load = 4'b0000;
        end
    endtask

    // Every source once, in the order the turn visits them
    task check_round;
        integer step;
        begin
            for (step = 0; step < 4; step = step + 1) begin
                @(negedge clk);
                checks = checks + 1;
                if (q !== expected[source]) begin
                    errors = errors + 1;
                    $display("FAIL t=%0t source %0d: q=%b, expected %b", $time, source, q, expected[source]);
                end
            end
        end
    endtask

    // The hold latches keep source 0's word from its last turn
    task check_held;
        begin
            @(negedge clk);
            checks = checks + 1;
            if (held !== expected[0]) begin
                errors = errors + 1;
                $display("FAIL t=%0t held=%b, expected %b", $time, held, expected[0]);
            end
        end
    endtask

    // Random loads on both lanes, judged every cycle 1 ns before the rising
    // edge against the described vote. The run must hold a swap.
    integer seed = 1;
    integer q_misses = 0;
    integer held_misses = 0;

    task random_loads(input integer cycles);
        integer cycle;
        begin
            swaps = 0;
            for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
                @(negedge clk);
                load = $random(seed);
                d_a  = $random(seed);
                d_b  = $random(seed);
                #4;
                checks = checks + 1;
                if (q !== vote_q || source !== vote_source) begin
                    q_misses = q_misses + 1;
                    $display("FAIL t=%0t source %0d: q=%b, the vote of source %0d is %b", $time, source, q, vote_source, vote_q);
                end
                checks = checks + 1;
                if (held !== vote_held) begin
                    held_misses = held_misses + 1;
                    $display("FAIL t=%0t held=%b, the vote of source 0 at its last turn is %b", $time, held, vote_held);
                end
            end
            $display("random loads: %0d cycles, %0d swaps, q missed in %0d, held in %0d", cycles, swaps, q_misses, held_misses);
            errors = errors + q_misses + held_misses;
            if (swaps == 0) begin
                errors = errors + 1;
                $display("FAIL the random loads hold no swap");
            end
        end
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Agreeing copies pass
        write_source(0, 4'b0101, 4'b0101);
        write_source(1, 4'b1010, 4'b1010);
        write_source(2, 4'b1100, 4'b1100);
        write_source(3, 4'b0011, 4'b0011);
        expected[0] = 4'b0101;
        expected[1] = 4'b1010;
        expected[2] = 4'b1100;
        expected[3] = 4'b0011;
        check_round;
        check_held;

        // A bit whose copies disagree keeps its last agreed value
        write_source(2, 4'b1111, 4'b1001);
        expected[2] = 4'b1101;
        check_round;

        write_source(1, 4'b0000, 4'b1111);
        check_round;

        // Agreement again
        write_source(2, 4'b1111, 4'b1111);
        write_source(1, 4'b0110, 4'b0110);
        expected[2] = 4'b1111;
        expected[1] = 4'b0110;
        check_round;

        // A new word of source 0 reaches the hold latches
        write_source(0, 4'b1001, 4'b1001);
        expected[0] = 4'b1001;
        check_round;
        check_round;
        check_held;

        random_loads(200);

        if (errors == 0)
            $display("PASS crest_vote_bus: %0d checks", checks);
        else
            $fatal(1, "crest_vote_bus: %0d of %0d checks failed", errors, checks);
        $finish;
    end

endmodule
