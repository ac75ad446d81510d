// Sampler offset servo
module offset_servo #(
    parameter int FAST_WINDOW = 4,
    parameter int SLOW_WINDOW = 256,
    parameter int SETTLE_TURNS = 3,
    parameter int DRIFT_STEPS  = 6
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] trim_init,
    input  logic       enable,
    input  logic       fast,
    input  logic       q,
    output logic [5:0] trim,
    output logic       settled,
    output logic       at_end
);

    localparam int WINDOW_BITS = $clog2(SLOW_WINDOW + 1);

    logic [WINDOW_BITS-1:0] cycles;
    logic [WINDOW_BITS:0]   votes;
    logic [WINDOW_BITS:0]   votes_next;
    logic                   window_end;
    logic                   early_wins;
    logic                   late_wins;
    logic                   last_down;
    logic                   moved;
    logic [1:0]             turns;
    logic [2:0]             run_length;

    // Vote over one window
    // Each q = 1 adds two, so a balanced window ends at exactly its length.
    assign votes_next = votes + (WINDOW_BITS + 1)'({q, 1'b0});
    assign window_end = (cycles == WINDOW_BITS'((fast ? FAST_WINDOW : SLOW_WINDOW) - 1));
    assign early_wins = (votes_next > (WINDOW_BITS + 1)'(fast ? FAST_WINDOW : SLOW_WINDOW));
    assign late_wins  = (votes_next < (WINDOW_BITS + 1)'(fast ? FAST_WINDOW : SLOW_WINDOW));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            cycles <= '0;
            votes  <= '0;
        end else if (!enable || window_end) begin
            cycles <= '0;
            votes  <= '0;
        end else begin
            cycles <= cycles + 1'b1;
            votes  <= votes_next;
        end
    end

    // Step the trim at the end of each window
    // The trim loads the sampling clock, so a higher code reads more divider edges as early.
    // Too many early votes therefore step the trim down. The servo counts as settled after a
    // few reversals, and a run of steps in one direction, as from a real drift, clears that.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            trim       <= 6'd32;
            at_end     <= 1'b0;
            last_down  <= 1'b0;
            moved      <= 1'b0;
            turns      <= '0;
            run_length <= '0;
        end else if (load) begin
            trim       <= trim_init;
            at_end     <= 1'b0;
            moved      <= 1'b0;
            turns      <= '0;
            run_length <= '0;
        end else if (enable && window_end) begin
            if (early_wins || late_wins) begin
                moved     <= 1'b1;
                last_down <= early_wins;
                if (moved && last_down != early_wins) begin
                    run_length <= 3'd1;
                    if (turns != 2'd3)
                        turns <= turns + 1'b1;
                end else if (run_length == 3'(DRIFT_STEPS - 1)) begin
                    run_length <= '0;
                    turns      <= '0;
                end else begin
                    run_length <= run_length + 1'b1;
                end
            end else if (turns != 2'd3) begin
                turns <= turns + 1'b1;
            end

            if (early_wins)
                at_end <= (trim == 6'd0);
            else if (late_wins)
                at_end <= (trim == 6'd63);
            else
                at_end <= 1'b0;

            if (early_wins && trim != 6'd0)
                trim <= trim - 1'b1;
            else if (late_wins && trim != 6'd63)
                trim <= trim + 1'b1;
        end
    end

    assign settled = (turns >= 2'(SETTLE_TURNS));

endmodule : offset_servo
