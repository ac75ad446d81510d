// Offset servo testbench
module tb_offset_servo;

    localparam int  PERIOD    = 8000;
    localparam real TRIM_STEP = 0.5;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       load    = 1'b0;
    logic [5:0] trim_init = 6'd32;
    logic       enable  = 1'b0;
    logic       fast    = 1'b1;
    logic       q       = 1'b0;
    logic [5:0] trim;
    logic       settled;
    logic       at_end;

    real offset = 0.0;
    real noise  = 0.0;
    int  seed   = 7;
    int  passed = 0;
    int  failed = 0;

    offset_servo dut (
        .clk_ref (clk_ref), .rst_n (rst_n), .load (load), .trim_init (trim_init),
        .enable (enable), .fast (fast), .q (q), .trim (trim), .settled (settled), .at_end (at_end)
    );

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    // Sampler stand-in
    // The divider edge sits offset ps after the converted reference edge, and the sampler
    // reads it as early below its threshold of (trim - 32) x 0.5 ps. q is retimed on the
    // falling edge.
    always @(negedge clk_ref) begin
        real phase;
        phase = offset + noise * real'($dist_normal(seed, 0, 1000)) / 1000.0;
        q <= (phase < (real'(trim) - 32.0) * TRIM_STEP);
    end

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

    task automatic restart(input logic [5:0] start);
        enable    = 1'b0;
        trim_init = start;
        @(negedge clk_ref) load = 1'b1;
        @(negedge clk_ref) load = 1'b0;
    endtask

    // Run the servo and watch the trim over the last cycles
    task automatic settle(input string name, input real static_offset, input real rms,
                          input int cycles, input int expected, input int tolerance);
        int lowest;
        int highest;
        int settled_cycles;
        $display("%s: offset %0.1f ps, noise %0.1f ps rms", name, static_offset, rms);
        offset = static_offset;
        noise  = rms;
        restart(6'd32);
        fast   = 1'b1;
        enable = 1'b1;
        repeat (cycles) @(posedge clk_ref);
        lowest  = 63;
        highest = 0;
        settled_cycles = 0;
        repeat (256) begin
            @(posedge clk_ref);
            #1;
            if (trim < lowest) lowest = trim;
            if (trim > highest) highest = trim;
            if (settled) settled_cycles++;
        end
        $display("  trim %0d to %0d, settled in %0d of 256 cycles", lowest, highest, settled_cycles);
        check($sformatf("%s trim within %0d of %0d", name, tolerance, expected),
              lowest >= expected - tolerance && highest <= expected + tolerance);
        check($sformatf("%s settled", name), settled_cycles == 256);
        check($sformatf("%s not at the end of the range", name), !at_end);
    endtask

    initial begin
        int start_trim;
        int moves;
        int last;

        $display("Reset");
        #1 rst_n = 1'b0;
        #1;
        check("outputs known in reset", known({trim, settled, at_end}));
        check("trim 32 in reset", trim == 6'd32);
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;

        // Balance static offsets in both signs
        settle("plus 10 ps", 10.0, 0.0, 1200, 52, 1);
        settle("minus 10 ps", -10.0, 0.0, 1200, 12, 1);
        settle("plus 3 ps with noise", 3.0, 2.0, 1200, 38, 3);
        settle("zero", 0.0, 0.0, 1200, 32, 1);

        // Step no faster than one code a slow window
        $display("Slow mode at plus 10 ps");
        offset = 10.0;
        noise  = 0.0;
        restart(6'd32);
        fast   = 1'b0;
        enable = 1'b1;
        repeat (1024) @(posedge clk_ref);
        #1;
        check($sformatf("four slow windows move the trim by 4 (32 to %0d)", trim), trim == 6'd36);
        fast = 1'b1;

        // Hold the trim while disabled
        $display("Disabled");
        enable = 1'b0;
        start_trim = trim;
        repeat (200) @(posedge clk_ref);
        #1;
        check("trim held while disabled", trim == start_trim);

        // Run out of range in both directions
        $display("Out of range");
        offset = 20.0;
        restart(6'd32);
        enable = 1'b1;
        repeat (1200) @(posedge clk_ref);
        #1;
        check($sformatf("plus 20 ps ends at 63 (trim %0d)", trim), trim == 6'd63);
        check("plus 20 ps raises at_end", at_end);
        check("plus 20 ps does not settle", !settled);
        offset = -20.0;
        restart(6'd32);
        enable = 1'b1;
        repeat (1200) @(posedge clk_ref);
        #1;
        check($sformatf("minus 20 ps ends at 0 (trim %0d)", trim), trim == 6'd0);
        check("minus 20 ps raises at_end", at_end);

        // Load a start value
        $display("Load");
        restart(6'd17);
        #1;
        check("load sets trim_init", trim == 6'd17 && !at_end && !settled);

        // Count the fast steps
        $display("Fast rate");
        offset = 10.0;
        enable = 1'b1;
        moves  = 0;
        last   = trim;
        repeat (80) begin
            @(posedge clk_ref);
            #1;
            if (trim != last) moves++;
            last = trim;
        end
        check($sformatf("one step a 4-cycle window (%0d steps in 80 cycles)", moves), moves == 20);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule : tb_offset_servo
