// DTC gain LMS
module dtc_lms #(
    parameter int STUCK_UPDATES = 32
) (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        load,
    input  logic        train,
    input  logic        track,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic [9:0]  gain_init,
    input  logic [7:0]  step_coarse,
    input  logic [7:0]  step_fine,
    input  logic [15:0] train_cycles,
    input  logic        q,
    input  logic        unpaired,
    output logic [4:0]  nint_used,
    output logic [23:0] frac_used,
    output logic [9:0]  gain,
    output logic        done,
    output logic        fail
);

    localparam logic [13:0] GAIN_MAX   = 14'h3fff;
    localparam logic [23:0] SIXTEENTH  = 24'h100000;
    localparam logic [23:0] NEAR       = 24'h040000;
    localparam int          STUCK_BITS = $clog2(STUCK_UPDATES + 1);

    typedef enum logic [1:0] {
        WAIT,
        TRAIN,
        SCALE,
        TRACK
    } state_t;

    state_t                state;
    logic [4:0]            nint_kept;
    logic [23:0]           frac_kept;
    logic [1:0]            load_meta;
    logic [1:0]            train_meta;
    logic [1:0]            track_meta;
    logic                  load_sync;
    logic                  train_sync;
    logic                  track_sync;
    logic [13:0]           gain_fine;
    logic [23:0]           residue;
    logic                  carry;
    logic                  half_code;
    logic                  carry_code;
    logic                  half_pair;
    logic                  carry_pair;
    logic [15:0]           cycles;
    logic [STUCK_BITS-1:0] stuck;
    logic                  stuck_low;
    logic [2:0]            divide_step;
    logic [28:0]           remainder;
    logic [5:0]            quotient;
    logic                  quotient_bit;
    logic [28:0]           n_target;
    logic [29:0]           trial;
    logic [24:0]           sum;
    logic [23:0]           frac_train;
    logic                  near_integer;
    logic                  wrapped;
    logic                  wrapping;
    logic                  update;
    logic                  lower;
    logic [15:0]           gear_cycles;
    logic [2:0]            gear;
    logic [11:0]           geared;
    logic [11:0]           step;
    logic [14:0]           raised;
    logic [14:0]           lowered;

    // Synchronise the controls from the reference domain
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            load_meta  <= '0;
            train_meta <= '0;
            track_meta <= '0;
        end else begin
            load_meta  <= {load_meta[0], load};
            train_meta <= {train_meta[0], train};
            track_meta <= {track_meta[0], track};
        end
    end

    assign load_sync  = load_meta[1];
    assign train_sync = train_meta[1];
    assign track_sync = track_meta[1];

    // Train a sixteenth away, towards one half
    assign frac_train = frac[23] ? frac - SIXTEENTH : frac + SIXTEENTH;

    // Mirror the accumulator
    // The residue runs two divisions ahead of the sampler's sign, so its top bit and carry are
    // delayed twice to pair r(k) with q(k), which arrives before divider edge k + 1. The mirror
    // shares the accumulator's clock, reset and frac_used, so the two never part.
    assign sum = {1'b0, residue} + {1'b0, frac_used};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            residue      <= '0;
            carry        <= 1'b0;
            half_code    <= 1'b0;
            carry_code   <= 1'b0;
            half_pair    <= 1'b0;
            carry_pair   <= 1'b0;
        end else begin
            residue      <= sum[23:0];
            carry        <= sum[24];
            half_code    <= residue[23];
            carry_code   <= carry;
            half_pair    <= half_code;
            carry_pair   <= carry_code;
        end
    end

    // Pick the update cycles
    // A gain error shows most at the two ends of r, just before and just after a wrap, with
    // opposite signs there. An offset that reads the same in both, such as the servo's residue
    // or the loop's swing after N moves to the training fraction, turns the two updates in
    // opposite directions and cancels. Near r = 1/2 a gain error hardly shows. Near an integer
    // the residue creeps, and the loop follows the error pattern except where r wraps, so only
    // the cycle after a wrap is taken there.
    assign near_integer = (frac_used < NEAR) || (frac_used > (24'hffffff - NEAR + 1'b1));
    assign wrapped      = frac_used[23] ? !carry_pair : carry_pair;
    assign wrapping     = frac_used[23] ? !carry_code : carry_code;
    assign update       = (frac_used != 24'd0) && (near_integer ? wrapped : (wrapped || wrapping));

    // Lower the gain when q reads early below one half, or late above it
    assign lower = (half_pair == !q);

    // Halve the step every eighth of the training, down to the fine step
    assign geared  = {step_coarse, 4'd0} >> gear;
    assign step    = (state == TRAIN && geared > {4'd0, step_fine}) ? geared : {4'd0, step_fine};
    assign raised  = {1'b0, gain_fine} + {3'd0, step};
    assign lowered = {1'b0, gain_fine} - {3'd0, step};

    // Scale the gain by the ratio of the two N
    // The two N differ by exactly a sixteenth, so the correction is gain x 2^20 / (N x 2^24).
    // It is below 2^7, so restoring division starts from the numerator shifted right by seven
    // and takes seven steps.
    assign n_target     = {nint, frac};
    assign trial        = {remainder, 1'b0};
    assign quotient_bit = (trial >= {1'b0, n_target});

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            state       <= WAIT;
            gain_fine   <= {10'd521, 4'd0};
            nint_kept   <= 5'd24;
            frac_kept   <= '0;
            cycles      <= '0;
            gear_cycles <= '0;
            gear        <= '0;
            stuck       <= '0;
            stuck_low   <= 1'b0;
            divide_step <= '0;
            remainder   <= '0;
            quotient    <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    nint_kept <= nint;
                    frac_kept <= frac;
                    done      <= 1'b0;
                    if (load_sync) begin
                        gain_fine <= {gain_init, 4'd0};
                        fail      <= 1'b0;
                        stuck     <= '0;
                    end
                    if (train_sync && frac != 24'd0) begin
                        state       <= TRAIN;
                        frac_kept   <= frac_train;
                        cycles      <= '0;
                        gear_cycles <= '0;
                        gear        <= '0;
                    end else if (track_sync) begin
                        state <= TRACK;
                    end
                end

                // Stop at a failure with the gain left at zero or full scale
                // Leave when the sequencer drops train, so that a failed training waits for
                // the next load instead of holding the fail flag until reset.
                TRAIN: begin
                    if (!train_sync)
                        state <= WAIT;
                    cycles <= cycles + 1'b1;
                    if (gear_cycles >= {3'd0, train_cycles[15:3]}) begin
                        gear_cycles <= '0;
                        if (gear != 3'd7)
                            gear <= gear + 1'b1;
                    end else begin
                        gear_cycles <= gear_cycles + 1'b1;
                    end
                    if (cycles == train_cycles && !fail) begin
                        state       <= SCALE;
                        divide_step <= '0;
                        remainder   <= {2'd0, gain_fine, 13'd0};
                        quotient    <= '0;
                    end
                end

                SCALE: begin
                    if (quotient_bit)
                        remainder <= 29'(trial - {1'b0, n_target});
                    else
                        remainder <= trial[28:0];
                    quotient    <= {quotient[4:0], quotient_bit};
                    divide_step <= divide_step + 1'b1;
                    if (divide_step == 3'd6) begin
                        state     <= TRACK;
                        frac_kept <= frac;
                        done      <= 1'b1;
                        if (frac[23])
                            gain_fine <= gain_fine - {7'd0, quotient, quotient_bit};
                        else
                            gain_fine <= gain_fine + {7'd0, quotient, quotient_bit};
                    end
                end

                TRACK: begin
                    if (!track_sync && !train_sync)
                        state <= WAIT;
                end

                default: state <= WAIT;
            endcase

            // Update the gain
            // Updates that push the gain beyond zero or full scale are counted in a row, and a
            // push the other way starts the count again.
            if ((state == TRAIN || (state == TRACK && track_sync)) && update && !unpaired
                && !fail) begin
                if (lower ? lowered[14] : raised[14]) begin
                    gain_fine <= lower ? 14'd0 : GAIN_MAX;
                    stuck_low <= lower;
                    if (stuck_low != lower)
                        stuck <= STUCK_BITS'(1);
                    else if (stuck == STUCK_BITS'(STUCK_UPDATES - 1))
                        fail <= 1'b1;
                    else
                        stuck <= stuck + 1'b1;
                end else begin
                    gain_fine <= lower ? lowered[13:0] : raised[13:0];
                    stuck     <= '0;
                end
            end
        end
    end

    // Pass the settings through until training
    // After reset the release step is the first divider clock, ahead of the load's synchroniser,
    // so a start with search skipped would add a fraction of 0 with the reset gain at the release
    // and part the first pair from the sequence after it. The settings are static while the
    // sequencer loads them, and gain_fine holds gain_init by the time the load falls.
    assign nint_used = (state == WAIT) ? nint : nint_kept;
    assign frac_used = (state == WAIT) ? frac : frac_kept;
    assign gain      = load ? gain_init : gain_fine[13:4];

endmodule : dtc_lms
