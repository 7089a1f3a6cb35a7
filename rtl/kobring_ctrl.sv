// Control logic of the clock generator, on ref_clk except the fb_clk counter.
module kobring_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic        win_hi,
    input  logic        win_lo,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic        pd,
    output logic        preset,
    output logic        cp_en,
    output logic [4:0]  icp,
    output logic [3:0]  band,
    output logic [30:0] trim_therm,
    output logic [4:0]  trim_bin,
    output logic [1:0]  divsel,
    output logic        locked,
    output logic [31:0] reg_rdata,
    output logic [31:0] status
);

    localparam logic [2:0] STATE_RESET   = 3'd0;
    localparam logic [2:0] STATE_ACQUIRE = 3'd3;
    localparam logic [2:0] STATE_TRACK   = 3'd4;

    logic        rst_sync_n;
    logic [1:0]  mode;
    logic        start;
    logic        auto_restart;
    logic        track_en;
    logic [4:0]  icp_code;
    logic        icp_override;
    logic [3:0]  band_code;
    logic        band_override;
    logic [9:0]  trim_code;
    logic        trim_override;
    logic [1:0]  dwell;
    logic [2:0]  state;
    logic        arm;
    logic [3:0]  band_search;
    logic        trim_load;
    logic [9:0]  trim_load_code;
    logic        cal_fail;
    logic        timeout;
    logic [7:0]  last_count;
    logic [2:0]  edges;
    logic        detector_locked;
    logic        lost;
    logic        lol;
    logic [9:0]  trim_tracked;
    logic        trim_limit_step;
    logic        trim_limit;
    logic        win_hi_sync;
    logic        win_lo_sync;
    logic [9:0]  trim;
    logic [1:0]  divsel_last;

    // RESET
    kobring_reset_sync ref_reset (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_sync_n)
    );

    // REGISTERS
    kobring_regs registers (
        .clk          (ref_clk),
        .rst_n        (rst_sync_n),
        .we           (reg_we),
        .addr         (reg_addr),
        .wdata        (reg_wdata),
        .rdata        (reg_rdata),
        .mode         (mode),
        .start        (start),
        .auto_restart (auto_restart),
        .track_en     (track_en),
        .icp_code     (icp_code),
        .icp_override (icp_override),
        .band_code    (band_code),
        .band_override(band_override),
        .trim_code    (trim_code),
        .trim_override(trim_override),
        .dwell        (dwell),
        .state        (state),
        .locked       (locked),
        .lost         (lost),
        .lol          (lol),
        .cal_fail     (cal_fail),
        .trim_limit   (trim_limit),
        .timeout      (timeout),
        .band         (band),
        .trim         (trim),
        .last_count   (last_count),
        .status       (status)
    );

    // FEEDBACK COUNT AND COMPARATORS
    kobring_fbcount feedback (
        .ref_clk (ref_clk),
        .rst_n   (rst_sync_n),
        .fb_clk  (fb_clk),
        .fb_rst_n(rst_n),
        .edges   (edges)
    );

    kobring_sync #(.WIDTH(2)) window (
        .clk  (ref_clk),
        .rst_n(rst_sync_n),
        .d    ({win_hi, win_lo}),
        .q    ({win_hi_sync, win_lo_sync})
    );

    // SEQUENCER
    kobring_seq sequencer (
        .clk            (ref_clk),
        .rst_n          (rst_sync_n),
        .start          (start),
        .restart        (divsel != divsel_last),
        .auto_restart   (auto_restart),
        .band_override  (band_override),
        .trim_override  (trim_override),
        .trim           (trim_tracked),
        .edges          (edges),
        .detector_locked(detector_locked),
        .lol            (lol),
        .state          (state),
        .arm            (arm),
        .band           (band_search),
        .trim_load      (trim_load),
        .trim_load_code (trim_load_code),
        .cal_fail       (cal_fail),
        .timeout        (timeout),
        .last_count     (last_count)
    );

    // LOCK DETECTOR
    kobring_lockdet detector (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .arm   (arm),
        .edges (edges),
        .locked(detector_locked),
        .lost  (lost)
    );

    assign locked = detector_locked && (state == STATE_TRACK);

    // DRIFT TRACKER
    kobring_tracker tracker (
        .clk      (ref_clk),
        .rst_n    (rst_sync_n),
        .load     (trim_load),
        .load_code(trim_load_code),
        .enable   (locked && track_en && !trim_override),
        .win_hi   (win_hi_sync),
        .win_lo   (win_lo_sync),
        .dwell    (dwell),
        .code     (trim_tracked),
        .at_limit (trim_limit_step)
    );

    // MODE CHANGE
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) divsel_last <= 2'd2;
        else divsel_last <= divsel;
    end

    // trim_limit stays set until the next start-up
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) trim_limit <= 1'b0;
        else if (state == STATE_RESET) trim_limit <= 1'b0;
        else if (trim_limit_step) trim_limit <= 1'b1;
    end

    // ANALOG CONTROLS
    assign pd     = (state == STATE_RESET);
    assign preset = (state != STATE_ACQUIRE) && (state != STATE_TRACK);
    assign cp_en  = !preset;
    assign band   = (state == STATE_RESET) ? 4'd0 : band_override ? band_code : band_search;
    assign trim   = (state != STATE_RESET && trim_override) ? trim_code : trim_tracked;
    assign divsel = (mode == 2'd3) ? 2'd2 : mode;

    always_comb begin
        if (icp_override) icp = icp_code;
        else case (divsel)
            2'd0:    icp = 5'd16;
            2'd1:    icp = 5'd18;
            default: icp = 5'd20;
        endcase
    end

    for (genvar k = 0; k < 31; k++) begin : thermometer
        assign trim_therm[k] = 5'(k) < trim[9:5];
    end

    assign trim_bin = trim[4:0];

endmodule
