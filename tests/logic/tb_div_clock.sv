// Divider clock testbench
module tb_div_clock;

    localparam int PERIOD = 8000;
    localparam int PULSE  = 320;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       div = 1'b0;
    logic       running = 1'b1;
    logic       clk_div;
    logic       releasing;
    logic       unpaired;
    logic [1:0] edges;

    int passed = 0;
    int failed = 0;
    int counted = 0;

    div_clock dut (
        .div (div), .clk_ref (clk_ref), .rst_n (rst_n), .running (running), .clk_div (clk_div),
        .releasing (releasing), .unpaired (unpaired), .edges (edges)
    );

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    // Count clk_div pulses
    int steps = 0;

    always @(posedge clk_div)
        steps++;

    // Stop a run that hangs, and count it as a failure
    initial begin
        #(20_000_000);
        $display("  FAIL  testbench timed out at %0t ps", $time);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

    always @(posedge clk_ref)
        if (rst_n) counted += edges;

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

    task automatic pulse();
        div = 1'b1;
        #(PULSE) div = 1'b0;
    endtask

    initial begin
        int  pulses;
        real start;
        real rise;
        real fall;
        real ref_fall;
        bit  width_ok;

        $display("Reset");
        #1 rst_n = 1'b0;
        #1;
        check($sformatf("outputs known in reset (clk_div %b, edges %b)", clk_div, edges),
              known({clk_div, edges}));
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;

        // Stretch one pulse a cycle, 500 ps after the reference edge
        $display("One edge a cycle");
        width_ok = 1'b1;
        counted  = 0;
        repeat (100) begin
            @(posedge clk_ref);
            #500 pulse();
        end
        repeat (4) @(posedge clk_ref);
        check($sformatf("100 edges counted in the reference domain (%0d)", counted), counted == 100);
        @(posedge clk_ref);
        start = $realtime;
        #500;
        fork
            pulse();
            begin
                @(posedge clk_div) rise = $realtime;
                @(negedge clk_div) fall = $realtime;
            end
            begin
                @(negedge clk_ref) ref_fall = $realtime;
            end
        join
        $display("  clk_div high from %0.0f to %0.0f ps after the reference edge", rise - start,
                 fall - start);
        check("clk_div rises with the divider edge", rise - start == 500.0);
        check("clk_div falls on the falling edge of ref", fall == ref_fall);

        // Count two edges in one reference period
        $display("Two edges in one cycle");
        repeat (4) @(posedge clk_ref);
        counted = 0;
        pulses  = 0;
        repeat (40) begin
            @(posedge clk_ref);
            #300 pulse();
            pulses++;
            if (pulses % 8 == 0) begin
                #3000 pulse();
                pulses++;
            end
        end
        repeat (4) @(posedge clk_ref);
        check($sformatf("%0d edges counted (%0d)", pulses, counted), counted == pulses);

        // Hold clk_div low without divider edges
        $display("Divider stopped");
        repeat (3) @(posedge clk_ref);
        counted = 0;
        repeat (20) begin
            @(posedge clk_ref);
            #100;
            if (clk_div) width_ok = 1'b0;
        end
        check("clk_div low and no edges while the divider is held", width_ok && counted == 0);

        // Hold the chain from running
        // The held chain forces div high about 0.6 ns after en_div falls on the falling edge of
        // ref, and keeps it high until after the release.
        $display("Hold and release");
        counted = 0;
        steps   = 0;
        repeat (10) begin
            @(posedge clk_ref);
            #500 pulse();
        end
        @(negedge clk_ref) running <= 1'b0;
        #600 div = 1'b1;
        repeat (6) @(posedge clk_ref);
        check($sformatf("the held chain's edge is not counted (%0d of 10 edges)", counted),
              counted == 10);
        check($sformatf("the held chain's edge gives no clk_div (%0d of 10 pulses)", steps),
              steps == 10);

        // Release: one step from the falling edge of ref after the converted edge
        steps = 0;
        @(negedge clk_ref) running <= 1'b1;
        @(posedge clk_ref) start = $realtime;
        #1500 div = 1'b0;
        fork
            begin
                @(posedge clk_div) rise = $realtime;
                @(negedge clk_div) fall = $realtime;
            end
        join
        $display("  release step from %0.0f to %0.0f ps after the converted edge's reference edge",
                 rise - start, fall - start);
        check("the release steps clk_div on the falling edge of ref after the restart edge",
              rise - start == PERIOD / 2);
        check("the release step ends on the next rising edge of ref", fall - start == PERIOD);
        #500;
        check("the release step and the first divider edge are marked unpaired", unpaired);
        @(negedge clk_ref) #1;
        check("the second divider edge is paired again", !unpaired);
        counted = 0;
        repeat (10) begin
            @(posedge clk_ref);
            #500 pulse();
        end
        repeat (4) @(posedge clk_ref);
        check($sformatf("one release step and then every edge (%0d pulses, %0d counted)", steps,
              counted), steps == 11 && counted == 10);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule : tb_div_clock
