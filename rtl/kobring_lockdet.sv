// Lock and loss-of-lock detector on the running difference of reference cycles and fb_clk edges.
module kobring_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       arm,         // acquire or track; low clears the detector
    input  logic [2:0] edges,       // fb_clk edges in the last reference cycle
    output logic       locked,
    output logic       lost         // the difference leaves its band while locked; locked falls on this edge
);

    localparam int LOCK_CYCLES = 256;

    // The difference is kept relative to the value at which the current count began. Before lock it is
    // cleared whenever it leaves +-1, and at lock it is cleared again, so that a slip inside the count
    // does not narrow the band. Once locked it is kept, and lock is lost only when it stays outside +-1
    // of its value at lock for two cycles: a count misread at one sample is made good at the next, while
    // a slip stays.
    logic signed [2:0] offset;
    logic signed [4:0] offset_next;
    logic [8:0]        stable;
    logic              in_band;
    logic              outside;     // the last cycle was outside +-1 while locked

    assign offset_next = 5'(offset) + 5'sd1 - $signed({2'b00, edges});
    assign in_band     = (offset_next >= -5'sd1) && (offset_next <= 5'sd1);

    assign lost = arm && locked && !in_band && outside;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset  <= '0;
            stable  <= '0;
            locked  <= 1'b0;
            outside <= 1'b0;
        end else begin
            outside <= 1'b0;
            if (!arm || lost) begin
                offset <= '0;
                stable <= '0;
                locked <= 1'b0;
            end else if (locked) begin
                offset  <= (offset_next > 5'sd2) ? 3'sd2 : (offset_next < -5'sd2) ? -3'sd2 : offset_next[2:0];
                outside <= !in_band;
            end else if (!in_band) begin
                offset <= '0;
                stable <= '0;
            end else begin
                if (stable == 9'(LOCK_CYCLES - 1)) begin
                    offset <= '0;
                    locked <= 1'b1;
                end else begin
                    offset <= offset_next[2:0];
                    stable <= stable + 1'b1;
                end
            end
        end
    end

endmodule
