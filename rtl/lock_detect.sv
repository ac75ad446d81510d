// Lock detector
module lock_detect #(
    parameter int WINDOW = 64,
    parameter int AGREE  = 2
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [1:0] edges,
    input  logic       settled,
    input  logic       servo_at_end,
    output logic       lock,
    output logic       loss
);

    localparam int WINDOW_BITS = $clog2(WINDOW);
    localparam int COUNT_BITS  = $clog2(2 * WINDOW + 1);

    logic [WINDOW_BITS-1:0] cycles;
    logic [COUNT_BITS-1:0]  count;
    logic [COUNT_BITS-1:0]  count_next;
    logic                   window_end;
    logic                   agree;
    logic [1:0]             agreed;

    // Count divider edges over one window
    assign count_next = count + COUNT_BITS'(edges);
    assign window_end = (cycles == WINDOW_BITS'(WINDOW - 1));
    assign agree      = (count_next == COUNT_BITS'(WINDOW));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            cycles <= '0;
            count  <= '0;
        end else if (!enable || window_end) begin
            cycles <= '0;
            count  <= '0;
        end else begin
            cycles <= cycles + 1'b1;
            count  <= count_next;
        end
    end

    // Declare lock, or its loss
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lock   <= 1'b0;
            loss   <= 1'b0;
            agreed <= '0;
        end else if (!enable) begin
            lock   <= 1'b0;
            loss   <= 1'b0;
            agreed <= '0;
        end else begin
            loss <= 1'b0;
            if (lock && (servo_at_end || (window_end && !agree))) begin
                lock   <= 1'b0;
                loss   <= 1'b1;
                agreed <= '0;
            end else if (window_end) begin
                if (!agree)
                    agreed <= '0;
                else if (agreed != 2'(AGREE))
                    agreed <= agreed + 1'b1;
                if (!lock && agree && agreed >= 2'(AGREE - 1) && settled && !servo_at_end)
                    lock <= 1'b1;
            end
        end
    end

endmodule : lock_detect
