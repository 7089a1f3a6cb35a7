// Drift tracker and trim code register.
module kobring_tracker (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,        // sequencer sets the code
    input  logic [9:0] load_code,
    input  logic       enable,      // locked, tracking on and no trim override
    input  logic       win_hi,      // synchronised
    input  logic       win_lo,      // synchronised
    input  logic [1:0] dwell,       // 8, 16, 32 or 64 reference cycles
    output logic [9:0] code,
    output logic       at_limit     // one-cycle pulse when a step is asked at code 0 or 1023
);

    localparam logic [9:0] CODE_MID = 10'd512;
    localparam logic [9:0] CODE_TOP = 10'd1023;

    // After each step the window is ignored for SETTLE cycles and the dwell then starts again. A step moves
    // vctrl only through the loop, and a tracker that stepped every dwell ran ahead of the filter's R C1 tail
    // and overshot. 28 cycles held lock in every ramp of the model, where 40 and 44 did not at ff.
    localparam logic [5:0] SETTLE   = 6'd28;

    logic [5:0] held;
    logic [5:0] dwell_last;
    logic [5:0] settle;     // cycles left before the window counts again
    logic       raise;
    logic       lower;
    logic       raising;    // direction of the dwell being counted

    assign dwell_last = 6'((8 << dwell) - 1);
    assign raise      = enable && win_hi && !win_lo;
    assign lower      = enable && win_lo && !win_hi;

    // A high vctrl means the ring is slow, and a higher code speeds it up.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= CODE_MID;
            held     <= '0;
            settle   <= '0;
            raising  <= 1'b0;
            at_limit <= 1'b0;
        end else begin
            at_limit <= 1'b0;
            if (load) begin
                code   <= load_code;
                held   <= '0;
                settle <= '0;
            end else if (settle != 0) begin
                settle <= settle - 1'b1;
                held   <= '0;
            end else if (raise || lower) begin
                raising <= raise;
                if (held != 0 && raising != raise) begin
                    held <= 6'd1;
                end else if (held != dwell_last) begin
                    held <= held + 1'b1;
                end else begin
                    held   <= '0;
                    settle <= SETTLE;
                    if (raise && code != CODE_TOP) code <= code + 1'b1;
                    else if (lower && code != '0) code <= code - 1'b1;
                    else at_limit <= 1'b1;
                end
            end else begin
                held <= '0;
            end
        end
    end

endmodule
