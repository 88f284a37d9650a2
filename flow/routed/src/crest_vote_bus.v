// ==============================================================================
// crest_vote_bus.v  voted sources on a shared three-state bus
// ==============================================================================

module crest_vote_bus (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] load,
    input  wire [3:0] d_a,
    input  wire [3:0] d_b,
    output reg  [3:0] q,
    output reg  [1:0] source,
    output wire [3:0] held
);

    // Copies of each source word
    reg [15:0] copy_a;
    reg [15:0] copy_b;

    always @(posedge clk) begin : copies
        integer k;
        for (k = 0; k < 4; k = k + 1) begin
            if (load[k]) begin
                copy_a[4*k +: 4] <= d_a;
                copy_b[4*k +: 4] <= d_b;
            end
        end
    end

    // One-hot turn of the sources
    reg [3:0] turn;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            turn <= 4'b0001;
        else
            turn <= {turn[2:0], turn[3]};
    end

    // Vote
    wire [15:0] agreed;
    wire [3:0]  bus;

    genvar slot;
    generate
        for (slot = 0; slot < 16; slot = slot + 1) begin : vote
            (* keep *)
            crt_ce2_x1 element (
                .A(copy_a[slot]),
                .B(copy_b[slot]),
                .Y(agreed[slot])
            );
        end
    endgenerate

    // Drive
    (* keep *)
    crest_vote_bus_drive drive (
        .agreed(agreed),
        .turn(turn),
        .bus(bus)
    );

    // Capture
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q      <= 4'b0000;
            source <= 2'd0;
        end else begin
            q      <= bus;
            source <= {turn[3] | turn[2], turn[3] | turn[1]};
        end
    end

    // Hold of source 0's agreed word, open while both rails are high in its
    // turn. Each rail has a register of its own, rail 1 on the falling clock
    // edge and rail 2 with its own reset, so that synthesis keeps them apart,
    // the clock tree never reaches the latches and no net to their kept pins
    // needs a buffer.
    reg rail_1;
    reg rail_2;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            rail_1 <= 1'b0;
        else
            rail_1 <= turn[0];
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rail_2 <= 1'b0;
        else
            rail_2 <= turn[3];
    end

    genvar place;
    generate
        for (place = 0; place < 4; place = place + 1) begin : hold
            (* keep *)
            crt_tnul_x1 latch (
                .D(agreed[place]),
                .GATE1(rail_1),
                .GATE2(rail_2),
                .Q(held[place])
            );
        end
    endgenerate

endmodule
