// Fractional accumulator
module accumulator (
    input  logic        clk_div,
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic [9:0]  gain,
    input  logic        held = 1'b0,
    input  logic        releasing = 1'b0,
    input  logic [2:0]  latency = 3'd0,
    output logic [3:0]  p,
    output logic [7:0]  code
);

    logic [23:0] residue;
    logic        carry;
    logic [24:0] sum;
    logic [24:0] remainder;
    logic [34:0] product;
    logic [9:0]  delay_steps;
    logic [7:0]  code_next;
    logic [4:0]  ratio;
    logic [4:0]  first;
    logic [3:0]  p_fall;
    logic [3:0]  p_rise;
    logic        first_kept;
    logic        rise_toggle;
    logic        rise_ack;

    // Add the fraction
    assign sum = {1'b0, residue} + {1'b0, frac};

    // Round and saturate the DTC code
    assign remainder   = 25'h1000000 - {1'b0, residue};
    assign product     = gain * remainder;
    assign delay_steps = 10'((product + 35'h2000000) >> 26);
    assign code_next   = (delay_steps > 10'd255) ? 8'd255 : delay_steps[7:0];

    // Map the ratio onto p as ratio - 16
    assign ratio      = nint + {4'd0, carry};
    assign first      = ratio - {2'd0, latency};

    // Run the accumulator two divisions ahead
    // The update at divider edge k-1 gives a(k+1) and c(k+1). The code for
    // reference edge k+1 is taken from a(k+1) at divider edge k, after
    // reference edge k has left the DTC.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            residue <= 24'd0;
            carry   <= 1'b0;
            code    <= 8'd0;
        end else begin
            residue <= sum[23:0];
            carry   <= sum[24];
            code    <= code_next;
        end
    end

    // Launch p on the falling edge of the reference
    // The divider cells read p within two VCO periods of their output edge,
    // which lies near the reference rising edge in lock, so p must never
    // change on a divider edge. A held chain loads the first count less the
    // restart cell's whole periods of latency.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            p_fall     <= 4'b1000;
            first_kept <= 1'b0;
            rise_ack   <= 1'b0;
        end else begin
            p_fall     <= (held || releasing) ? first[3:0] : ratio[3:0];
            first_kept <= releasing;
            rise_ack   <= rise_toggle;
        end
    end

    // Keep the first count until the next rising edge after the release
    // A released chain starts from its reset state, and at slow its last cell
    // reads p of the first division up to 3.1 ns after the converted edge,
    // past the falling edge of ref. The second division's ratio, with the carry
    // of the release step, is launched on the rising edge of ref instead, about
    // 0.4 to 1.8 ns before the first divider edge, and the falling edge after
    // it hands p back.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            p_rise      <= 4'b1000;
            rise_toggle <= 1'b0;
        end else if (first_kept && !(rise_toggle ^ rise_ack)) begin
            p_rise      <= ratio[3:0];
            rise_toggle <= ~rise_toggle;
        end
    end

    assign p = (rise_toggle ^ rise_ack) ? p_rise : p_fall;

endmodule
