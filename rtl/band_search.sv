// QVCO band search
module band_search #(
    parameter int PRESET_CYCLES = 16,
    parameter int WINDOW        = 64
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] edges,
    input  logic       q,
    output logic [3:0] band,
    output logic       preset_low,
    output logic       preset_high,
    output logic       div_run,
    output logic       busy,
    output logic       done,
    output logic       fail
);

    // Cycles of a step, counted from the edge that releases the divider
    // The restart is taken on the next reference edge and the first divider edge comes one
    // division later. The Gray count takes three more edges to reach the sum, so divider edges
    // 1 to WINDOW are summed while cycles runs from 4 to WINDOW + 3. The pulse that the restart
    // cell gives on release is counted one cycle before that. The sampler's sign for edge
    // WINDOW is read when cycles is WINDOW + 1.
    localparam int FIRST_SUM  = 4;
    localparam int LAST_SUM   = WINDOW + 3;
    localparam int SIGN_CYCLE = WINDOW + 1;
    localparam int COUNT_BITS = $clog2(4 * WINDOW + 1);

    // The pair step runs band b for one window and band b + 1 for the next without a restart.
    // pll_core registers the band once more, so the band set here when cycles is WINDOW - 1
    // reaches the QVCO on the edge whose converted edge is compared with divider edge WINDOW,
    // and both bands run for the same time to within the converter's delay.
    localparam int SWITCH_CYCLE = WINDOW - 1;
    localparam int HALF_CYCLE   = WINDOW + 4;
    localparam int PAIR_SUM     = 2 * WINDOW + 3;
    localparam int PAIR_SIGN    = 2 * WINDOW + 1;

    typedef enum logic [2:0] {
        IDLE,
        PRESET,
        MEASURE,
        DECIDE,
        FINISH
    } state_t;

    state_t                state;
    logic [7:0]            cycles;
    logic [COUNT_BITS-1:0] count;
    logic                  sign;
    logic [2:0]            bit_index;
    logic [3:0]            kept;
    logic                  end_check;
    logic                  pair;
    logic                  lower_fast;
    logic                  fast;
    logic                  pair_fast;
    logic [3:0]            found;

    // Decide from the count, and from the sign on a tie
    // The pair's sum against two windows is the sign of the two bands' mean error, so the
    // lower band is the nearer one when the sum is fast.
    assign fast      = (count > COUNT_BITS'(WINDOW)) || (count == COUNT_BITS'(WINDOW) && sign);
    assign pair_fast = (count > COUNT_BITS'(2 * WINDOW))
                       || (count == COUNT_BITS'(2 * WINDOW) && sign);
    assign found     = fast ? kept : band;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            cycles      <= '0;
            count       <= '0;
            sign        <= 1'b0;
            bit_index   <= '0;
            kept        <= '0;
            end_check   <= 1'b0;
            pair        <= 1'b0;
            lower_fast  <= 1'b0;
            band        <= 4'd8;
            preset_low  <= 1'b0;
            preset_high <= 1'b0;
            div_run     <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    done <= 1'b0;
                    if (start) begin
                        state       <= PRESET;
                        busy        <= 1'b1;
                        fail        <= 1'b0;
                        kept        <= 4'd0;
                        bit_index   <= 3'd3;
                        end_check   <= 1'b0;
                        pair        <= 1'b0;
                        lower_fast  <= 1'b0;
                        band        <= 4'd8;
                        preset_low  <= 1'b1;
                        preset_high <= 1'b1;
                        div_run     <= 1'b0;
                        cycles      <= '0;
                    end
                end

                // Hold the divider while vtune settles on its preset
                PRESET: begin
                    if (cycles == 8'(PRESET_CYCLES - 1)) begin
                        state   <= MEASURE;
                        div_run <= 1'b1;
                        cycles  <= '0;
                        count   <= '0;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                // Count divider edges over the window, or over both windows of the pair
                MEASURE: begin
                    cycles <= cycles + 1'b1;
                    if (cycles >= 8'(FIRST_SUM) && cycles <= 8'(pair ? PAIR_SUM : LAST_SUM))
                        count <= count + COUNT_BITS'(edges);
                    if (cycles == 8'(SIGN_CYCLE) || (pair && cycles == 8'(PAIR_SIGN)))
                        sign <= q;
                    if (pair && cycles == 8'(SWITCH_CYCLE))
                        band <= band + 1'b1;
                    if (pair && cycles == 8'(HALF_CYCLE))
                        lower_fast <= fast;
                    if (cycles == 8'(pair ? PAIR_SUM : LAST_SUM))
                        state <= DECIDE;
                end

                // Keep or clear the trial bit, then set up the next step
                DECIDE: begin
                    div_run <= 1'b0;
                    cycles  <= '0;
                    if (end_check) begin
                        state <= FINISH;
                        fail  <= (band == 4'd0) ? fast : !fast;
                    end else if (pair) begin
                        // Keep the nearer band, or band 0 when it is fast itself
                        pair <= 1'b0;
                        if (lower_fast || pair_fast)
                            band <= band - 1'b1;
                        if (lower_fast && band == 4'd1) begin
                            state       <= PRESET;
                            end_check   <= 1'b1;
                            preset_high <= 1'b0;
                        end else begin
                            state <= FINISH;
                        end
                    end else begin
                        if (!fast)
                            kept <= band;
                        if (bit_index != 3'd0) begin
                            state     <= PRESET;
                            bit_index <= bit_index - 1'b1;
                            band      <= found | (4'd1 << (bit_index - 1'b1));
                        end else if (found == 4'd15) begin
                            state      <= PRESET;
                            end_check  <= 1'b1;
                            band       <= 4'd15;
                            preset_low <= 1'b0;
                        end else begin
                            state <= PRESET;
                            pair  <= 1'b1;
                            band  <= found;
                        end
                    end
                end

                FINISH: begin
                    preset_low  <= 1'b0;
                    preset_high <= 1'b0;
                    busy        <= 1'b0;
                    done        <= 1'b1;
                    if (!start)
                        state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule : band_search
