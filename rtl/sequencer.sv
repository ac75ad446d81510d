// Start-up and standby sequencer
module sequencer #(
    parameter int PRESET_CYCLES = 16
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        run,
    input  logic        standby,
    input  logic        skip_search,
    input  logic        skip_lms,
    input  logic        integer_mode,
    input  logic [15:0] bias_wait,
    input  logic [15:0] settle_wait,
    input  logic [15:0] servo_wait,
    input  logic [15:0] wake_wait,

    input  logic        search_done,
    input  logic        search_fail,
    input  logic        lms_done,
    input  logic        lms_fail,
    input  logic        loss,

    output logic        bias_sleep,
    output logic        vco_sleep,
    output logic        en_buf,
    output logic        en_dtc,
    output logic        div_run,
    output logic        pump,
    output logic        preset,
    output logic        search_start,
    output logic        servo_load,
    output logic        servo_enable,
    output logic        servo_fast,
    output logic        lms_load,
    output logic        lms_train,
    output logic        lms_track,
    output logic        lock_enable,
    output logic        loop_held,
    output logic        cal_fail_band,
    output logic        cal_fail_lms,
    output logic        search_skipped,
    output logic        closed,
    output logic [3:0]  state
);

    localparam logic [3:0] OFF     = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] SEARCH  = 4'd2;
    localparam logic [3:0] CLOSE   = 4'd3;
    localparam logic [3:0] SERVO   = 4'd4;
    localparam logic [3:0] LMS     = 4'd5;
    localparam logic [3:0] TRACK   = 4'd6;
    localparam logic [3:0] STANDBY = 4'd7;
    localparam logic [3:0] WAKE    = 4'd8;
    localparam logic [3:0] FAIL    = 4'd9;
    localparam logic [3:0] RESYNC  = 4'd10;

    logic [16:0] cycles;
    logic [1:0]  done_meta;
    logic [1:0]  fail_meta;
    logic        done_sync;
    logic        fail_sync;
    logic        lms_skipped;

    // Synchronise the LMS flags from the divider domain
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            done_meta <= '0;
            fail_meta <= '0;
        end else begin
            done_meta <= {done_meta[0], lms_done};
            fail_meta <= {fail_meta[0], lms_fail};
        end
    end

    assign done_sync = done_meta[1];
    assign fail_sync = fail_meta[1];

    // Take the skip bits in OFF only
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            search_skipped <= 1'b0;
            lms_skipped    <= 1'b0;
        end else if (!run || state == OFF) begin
            search_skipped <= skip_search;
            lms_skipped    <= skip_lms;
        end
    end

    assign closed = (state != OFF) && (state != BIAS) && (state != SEARCH);

    // Step through the states
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state         <= OFF;
            cycles        <= '0;
            cal_fail_band <= 1'b0;
            cal_fail_lms  <= 1'b0;
        end else if (!run) begin
            state  <= OFF;
            cycles <= '0;
        end else begin
            if (cycles != '1)
                cycles <= cycles + 1'b1;
            case (state)
                OFF: begin
                    state         <= BIAS;
                    cycles        <= '0;
                    cal_fail_band <= 1'b0;
                    cal_fail_lms  <= 1'b0;
                end

                BIAS: begin
                    if (cycles >= {1'b0, bias_wait}) begin
                        state  <= search_skipped ? CLOSE : SEARCH;
                        cycles <= '0;
                    end
                end

                SEARCH: begin
                    if (search_done) begin
                        state         <= search_fail ? FAIL : CLOSE;
                        cal_fail_band <= search_fail;
                        cycles        <= '0;
                    end
                end

                // Preset vtune with the divider held, release it, then close the loop
                CLOSE: begin
                    if (cycles >= 17'(PRESET_CYCLES + 1) + {1'b0, settle_wait}) begin
                        state  <= SERVO;
                        cycles <= '0;
                    end
                end

                SERVO: begin
                    if (cycles >= {1'b0, servo_wait}) begin
                        state  <= (integer_mode || lms_skipped) ? TRACK : LMS;
                        cycles <= '0;
                    end
                end

                LMS: begin
                    if (fail_sync) begin
                        state        <= FAIL;
                        cal_fail_lms <= 1'b1;
                    end else if (done_sync) begin
                        state <= TRACK;
                    end
                end

                TRACK: begin
                    if (fail_sync)
                        cal_fail_lms <= 1'b1;
                    if (standby) begin
                        state  <= STANDBY;
                        cycles <= '0;
                    end else if (loss) begin
                        state  <= RESYNC;
                        cycles <= '0;
                    end
                end

                // Restart the divider after a loss of lock
                // A lost or extra divider edge turns the sampler's parity over, so the sign reads
                // inverted and the servo runs away until the divider is restarted on a
                // converted reference edge.
                RESYNC: begin
                    if (cycles >= 17'd4) begin
                        state  <= TRACK;
                        cycles <= '0;
                    end
                end

                STANDBY: begin
                    if (!standby && cycles != '0) begin
                        state  <= WAKE;
                        cycles <= '0;
                    end
                end

                // Start the QVCO, wait, restart the divider, then enable the pump
                WAKE: begin
                    if (cycles >= {1'b0, wake_wait} + 17'd1) begin
                        state  <= TRACK;
                        cycles <= '0;
                    end
                end

                FAIL: ;

                default: state <= OFF;
            endcase
        end
    end

    // Decode the outputs
    always_comb begin
        bias_sleep   = 1'b0;
        vco_sleep    = 1'b0;
        en_buf       = 1'b1;
        en_dtc       = 1'b1;
        div_run      = 1'b0;
        pump         = 1'b0;
        preset       = 1'b0;
        search_start = 1'b0;
        servo_load   = 1'b0;
        servo_enable = 1'b0;
        servo_fast   = 1'b0;
        lms_load     = 1'b0;
        lms_train    = 1'b0;
        lms_track    = 1'b0;
        lock_enable  = 1'b0;
        loop_held    = 1'b0;

        case (state)
            OFF: begin
                bias_sleep = 1'b1;
                vco_sleep  = 1'b1;
                en_buf     = 1'b0;
                en_dtc     = 1'b0;
                servo_load = 1'b1;
                lms_load   = 1'b1;
            end

            // Hold the gain at its register until training
            // The LMS runs on the divider clock, which stops in OFF, so the load is held on
            // through every state in which the divider runs before training.
            BIAS: lms_load = 1'b1;

            SEARCH: begin
                search_start = 1'b1;
                lms_load     = 1'b1;
            end

            CLOSE: begin
                lms_load = 1'b1;
                preset  = (cycles <= 17'(PRESET_CYCLES));
                div_run = (cycles >= 17'(PRESET_CYCLES));
                pump    = (cycles > 17'(PRESET_CYCLES));
            end

            SERVO: begin
                lms_load     = 1'b1;
                div_run      = 1'b1;
                pump         = 1'b1;
                servo_enable = 1'b1;
                servo_fast   = 1'b1;
            end

            LMS: begin
                div_run      = 1'b1;
                pump         = 1'b1;
                servo_enable = 1'b1;
                lms_train    = 1'b1;
            end

            TRACK: begin
                div_run      = 1'b1;
                pump         = 1'b1;
                servo_enable = 1'b1;
                lms_track    = 1'b1;
                lock_enable  = 1'b1;
            end

            // Stop the pump one cycle ahead of the divider
            STANDBY: begin
                div_run   = (cycles == '0);
                vco_sleep = (cycles != '0);
                en_buf    = (cycles == '0);
                en_dtc    = (cycles == '0);
                lms_track = 1'b1;
                loop_held = 1'b1;
            end

            WAKE: begin
                div_run   = (cycles >= {1'b0, wake_wait});
                lms_track = 1'b1;
                loop_held = 1'b1;
            end

            // Stop the pump, hold the divider for two cycles, then restart it
            RESYNC: begin
                div_run   = (cycles == '0) || (cycles >= 17'd3);
                lms_track = 1'b1;
                loop_held = 1'b1;
            end

            // Stop the QVCO, drivers and converter, which would otherwise run on with vtune floating
            FAIL: begin
                vco_sleep = 1'b1;
                en_buf    = 1'b0;
                en_dtc    = 1'b0;
            end

            default: ;
        endcase
    end

endmodule : sequencer
