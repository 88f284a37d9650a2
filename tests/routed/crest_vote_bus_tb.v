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

        if (errors == 0)
            $display("PASS crest_vote_bus: %0d checks", checks);
        else
            $fatal(1, "crest_vote_bus: %0d of %0d checks failed", errors, checks);
        $finish;
    end

endmodule
