// Register block testbench
module tb_regs;

    localparam int PERIOD = 8000;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b0;
    logic [3:0]  addr    = '0;
    logic [15:0] wdata   = '0;
    logic        we      = 1'b0;
    logic [15:0] rdata;

    logic        run, standby, skip_search, skip_lms;
    logic [4:0]  nint;
    logic [2:0]  latency;
    logic [23:0] frac;
    logic [3:0]  band_init;
    logic [9:0]  gain_init;
    logic [7:0]  step_coarse, step_fine;
    logic [1:0]  icp;
    logic [5:0]  trim_init;
    logic [15:0] bias_wait, settle_wait, servo_wait, lms_train, wake_wait;

    logic [3:0]  band  = 4'd5;
    logic [9:0]  gain  = 10'd700;
    logic [5:0]  trim  = 6'd40;
    logic [3:0]  state = 4'd6;
    logic        lock  = 1'b0;
    logic        loss  = 1'b0;
    logic        fail_band = 1'b0;
    logic        fail_lms  = 1'b0;
    logic        vtune_low  = 1'b0;
    logic        vtune_high = 1'b0;

    int passed = 0;
    int failed = 0;

    regs dut (
        .clk_ref (clk_ref), .rst_n (rst_n),
        .addr (addr), .wdata (wdata), .we (we), .rdata (rdata),
        .run (run), .standby (standby), .skip_search (skip_search), .skip_lms (skip_lms),
        .nint (nint), .latency (latency), .frac (frac), .band_init (band_init), .gain_init (gain_init),
        .step_coarse (step_coarse), .step_fine (step_fine), .icp (icp), .trim_init (trim_init),
        .bias_wait (bias_wait), .settle_wait (settle_wait), .servo_wait (servo_wait),
        .lms_train (lms_train), .wake_wait (wake_wait),
        .band (band), .gain (gain), .trim (trim), .state (state),
        .lock (lock), .loss_of_lock (loss), .cal_fail_band (fail_band), .cal_fail_lms (fail_lms),
        .vtune_low (vtune_low), .vtune_high (vtune_high)
    );

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    // Reduce rather than call $isunknown, which misreads some concatenations in Icarus 13
    function automatic bit known(input logic [255:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic check(input string what, input bit ok);
        if (ok) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    task automatic write(input int where, input int value);
        @(negedge clk_ref);
        addr  = 4'(where);
        wdata = 16'(value);
        we    = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    task automatic expect_read(input string what, input int where, input logic [15:0] expected);
        addr = 4'(where);
        #1;
        check($sformatf("%s (address %0d reads %04h, expected %04h)", what, where, rdata, expected),
              rdata === expected);
    endtask

    initial begin
        logic [15:0] defaults [16];
        logic [15:0] patterns [13];
        logic [15:0] masks [13];

        // Check the reset values
        $display("Reset values");
        repeat (2) @(posedge clk_ref);
        #1;
        check("settings known in reset", known({run, standby, skip_search, skip_lms, nint, latency,
              frac, band_init, gain_init, step_coarse, step_fine, icp, trim_init, bias_wait,
              settle_wait, servo_wait, lms_train, wake_wait, rdata}));
        @(negedge clk_ref) rst_n = 1'b1;
        defaults = '{16'h0001, 16'h0418, 16'h5c29, 16'h008f, 16'd8, 16'd521, 16'h0420, 16'h2002,
                     16'd63, 16'd250, 16'd125, 16'd500, 16'd19, 16'h0600, 16'h0528, 16'd700};
        for (int i = 0; i < 16; i++)
            expect_read($sformatf("address %0d after reset", i), i, defaults[i]);
        check("N = 24.56 after reset", nint == 24 && frac == 24'd9395241);
        check("restart latency of 4 VCO periods after reset", latency == 3'd4);

        // Write and read back every setting
        $display("Write and read back");
        masks    = '{16'h000f, 16'h071f, 16'hffff, 16'h00ff, 16'h000f, 16'h03ff, 16'hffff,
                     16'h3f03, 16'hffff, 16'hffff, 16'hffff, 16'hffff, 16'hffff};
        patterns = '{16'h000a, 16'h0219, 16'h1234, 16'h00ab, 16'h000c, 16'h02aa, 16'h4020,
                     16'h1503, 16'h0011, 16'h0022, 16'h0033, 16'h0044, 16'h0055};
        for (int i = 0; i < 13; i++) begin
            write(i, 16'hffff);
            expect_read("all ones keep only the register's bits", i, masks[i]);
            write(i, patterns[i]);
            expect_read("pattern reads back", i, patterns[i]);
        end
        check("fraction spans two registers", frac == 24'hab1234 && nint == 5'd25);
        check("restart latency reaches its output", latency == 3'd2);
        check("control bits reach their outputs", {skip_lms, skip_search, standby, run} == 4'b1010);
        check("steps, trims and timers reach their outputs",
              step_coarse == 8'h20 && step_fine == 8'h40 && icp == 2'd3 && trim_init == 6'h15 &&
              bias_wait == 16'h11 && settle_wait == 16'h22 && servo_wait == 16'h33 &&
              lms_train == 16'h44 && wake_wait == 16'h55);

        // Check that status and live values ignore writes
        $display("Status");
        write(13, 16'hffff);
        write(14, 16'hffff);
        write(15, 16'hffff);
        expect_read("live trim and band read back", 14, 16'h0528);
        expect_read("live gain reads back", 15, 16'd700);
        expect_read("status shows the state", 13, 16'h0600);
        lock = 1'b1;
        fail_band = 1'b1;
        expect_read("lock and cal_fail_band are live", 13, 16'h0605);
        lock = 1'b0;
        fail_band = 1'b0;
        fail_lms = 1'b1;
        expect_read("cal_fail_lms is live", 13, 16'h0608);
        fail_lms = 1'b0;

        // Hold loss of lock until cleared
        @(negedge clk_ref) loss = 1'b1;
        @(negedge clk_ref) loss = 1'b0;
        repeat (3) @(negedge clk_ref);
        expect_read("loss of lock is held", 13, 16'h0602);
        write(13, 16'h0001);
        expect_read("writing 0 to bit 1 keeps it", 13, 16'h0602);
        write(13, 16'h0002);
        expect_read("writing 1 to bit 1 clears it", 13, 16'h0600);

        // Synchronise the comparators
        @(negedge clk_ref) vtune_low = 1'b1;
        expect_read("vtune_low not seen before two edges", 13, 16'h0600);
        repeat (2) @(negedge clk_ref);
        expect_read("vtune_low after two edges", 13, 16'h0610);
        vtune_low  = 1'b0;
        vtune_high = 1'b1;
        repeat (2) @(negedge clk_ref);
        expect_read("vtune_high after two edges", 13, 16'h0620);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule : tb_regs
