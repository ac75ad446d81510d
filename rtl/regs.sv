// Register block
module regs (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic        run,
    output logic        standby,
    output logic        skip_search,
    output logic        skip_lms,
    output logic [4:0]  nint,
    output logic [2:0]  latency,
    output logic [23:0] frac,
    output logic [3:0]  band_init,
    output logic [9:0]  gain_init,
    output logic [7:0]  step_coarse,
    output logic [7:0]  step_fine,
    output logic [1:0]  icp,
    output logic [5:0]  trim_init,
    output logic [15:0] bias_wait,
    output logic [15:0] settle_wait,
    output logic [15:0] servo_wait,
    output logic [15:0] lms_train,
    output logic [15:0] wake_wait,

    input  logic [3:0]  band,
    input  logic [9:0]  gain,
    input  logic [5:0]  trim,
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        loss_of_lock,
    input  logic        cal_fail_band,
    input  logic        cal_fail_lms,
    input  logic        vtune_low,
    input  logic        vtune_high
);

    localparam logic [3:0] CONTROL     = 4'd0;
    localparam logic [3:0] NINT        = 4'd1;
    localparam logic [3:0] FRAC_LOW    = 4'd2;
    localparam logic [3:0] FRAC_HIGH   = 4'd3;
    localparam logic [3:0] BAND        = 4'd4;
    localparam logic [3:0] GAIN        = 4'd5;
    localparam logic [3:0] STEP        = 4'd6;
    localparam logic [3:0] TRIMS       = 4'd7;
    localparam logic [3:0] BIAS_WAIT   = 4'd8;
    localparam logic [3:0] SETTLE_WAIT = 4'd9;
    localparam logic [3:0] SERVO_WAIT  = 4'd10;
    localparam logic [3:0] LMS_TRAIN   = 4'd11;
    localparam logic [3:0] WAKE_WAIT   = 4'd12;
    localparam logic [3:0] STATUS      = 4'd13;
    localparam logic [3:0] LIVE_TRIM   = 4'd14;
    localparam logic [3:0] LIVE_GAIN   = 4'd15;

    logic [1:0]  low_meta;
    logic [1:0]  high_meta;
    logic        lost;
    logic [15:0] frac_low;
    logic [7:0]  frac_high;
    logic [15:0] status;

    assign frac = {frac_high, frac_low};

    // Write the settings
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            run         <= 1'b1;
            standby     <= 1'b0;
            skip_search <= 1'b0;
            skip_lms    <= 1'b0;
            nint        <= 5'd24;
            latency     <= 3'd4;
            frac_low    <= 16'h5c29;
            frac_high   <= 8'h8f;
            band_init   <= 4'd8;
            gain_init   <= 10'd521;
            step_coarse <= 8'd32;
            step_fine   <= 8'd4;
            icp         <= 2'd2;
            trim_init   <= 6'd32;
            bias_wait   <= 16'd63;
            settle_wait <= 16'd250;
            servo_wait  <= 16'd125;
            lms_train   <= 16'd500;
            wake_wait   <= 16'd19;
        end else if (we) begin
            case (addr)
                CONTROL: {skip_lms, skip_search, standby, run} <= wdata[3:0];
                NINT: begin
                    nint    <= wdata[4:0];
                    latency <= wdata[10:8];
                end
                FRAC_LOW: frac_low <= wdata;
                FRAC_HIGH: frac_high <= wdata[7:0];
                BAND: band_init <= wdata[3:0];
                GAIN: gain_init <= wdata[9:0];
                STEP: {step_fine, step_coarse} <= wdata;
                TRIMS: begin
                    icp       <= wdata[1:0];
                    trim_init <= wdata[13:8];
                end
                BIAS_WAIT: bias_wait <= wdata;
                SETTLE_WAIT: settle_wait <= wdata;
                SERVO_WAIT: servo_wait <= wdata;
                LMS_TRAIN: lms_train <= wdata;
                WAKE_WAIT: wake_wait <= wdata;
                default: ;
            endcase
        end
    end

    // Synchronise the vtune comparators
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            low_meta  <= 2'b00;
            high_meta <= 2'b00;
        end else begin
            low_meta  <= {low_meta[0], vtune_low};
            high_meta <= {high_meta[0], vtune_high};
        end
    end

    // Hold loss of lock until written with 1
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            lost <= 1'b0;
        else if (loss_of_lock)
            lost <= 1'b1;
        else if (we && addr == STATUS && wdata[1])
            lost <= 1'b0;
    end

    // Read back
    assign status = {4'd0, state, 2'd0, high_meta[1], low_meta[1],
                     cal_fail_lms, cal_fail_band, lost, lock};

    always_comb begin
        case (addr)
            CONTROL: rdata = {12'd0, skip_lms, skip_search, standby, run};
            NINT: rdata = {5'd0, latency, 3'd0, nint};
            FRAC_LOW: rdata = frac_low;
            FRAC_HIGH: rdata = {8'd0, frac_high};
            BAND: rdata = {12'd0, band_init};
            GAIN: rdata = {6'd0, gain_init};
            STEP: rdata = {step_fine, step_coarse};
            TRIMS: rdata = {2'd0, trim_init, 6'd0, icp};
            BIAS_WAIT: rdata = bias_wait;
            SETTLE_WAIT: rdata = settle_wait;
            SERVO_WAIT: rdata = servo_wait;
            LMS_TRAIN: rdata = lms_train;
            WAKE_WAIT: rdata = wake_wait;
            STATUS: rdata = status;
            LIVE_TRIM: rdata = {4'd0, band, 2'd0, trim};
            LIVE_GAIN: rdata = {6'd0, gain};
            default: rdata = 16'd0;
        endcase
    end

endmodule : regs
