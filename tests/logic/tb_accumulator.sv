// Accumulator and pipeline testbench
module tb_accumulator;

    localparam int CASES      = 5;
    localparam int DIVISIONS  = 1200;
    localparam int PERIOD     = 8000;
    localparam int PULSE      = 320;
    localparam int READ_DELAY = 640;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n;
    logic [3:0]  p_out    [CASES];
    logic [7:0]  code_out [CASES];

    string       names [CASES];
    int          nints [CASES];
    longint      fracs [CASES];
    longint      gains [CASES];

    int          passed = 0;
    int          failed = 0;

    // Cases under test
    accumulator case_2456 (.clk_div(clk_div), .clk_ref(clk_ref), .rst_n(rst_n), .nint(5'd24),
        .frac(24'd9395241), .gain(10'd521), .p(p_out[0]), .code(code_out[0]));
    accumulator case_24002 (.clk_div(clk_div), .clk_ref(clk_ref), .rst_n(rst_n), .nint(5'd24),
        .frac(24'd33554), .gain(10'd521), .p(p_out[1]), .code(code_out[1]));
    accumulator case_2512 (.clk_div(clk_div), .clk_ref(clk_ref), .rst_n(rst_n), .nint(5'd25),
        .frac(24'd2013266), .gain(10'd510), .p(p_out[2]), .code(code_out[2]));
    accumulator case_25995 (.clk_div(clk_div), .clk_ref(clk_ref), .rst_n(rst_n), .nint(5'd25),
        .frac(24'd16693330), .gain(10'd1023), .p(p_out[3]), .code(code_out[3]));
    accumulator case_24 (.clk_div(clk_div), .clk_ref(clk_ref), .rst_n(rst_n), .nint(5'd24),
        .frac(24'd0), .gain(10'd521), .p(p_out[4]), .code(code_out[4]));

    initial begin
        names[0] = "24.56";   nints[0] = 24; fracs[0] = 9395241;  gains[0] = 521;
        names[1] = "24.002";  nints[1] = 24; fracs[1] = 33554;    gains[1] = 521;
        names[2] = "25.12";   nints[2] = 25; fracs[2] = 2013266;  gains[2] = 510;
        names[3] = "25.995";  nints[3] = 25; fracs[3] = 16693330; gains[3] = 1023;
        names[4] = "24.0";    nints[4] = 24; fracs[4] = 0;        gains[4] = 521;
    end

    // Reference clock
    always #(PERIOD / 2) clk_ref = ~clk_ref;

    function automatic int expected_code(longint residue, longint gain);
        longint steps;
        steps = (gain * ((64'd1 << 24) - residue) + (64'd1 << 25)) >> 26;
        return (steps > 255) ? 255 : int'(steps);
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

    task automatic check_known(input string when);
        bit ok;
        ok = 1'b1;
        for (int i = 0; i < CASES; i++)
            if ($isunknown(p_out[i]) || $isunknown(code_out[i])) begin
                ok = 1'b0;
                $display("  N = %s: p = %b, code = %b", names[i], p_out[i], code_out[i]);
            end
        check($sformatf("all outputs known %s", when), ok);
    endtask

    // Run the divider at one offset from the reference rising edge
    task automatic run_offset(input int offset);
        longint residue [CASES];
        bit     carry   [CASES];
        int     ratio_errors [CASES];
        int     code_errors  [CASES];
        int     hold_errors  [CASES];
        logic [3:0] p_before [CASES];
        int     ratio_counts [CASES][24:26];
        int     ratio;
        int     code;

        $display("Divider edge %0d ps after the reference edge", offset);

        // Reset
        rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        check_known("in reset");
        @(negedge clk_ref);
        #1000 rst_n = 1'b1;

        // Let p take its first ratio
        repeat (6) @(posedge clk_ref);

        for (int i = 0; i < CASES; i++) begin
            residue[i]      = 0;
            carry[i]        = 1'b0;
            ratio_errors[i] = 0;
            code_errors[i]  = 0;
            hold_errors[i]  = 0;
            for (int m = 24; m <= 26; m++)
                ratio_counts[i][m] = 0;
        end

        // Step through the divisions
        for (int k = 0; k < DIVISIONS; k++) begin
            @(posedge clk_ref);

            // Code at reference edge k pairs with a(k)
            if (k >= 1)
                for (int i = 0; i < CASES; i++) begin
                    code = code_out[i];
                    if (code !== expected_code(residue[i], gains[i])) begin
                        if (code_errors[i] == 0)
                            $display("  N = %s: code %0d at reference edge %0d, expected %0d",
                                     names[i], code, k, expected_code(residue[i], gains[i]));
                        code_errors[i]++;
                    end
                end

            // Divider edge k, then the cells read p for division k+1
            #(offset - 1);
            for (int i = 0; i < CASES; i++)
                p_before[i] = p_out[i];
            #1 clk_div = 1'b1;
            #(PULSE) clk_div = 1'b0;
            #(READ_DELAY - PULSE);
            for (int i = 0; i < CASES; i++) begin
                longint total;
                if (k >= 1) begin
                    total      = residue[i] + fracs[i];
                    carry[i]   = total[24];
                    residue[i] = total % (64'd1 << 24);
                end
                if (p_out[i] !== p_before[i])
                    hold_errors[i]++;
                ratio = 16 + p_out[i];
                if (ratio != nints[i] + carry[i]) begin
                    if (ratio_errors[i] == 0)
                        $display("  N = %s: ratio %0d for division %0d, expected %0d",
                                 names[i], ratio, k + 1, nints[i] + carry[i]);
                    ratio_errors[i]++;
                end else begin
                    ratio_counts[i][ratio]++;
                end
            end
        end

        // Report each case
        for (int i = 0; i < CASES; i++) begin
            $display("  N = %s: ratios 24/25/26 used %0d/%0d/%0d times", names[i],
                     ratio_counts[i][24], ratio_counts[i][25], ratio_counts[i][26]);
            check($sformatf("N = %s ratio sequence over %0d divisions", names[i], DIVISIONS),
                  ratio_errors[i] == 0);
            check($sformatf("N = %s p held through the read window", names[i]),
                  hold_errors[i] == 0);
            check($sformatf("N = %s code sequence over %0d reference edges", names[i], DIVISIONS - 1),
                  code_errors[i] == 0);
        end
        check_known("after the run");
    endtask

    initial begin
        rst_n = 1'b0;
        #1;
        check_known("at start of reset");
        run_offset(200);
        run_offset(900);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
