// PLL logic top
module pll_logic #(
    parameter int NINT       = 24,
    parameter int FRAC       = 9395241,
    parameter int GAIN       = 521,
    parameter int TRIM       = 32,
    parameter int BAND       = 8,
    parameter int ICP        = 2,
    parameter int PUMP_DELAY = 4
) (
    input  logic [3:0]  din,
    output logic [31:0] dout
);

    localparam int PUMP_CYCLES = (PUMP_DELAY < 1) ? 1 : PUMP_DELAY;
    localparam int COUNT_BITS  = $clog2(PUMP_CYCLES + 1);

    logic                  clk_ref;
    logic                  clk_div;
    logic                  early;
    logic                  rst_n;
    logic [3:0]            p;
    logic [7:0]            code;
    logic                  en_core;
    logic                  en_pump;
    logic                  en_pump_fall;
    logic [COUNT_BITS-1:0] cycles;

    // Split the input vector
    assign clk_ref = din[0];
    assign clk_div = din[1];
    assign early   = din[2];
    assign rst_n   = din[3];

    accumulator fraction (
        .clk_div (clk_div),
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .nint    (5'(NINT)),
        .frac    (24'(FRAC)),
        .gain    (10'(GAIN)),
        .p       (p),
        .code    (code)
    );

    // Enable the blocks, then the pump
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            en_core <= 1'b0;
            en_pump <= 1'b0;
            cycles  <= '0;
        end else begin
            en_core <= 1'b1;
            if (!en_pump) begin
                cycles  <= cycles + 1'b1;
                en_pump <= (cycles == COUNT_BITS'(PUMP_CYCLES - 1));
            end
        end
    end

    // Launch the pump enable on the falling edge of ref
    // The detector then starts between two reference edges, so its first comparison pairs
    // a reference edge with its own divider edge.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            en_pump_fall <= 1'b0;
        else
            en_pump_fall <= en_pump;
    end

    // Pack the output vector
    // Keep the bias and the oscillator running from power-up. Their enables are active low at the
    // output cells, so both are on in the operating point and the oscillator's tail current has
    // settled before the loop needs it.
    assign dout = {
        1'b0,              // preset_high
        1'b0,              // preset_low
        en_pump_fall,      // en_cp
        en_core,           // en_dtc
        en_core,           // en_div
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
