// Logic for the cycles bench
module cycles_logic #(
    parameter int NINT      = 24,
    parameter int FRAC      = 9395241,
    parameter int GAIN      = 592,
    parameter int TRIM      = 32,
    parameter int BAND      = 8,
    parameter int ICP       = 2,
    parameter int HOLD      = 14,
    parameter int TARGET_PS = 0,
    parameter int DELAY_PS  = 300,
    parameter int STEP_FS   = 2200,
    parameter int VCO_FS    = 325733,
    parameter int REF_PS    = 8000
) (
    input  logic [3:0]  din,
    output logic [31:0] dout
);

    localparam int FIRST_CHECK  = 2;
    localparam int SECOND_CHECK = 4;
    localparam int PUMP_EDGE    = 5;
    localparam int STEP_LIMIT   = 6;
    localparam longint ONE      = 64'sd1 << 24;

    logic              clk_ref;
    logic              clk_div;
    logic              rst_n;
    logic [3:0]        p;
    logic [7:0]        code;
    logic [7:0]        code_at_ref;
    logic              en_core;
    logic              en_div;
    logic              en_pump;
    logic              en_pump_fall;
    logic [7:0]        edges;
    logic [7:0]        divisions;
    logic [23:0]       residue;
    logic signed [7:0] carry;
    realtime           ref_time;

    assign clk_ref = din[0];
    assign clk_div = din[1];
    assign rst_n   = din[3];

    // Count reference edges and release the divider after the hold
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            en_core     <= 1'b0;
            en_div      <= 1'b0;
            edges       <= '0;
            code_at_ref <= '0;
        end else begin
            en_core     <= 1'b1;
            edges       <= edges + 1'b1;
            code_at_ref <= code;
            if (edges == 8'(HOLD))
                en_div <= 1'b1;
        end
    end

    // Time the reference edges
    always @(posedge clk_ref)
        ref_time = $realtime;

    // Round the code of a residue as the accumulator does
    function automatic logic [7:0] code_of(input logic [23:0] value);
        longint steps;
        steps = (longint'(GAIN) * (ONE - longint'(value)) + (64'sd1 << 25)) >>> 26;
        return (steps > 255) ? 8'd255 : 8'(steps);
    endfunction

    // Measure a divider edge against its converted reference edge, in ps
    // An edge more than half a reference period after the last reference edge belongs to the
    // next one, which will carry the code that this edge loads.
    function automatic real phase_error(input real since_ref);
        real error;
        if (since_ref > REF_PS / 2.0)
            error = since_ref - REF_PS - DELAY_PS - code_of(residue) * STEP_FS / 1000.0;
        else
            error = since_ref - DELAY_PS - code_at_ref * STEP_FS / 1000.0;
        return error;
    endfunction

    // Run the accumulator with a phase move at two divider edges
    // The move is added to the residue in units of 2^-24 VCO periods, so its whole periods
    // land in the carry of one division and its fraction in the codes that follow. A move is
    // held to six periods, so that the ratio stays within what p can program.
    always @(posedge clk_div or negedge rst_n) begin
        longint sum;
        longint move;
        real    error;
        real    periods;
        if (!rst_n) begin
            residue   <= '0;
            carry     <= '0;
            code      <= '0;
            divisions <= '0;
            en_pump   <= 1'b0;
        end else begin
            move = 0;
            if (divisions == 8'(FIRST_CHECK - 1) || divisions == 8'(SECOND_CHECK - 1)) begin
                error = phase_error($realtime - ref_time);
                periods = (TARGET_PS - error) * 1000.0 / VCO_FS;
                if (periods > STEP_LIMIT)
                    periods = STEP_LIMIT;
                if (periods < -STEP_LIMIT)
                    periods = -STEP_LIMIT;
                move = longint'(periods * ONE);
                $display("cycles_logic: divider edge %0d at %0t, %0.1f ps, moved %0.3f periods",
                         divisions + 1, $realtime, error, periods);
            end
            sum = longint'(residue) + longint'(FRAC) + move;
            residue   <= 24'(sum & (ONE - 1));
            carry     <= 8'(sum >>> 24);
            code      <= code_of(residue);
            divisions <= divisions + 1'b1;
            if (divisions == 8'(PUMP_EDGE - 1))
                en_pump <= 1'b1;
        end
    end

    // Launch p on the falling edge of the reference
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            p            <= 4'b1000;
            en_pump_fall <= 1'b0;
        end else begin
            p            <= 4'(NINT + carry - 16);
            en_pump_fall <= en_pump;
        end
    end

    // Pack the output vector as pll_logic does
    assign dout = {
        1'b0,              // preset_high
        1'b0,              // preset_low
        en_pump_fall,      // en_cp
        en_core,           // en_dtc
        en_div,            // en_div
        en_core,           // en_buf
        1'b0,              // vco_sleep
        1'b0,              // bias_sleep
        2'(ICP),
        4'(BAND),
        6'(TRIM),
        code,
        p
    };

endmodule
