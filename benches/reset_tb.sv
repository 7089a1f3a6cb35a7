`timescale 1ps / 1ps

module reset_tb;

    localparam int OUTPUT_BITS   = 115;
    localparam int RESET_CYCLES  = 10;
    localparam int RUN_CYCLES    = 2000;    // after release, through bias and the band search
    localparam real REF_HALF_PS  = 2000.0;  // 250 MHz
    localparam real FB_HALF_PS   = 2110.0;  // a free-running fb_clk a little slower than the reference

    logic        ref_clk   = 1'b0;
    logic        rst_n     = 1'b0;
    logic        fb_clk    = 1'b0;
    logic        win_hi    = 1'b0;
    logic        win_lo    = 1'b0;
    logic        reg_we    = 1'b0;
    logic [2:0]  reg_addr  = 3'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        pd;
    logic        preset;
    logic        cp_en;
    logic [4:0]  icp;
    logic [3:0]  band;
    logic [30:0] trim_therm;
    logic [4:0]  trim_bin;
    logic [1:0]  divsel;
    logic        locked;
    logic [31:0] reg_rdata;
    logic [31:0] status;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     samples = 0;

    kobring_ctrl dut (.*);

    assign outputs = {pd, preset, cp_en, icp, band, trim_therm, trim_bin, divsel, locked, reg_rdata, status};

    always #(REF_HALF_PS) ref_clk = ~ref_clk;
    always #(FB_HALF_PS) fb_clk = ~fb_clk;

    // SAMPLING
    // Every falling edge of ref_clk from the first one in reset; reg_addr walks all eight addresses so that
    // every register reaches reg_rdata.
    always @(negedge ref_clk) begin
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
        samples++;
        reg_addr <= reg_addr + 1'b1;
    end

    initial begin
        repeat (RESET_CYCLES) @(posedge ref_clk);
        #(REF_HALF_PS / 2) rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge ref_clk);
        @(negedge ref_clk);
        #1;
        $display("reset_report outputs=%0d samples=%0d unknown=%0d", OUTPUT_BITS, samples, $countones(unknown));
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i]) $display("reset_unknown_bit %0d", i);
        $finish;
    end

endmodule
