// Start-up sequencer with the band search.
module kobring_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       restart,       // divsel changed, so the reset step runs again
    input  logic       auto_restart,
    input  logic       band_override,
    input  logic       trim_override,
    input  logic [9:0] trim,          // code in use
    input  logic [2:0] edges,         // fb_clk edges in the last reference cycle
    input  logic       detector_locked,
    input  logic       lol,
    output logic [2:0] state,
    output logic       arm,           // runs the lock detector
    output logic [3:0] band,
    output logic       trim_load,
    output logic [9:0] trim_load_code,
    output logic       cal_fail,
    output logic       timeout,
    output logic [7:0] last_count
);

    typedef enum logic [2:0] {
        RESET   = 3'd0,
        BIAS    = 3'd1,
        SEARCH  = 3'd2,
        ACQUIRE = 3'd3,
        TRACK   = 3'd4
    } state_t;

    typedef enum logic [1:0] {
        CLIMB,      // W = 32 count of each band from band 0 up
        UPPER,      // W = 128 recount of the band that ended the climb
        LOWER       // W = 128 recount of the band below it
    } step_t;

    localparam int BIAS_CYCLES    = 128;
    localparam int SETTLE_CYCLES  = 4;
    localparam int SHORT_WINDOW   = 32;
    localparam int LONG_WINDOW    = 128;
    localparam int TIMEOUT_CYCLES = 1000;
    localparam logic [9:0] TRIM_MID  = 10'd512;
    localparam logic [9:0] TRIM_TOP  = 10'd1023;
    localparam logic [9:0] TRIM_STEP = 10'd32;

    state_t     current;
    step_t      step;
    logic       settling;
    logic [6:0] timer;
    logic [8:0] count;
    logic [8:0] count_final;
    logic [8:0] below_count;    // W = 32 count of the band below
    logic       below_rose;     // the band below counted more than its own lower neighbour
    logic [8:0] upper_count;
    logic [8:0] upper_short;    // W = 32 count of the band that ended the climb
    logic       lower_allowed;
    logic [9:0] wait_cycles;
    logic       window_end;
    logic [10:0] trim_raised;

    assign state = current;
    assign arm   = (current == ACQUIRE) || (current == TRACK);

    // WINDOW COUNT
    assign count_final = (10'(count) + 10'(edges) > 10'd511) ? 9'd511 : count + 9'(edges);
    assign window_end  = !settling && (timer == 7'((step == CLIMB ? SHORT_WINDOW : LONG_WINDOW) - 1));
    assign trim_raised = 11'(trim) + 11'(TRIM_STEP);

    // DISTANCE TO THE LONG TARGET
    function automatic logic [8:0] distance(input logic [8:0] value);
        return (value >= 9'(LONG_WINDOW)) ? value - 9'(LONG_WINDOW) : 9'(LONG_WINDOW) - value;
    endfunction

    // SEARCH FROM BAND 0
    task automatic begin_search();
        step        <= CLIMB;
        settling    <= 1'b1;
        timer       <= '0;
        band        <= '0;
        below_count <= '0;
        below_rose  <= 1'b0;
    endtask

    task automatic begin_acquire();
        current     <= ACQUIRE;
        wait_cycles <= '0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current        <= RESET;
            step           <= CLIMB;
            settling       <= 1'b1;
            timer          <= '0;
            count          <= '0;
            below_count    <= '0;
            below_rose     <= 1'b0;
            upper_count    <= '0;
            upper_short    <= '0;
            lower_allowed  <= 1'b0;
            band           <= '0;
            trim_load      <= 1'b1;
            trim_load_code <= TRIM_MID;
            cal_fail       <= 1'b0;
            timeout        <= 1'b0;
            last_count     <= '0;
            wait_cycles    <= '0;
        end else begin
            trim_load <= 1'b0;

            if (!start || restart) begin
                current        <= RESET;
                band           <= '0;
                trim_load      <= 1'b1;
                trim_load_code <= TRIM_MID;
            end else begin
                case (current)

                    // RESET STEP
                    RESET: begin
                        current  <= BIAS;
                        timer    <= '0;
                        cal_fail <= 1'b0;
                        timeout  <= 1'b0;
                    end

                    // BIAS
                    BIAS: begin
                        timer <= timer + 1'b1;
                        if (timer == 7'(BIAS_CYCLES - 1)) begin
                            begin_search();
                            if (band_override) begin_acquire();
                            else current <= SEARCH;
                        end
                    end

                    // BAND SEARCH
                    SEARCH: begin
                        if (band_override) begin
                            begin_acquire();
                        end else if (settling) begin
                            timer <= timer + 1'b1;
                            if (timer == 7'(SETTLE_CYCLES - 1)) begin
                                settling <= 1'b0;
                                timer    <= '0;
                                count    <= '0;
                            end
                        end else if (!window_end) begin
                            timer <= timer + 1'b1;
                            count <= count_final;
                        end else begin
                            settling <= 1'b1;
                            timer    <= '0;
                            case (step)
                                CLIMB: begin
                                    last_count <= (count_final > 9'd255) ? 8'd255 : count_final[7:0];
                                    // A flat count is a free-running divider, so a band ends the climb
                                    // only if it reaches the target and counts more than the band below.
                                    if (band != 0 && count_final >= 9'(SHORT_WINDOW) && count_final > below_count) begin
                                        step          <= UPPER;
                                        upper_short   <= count_final;
                                        // Band 0 has no band below it to show a rise, so the W = 128 rise
                                        // over it alone decides whether it may be kept.
                                        lower_allowed <= band == 4'd1 ||
                                                         (below_rose && below_count < 9'(SHORT_WINDOW));
                                    end else if (band != 4'd15) begin
                                        below_rose  <= band != 0 && count_final > below_count;
                                        below_count <= count_final;
                                        band        <= band + 1'b1;
                                    end else if (!trim_override && trim != TRIM_TOP) begin
                                        trim_load      <= 1'b1;
                                        trim_load_code <= (trim_raised > 11'(TRIM_TOP)) ? TRIM_TOP : trim_raised[9:0];
                                    end else begin
                                        cal_fail    <= 1'b1;
                                        begin_acquire();
                                    end
                                end
                                UPPER: begin
                                    upper_count <= count_final;
                                    step        <= LOWER;
                                    band        <= band - 1'b1;
                                end
                                default: begin
                                    // A W = 32 count is good to one count, so a free-running divider can read
                                    // as a rise of one. The climb ends only on a rise of two or more at W = 128.
                                    if (upper_count < count_final + 9'd2 && band != 4'd14) begin
                                        step        <= CLIMB;
                                        band        <= band + 4'd2;
                                        below_count <= upper_short;
                                        below_rose  <= 1'b0;
                                    end else begin
                                        if (!lower_allowed || distance(count_final) >= distance(upper_count))
                                            band <= band + 1'b1;
                                        begin_acquire();
                                    end
                                end
                            endcase
                        end
                    end

                    // ACQUIRE AND TRACK
                    ACQUIRE: begin
                        // Without auto_restart a loop that lost lock is not called locked again until lol
                        // is cleared, because a ring slightly off slips less often than the lock count.
                        if (detector_locked && !(lol && !auto_restart)) begin
                            current <= TRACK;
                        end else if (!timeout) begin
                            wait_cycles <= wait_cycles + 1'b1;
                            if (wait_cycles == 10'(TIMEOUT_CYCLES - 1)) timeout <= 1'b1;
                        end
                    end

                    TRACK: begin
                        if (!detector_locked) begin
                            if (auto_restart) begin
                                begin_search();
                                current        <= SEARCH;
                                trim_load      <= 1'b1;
                                trim_load_code <= TRIM_MID;
                                cal_fail       <= 1'b0;
                                timeout        <= 1'b0;
                            end else begin
                                begin_acquire();
                            end
                        end
                    end

                    default: current <= RESET;
                endcase
            end
        end
    end

endmodule
