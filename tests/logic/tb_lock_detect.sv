// Lock detector testbench
module tb_lock_detect;

    localparam int PERIOD = 8000;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       enable  = 1'b0;
    logic       held    = 1'b0;
    logic [1:0] edges   = 2'd0;
    logic       q       = 1'b0;
    logic       settled = 1'b0;
    logic       at_end  = 1'b0;
    logic       lock;
    logic       loss;

    int losses = 0;
    int passed = 0;
    int failed = 0;

    // Divider and sampler stand-in
    // In lock one divider edge reaches the reference domain every cycle. A frequency error
    // adds or drops one edge every period cycles, and a slip drops one edge once. The sign
    // toggles every cycle in lock, or every hold cycles, as in the servo's limit cycle at an
    // integer ratio. With drift_ps set, the edges and the sign follow the phase of the divider
    // edge after the converted reference edge instead. That phase moves by drift_ps a cycle,
    // an edge is counted in the reference period in which it lands (the converted edge comes
    // DTC_DELAY after ref), and the sampler reads the parity of the edges, so it reads early
    // from one period early up to the threshold.
    localparam real DTC_DELAY = 1350.0;

    int  period = 0;
    bit  drop_one = 1'b0;
    int  cycle = 0;
    int  hold = 1;
    real drift_ps = 0.0;
    real phase = 0.0;

    lock_detect dut (
        .clk_ref (clk_ref), .rst_n (rst_n), .enable (enable), .held (held), .edges (edges),
        .q (q),
        .settled (settled), .servo_at_end (at_end), .lock (lock), .loss (loss)
    );

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    function automatic int periods(input real value);
        return $rtoi($floor(value / PERIOD));
    endfunction

    always @(negedge clk_ref) begin : divider
        real previous;
        cycle++;
        if (drift_ps != 0.0) begin
            previous = phase;
            phase  = phase + drift_ps;
            edges <= 2'(1 + periods(phase + DTC_DELAY) - periods(previous + DTC_DELAY));
            q     <= (periods(phase) % 2 != 0);
        end else begin
            if (drop_one) begin
                edges    <= 2'd0;
                drop_one <= 1'b0;
            end else if (period > 0 && cycle % period == 0) begin
                edges <= 2'd2;
            end else begin
                edges <= 2'd1;
            end
            if (hold > 0 && cycle % hold == 0)
                q <= !q;
        end
    end

    always @(posedge clk_ref)
        if (loss) losses++;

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

    // Wait for lock and return the cycles taken, or -1
    task automatic wait_lock(input int limit, output int taken);
        taken = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk_ref);
            #1;
            if (lock) begin
                taken = i + 1;
                break;
            end
        end
    endtask

    initial begin
        int taken;

        $display("Reset");
        #1 rst_n = 1'b0;
        #1;
        check("outputs known in reset", known({lock, loss}));
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;

        // Declare lock from counts that agree and a settled servo
        $display("Lock");
        enable  = 1'b1;
        settled = 1'b0;
        wait_lock(400, taken);
        check("no lock while the servo moves", taken < 0);
        settled = 1'b1;
        wait_lock(200, taken);
        $display("  lock after %0d cycles", taken);
        check("lock within three windows of settling", taken > 0 && taken <= 192);

        // Keep lock through a long run
        losses = 0;
        repeat (2000) @(posedge clk_ref);
        check("lock held over 2000 cycles", lock && losses == 0);

        // Lose lock on one missing edge
        $display("Count slip");
        @(negedge clk_ref) drop_one = 1'b1;
        repeat (70) @(posedge clk_ref);
        #1;
        check("one missing edge drops lock within a window", !lock);
        check("one loss pulse for one slip", losses == 1);
        wait_lock(300, taken);
        check($sformatf("relock after the slip (%0d cycles)", taken), taken > 0 && taken <= 192);

        // Lose lock when the servo runs out of range
        $display("Servo at the end of its range");
        losses = 0;
        @(negedge clk_ref) at_end = 1'b1;
        @(posedge clk_ref);
        #1;
        @(posedge clk_ref);
        #1;
        check("at_end drops lock on the next edge", !lock && losses == 1);
        wait_lock(300, taken);
        check("no lock while at_end", taken < 0);

        // Refuse lock with a frequency error of one edge in 40
        $display("Frequency error");
        period = 40;
        repeat (128) @(posedge clk_ref);
        at_end = 1'b0;
        wait_lock(1000, taken);
        check("no lock with 65 edges in some windows", taken < 0);
        period = 0;
        wait_lock(300, taken);
        check("lock once the counts agree", taken > 0);

        // Refuse lock while the phase runs off
        // 190 ppm moves the phase 1.52 ps a cycle, so the counts agree for thousands of cycles
        // between slips, and the sign changes once in each period of slip.
        $display("Phase running off at 190 ppm");
        @(negedge clk_ref) enable = 1'b0;
        phase    = -4000.0;
        drift_ps = 1.52;
        settled  = 1'b1;
        @(negedge clk_ref) enable = 1'b1;
        wait_lock(12000, taken);
        $display("  phase at %0.0f ps after 12000 cycles", phase);
        check("no lock over two periods of slip", taken < 0);
        @(negedge clk_ref) enable = 1'b0;
        phase    = 4000.0;
        drift_ps = -1.52;
        @(negedge clk_ref) enable = 1'b1;
        wait_lock(12000, taken);
        check("no lock running the other way", taken < 0);
        drift_ps = 0.0;
        hold     = 1;
        wait_lock(300, taken);
        check($sformatf("lock once the sign toggles again (%0d cycles)", taken),
              taken > 0 && taken <= 192);

        // Refuse lock while the sign holds still, and lock on the servo's limit cycle
        $display("Sign held still and in a limit cycle");
        @(negedge clk_ref) enable = 1'b0;
        hold = 0;
        @(negedge clk_ref) enable = 1'b1;
        wait_lock(2000, taken);
        check("no lock while the sign holds still", taken < 0);
        hold = 256;
        wait_lock(700, taken);
        check($sformatf("lock with the sign turning every 256 cycles (%0d cycles)", taken),
              taken > 0 && taken <= 640);
        hold = 1;

        // Lock again after standby on the counts alone, but not after a cold start
        $display("Standby and wake");
        @(negedge clk_ref) begin
            enable = 1'b0;
            held   = 1'b1;
        end
        hold = 0;
        repeat (100) @(posedge clk_ref);
        @(negedge clk_ref) begin
            enable = 1'b1;
            held   = 1'b0;
        end
        wait_lock(200, taken);
        check($sformatf("lock after a wake with the sign still (%0d cycles)", taken),
              taken > 0 && taken <= 128);
        @(negedge clk_ref) enable = 1'b0;
        @(negedge clk_ref) enable = 1'b1;
        wait_lock(1000, taken);
        check("no lock after a cold start with the sign still", taken < 0);
        hold = 1;
        wait_lock(200, taken);

        // Clear lock when disabled
        $display("Disable");
        losses = 0;
        @(negedge clk_ref) enable = 1'b0;
        @(posedge clk_ref);
        #1;
        check("lock cleared without a loss pulse", !lock && losses == 0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule : tb_lock_detect
