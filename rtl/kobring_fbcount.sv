// fb_clk edge counter: a Gray counter on fb_clk, synchronised and differenced on ref_clk.
module kobring_fbcount #(
    parameter int WIDTH = 6
) (
    input  logic       ref_clk,
    input  logic       rst_n,       // ref_clk domain, already synchronised
    input  logic       fb_clk,
    input  logic       fb_rst_n,    // raw rst_n, synchronised here into fb_clk
    output logic [2:0] edges        // fb_clk rising edges seen in the last ref_clk cycle
);

    // FB_CLK DOMAIN
    // The counter leaves reset two fb_clk edges after rst_n rises, so it is held while the ring is off.
    logic             fb_rst_sync_n;
    logic [WIDTH-1:0] fb_binary;
    logic [WIDTH-1:0] fb_gray;

    kobring_reset_sync fb_reset (
        .clk       (fb_clk),
        .rst_n     (fb_rst_n),
        .rst_sync_n(fb_rst_sync_n)
    );

    always_ff @(posedge fb_clk or negedge fb_rst_sync_n) begin
        if (!fb_rst_sync_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary + 1'b1;
            fb_gray   <= (fb_binary + 1'b1) ^ ((fb_binary + 1'b1) >> 1);
        end
    end

    // CROSSING
    // Only one Gray bit moves per fb_clk edge, so a sample caught mid-edge reads the old or the new count.
    logic [WIDTH-1:0] gray_sync;

    kobring_sync #(.WIDTH(WIDTH)) gray_sync_flops (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .d    (fb_gray),
        .q    (gray_sync)
    );

    // REF_CLK DOMAIN
    logic [WIDTH-1:0] count_now;
    logic [WIDTH-1:0] count_last;
    logic [WIDTH-1:0] step;

    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign count_now[i] = ^gray_sync[WIDTH-1:i];
    end

    assign step = count_now - count_last;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            count_last <= '0;
            edges      <= '0;
        end else begin
            count_last <= count_now;
            edges      <= (step > 7) ? 3'd7 : step[2:0];
        end
    end

endmodule
