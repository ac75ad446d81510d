// Lock detector testbench
module tb_lock_detect;

    localparam int PERIOD = 8000;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       enable  = 1'b0;
    logic [1:0] edges   = 2'd0;
    logic       settled = 1'b0;
    logic       at_end  = 1'b0;
    logic       lock;
    logic       loss;

    int losses = 0;
    int passed = 0;
    int failed = 0;

    // Divider stand-in
    // In lock one divider edge reaches the reference domain every cycle. A frequency error
    // adds or drops one edge every period cycles, and a slip drops one edge once.
    int  period = 0;
    bit  drop_one = 1'b0;
    int  cycle = 0;

    lock_detect dut (
        .clk_ref (clk_ref), .rst_n (rst_n), .enable (enable), .edges (edges),
        .settled (settled), .servo_at_end (at_end), .lock (lock), .loss (loss)
    );

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    always @(negedge clk_ref) begin
        cycle++;
        if (drop_one) begin
            edges    <= 2'd0;
            drop_one <= 1'b0;
        end else if (period > 0 && cycle % period == 0) begin
            edges <= 2'd2;
        end else begin
            edges <= 2'd1;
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
