// Register block: control registers, sticky status bits and the read port.
module kobring_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [2:0]  addr,
    // No register has a field above bit 10, so wdata[15:11] are never read.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] rdata,

    // fields
    output logic [1:0]  mode,
    output logic        start,
    output logic        auto_restart,
    output logic        track_en,
    output logic [4:0]  icp_code,
    output logic        icp_override,
    output logic [3:0]  band_code,
    output logic        band_override,
    output logic [9:0]  trim_code,
    output logic        trim_override,
    output logic [1:0]  dwell,

    // status
    input  logic [2:0]  state,
    input  logic        locked,
    input  logic        lost,         // pulse, sets lol
    output logic        lol,          // sticky, cleared at the reset step or by a write
    input  logic        cal_fail,
    input  logic        trim_limit,
    input  logic        timeout,
    input  logic [3:0]  band,
    input  logic [9:0]  trim,
    input  logic [7:0]  last_count,
    output logic [31:0] status
);

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_PUMP   = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_TRIM   = 3'd3;
    localparam logic [2:0] ADDR_TRACK  = 3'd4;
    localparam logic [2:0] ADDR_STATUS = 3'd5;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode          <= 2'd2;
            start         <= 1'b1;
            auto_restart  <= 1'b0;
            track_en      <= 1'b1;
            icp_code      <= 5'd20;
            icp_override  <= 1'b0;
            band_code     <= 4'd0;
            band_override <= 1'b0;
            trim_code     <= 10'd512;
            trim_override <= 1'b0;
            dwell         <= 2'd1;
        end else if (we) begin
            case (addr)
                ADDR_CTRL: begin
                    mode         <= wdata[1:0];
                    start        <= wdata[2];
                    auto_restart <= wdata[3];
                    track_en     <= wdata[4];
                end
                ADDR_PUMP: begin
                    icp_code     <= wdata[4:0];
                    icp_override <= wdata[5];
                end
                ADDR_BAND: begin
                    band_code     <= wdata[3:0];
                    band_override <= wdata[4];
                end
                ADDR_TRIM: begin
                    trim_code     <= wdata[9:0];
                    trim_override <= wdata[10];
                end
                ADDR_TRACK: dwell <= wdata[1:0];
                default: ;
            endcase
        end
    end

    // STICKY LOSS OF LOCK
    // A loss of lock in the same cycle as the clearing write wins, so no event is dropped.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) lol <= 1'b0;
        else if (lost) lol <= 1'b1;
        else if (state == 3'd0) lol <= 1'b0;
        else if (we && addr == ADDR_STATUS && wdata[4]) lol <= 1'b0;
    end

    // READS
    assign status = {2'b00, last_count, trim, band, timeout, trim_limit, cal_fail, lol, locked, state};

    always_comb begin
        case (addr)
            ADDR_CTRL:   rdata = {27'd0, track_en, auto_restart, start, mode};
            ADDR_PUMP:   rdata = {26'd0, icp_override, icp_code};
            ADDR_BAND:   rdata = {27'd0, band_override, band_code};
            ADDR_TRIM:   rdata = {21'd0, trim_override, trim_code};
            ADDR_TRACK:  rdata = {30'd0, dwell};
            ADDR_STATUS: rdata = status;
            default:     rdata = '0;
        endcase
    end

endmodule
