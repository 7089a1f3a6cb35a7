// Control logic with its ports packed into one input and one output vector for d_cosim.
module kobring_ctrl_cosim (
    input  logic [24:0] in_vec,
    output logic [31:0] out_vec
);

    logic        pd;
    logic        preset;
    logic        cp_en;
    logic [4:0]  icp;
    logic [3:0]  band;
    logic [30:0] trim_therm;
    logic [4:0]  trim_bin;
    logic [1:0]  divsel;
    logic        locked;
    logic [9:0]  trim;

    // The read port and the status fields that repeat outputs have no place in the vector.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [31:0] reg_rdata;
    logic [31:0] status;
    /* verilator lint_on UNUSEDSIGNAL */

    kobring_ctrl ctrl (
        .ref_clk   (in_vec[0]),
        .rst_n     (in_vec[1]),
        .fb_clk    (in_vec[2]),
        .win_hi    (in_vec[3]),
        .win_lo    (in_vec[4]),
        .reg_we    (in_vec[5]),
        .reg_addr  (in_vec[8:6]),
        .reg_wdata (in_vec[24:9]),
        .pd        (pd),
        .preset    (preset),
        .cp_en     (cp_en),
        .icp       (icp),
        .band      (band),
        .trim_therm(trim_therm),
        .trim_bin  (trim_bin),
        .divsel    (divsel),
        .locked    (locked),
        .reg_rdata (reg_rdata),
        .status    (status)
    );

    // TRIM CODE FROM THE DAC CONTROLS
    always_comb begin
        trim = 10'(trim_bin);
        for (int k = 0; k < 31; k++) trim = trim + (trim_therm[k] ? 10'd32 : 10'd0);
    end

    assign out_vec = {status[2:0], status[7:4], locked, divsel, trim, band, icp, cp_en, preset, pd};

endmodule
