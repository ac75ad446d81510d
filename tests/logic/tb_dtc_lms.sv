// DTC gain LMS testbench
module tb_dtc_lms;

    localparam int  PERIOD   = 8000;
    localparam int  DIV_LAG  = 500;
    localparam real ALPHA    = 0.15;
    localparam real TWO_24   = 16777216.0;
    localparam real DECAY    = 0.98;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n;
    logic        load  = 1'b0;
    logic        train = 1'b0;
    logic        track = 1'b0;
    logic [4:0]  nint  = 5'd24;
    logic [23:0] frac  = 24'd0;
    logic [9:0]  gain_init = 10'd521;
    logic [7:0]  step_coarse = 8'd32;
    logic [7:0]  step_fine   = 8'd4;
    logic [15:0] train_cycles = 16'd500;
    logic        q = 1'b0;
    logic        unpaired = 1'b0;
    logic [4:0]  nint_used;
    logic [23:0] frac_used;
    logic [9:0]  gain;
    logic        done;
    logic        fail;
    logic [3:0]  p;
    logic [7:0]  code;

    int passed = 0;
    int failed = 0;

    dtc_lms dut (
        .clk_div (clk_div), .rst_n (rst_n), .load (load), .train (train), .track (track),
        .nint (nint), .frac (frac), .gain_init (gain_init), .step_coarse (step_coarse),
        .step_fine (step_fine), .train_cycles (train_cycles), .q (q), .unpaired (unpaired),
        .nint_used (nint_used),
        .frac_used (frac_used), .gain (gain), .done (done), .fail (fail)
    );

    accumulator fraction (
        .clk_div (clk_div), .clk_ref (clk_ref), .rst_n (rst_n), .nint (nint_used),
        .frac (frac_used), .gain (gain), .p (p), .code (code)
    );

    // Reference and stretched divider clocks in lock
    always #(PERIOD / 2) clk_ref = ~clk_ref;

    always @(posedge clk_ref) begin
        #(DIV_LAG) clk_div = 1'b1;
    end

    always @(negedge clk_ref)
        clk_div = 1'b0;

    // Loop stand-in
    // Divider edge k comes r(k) VCO periods early, and the DTC delays reference edge k by code
    // steps. A first-order loop removes the mean of the difference, and the sampler reads the
    // rest as early or late on the falling edge. A change of frac_used can add a swing that
    // decays by DECAY a cycle, as the real loop's phase does after a step of N.
    real         step_ps = 2.5;
    real         offset  = 0.0;
    real         r_now   = 0.0;
    real         r_last  = 0.0;
    real         r_history [0:3];
    int          cycle   = 0;
    real         swing_ps = 0.0;
    real         swing    = 0.0;
    logic [23:0] frac_seen = 24'd0;
    bit          invert    = 1'b0;

    always @(posedge clk_ref) begin
        real period_ps;
        real phase;
        period_ps = PERIOD / (real'(nint_used) + real'(frac_used) / TWO_24);
        r_now  = r_last;
        r_last = real'(fraction.residue) / TWO_24;
        phase  = -r_now * period_ps - real'(code) * step_ps + offset;
        offset = offset - ALPHA * phase;
        if (frac_used != frac_seen)
            swing = swing_ps;
        frac_seen = frac_used;
        q <= #(PERIOD / 2) ((phase + swing < 0.0) ^ invert);
        swing = swing * DECAY;
        r_history[3] = r_history[2];
        r_history[2] = r_history[1];
        r_history[1] = r_history[0];
        r_history[0] = r_now;
        cycle++;
    end

    // Watch each gain update
    // The update at divider edge m pairs q(m - 1) with r(m - 1), the second entry of the
    // history at that edge. A wrap just before it lies between the third entry and the second,
    // and a wrap just after it between the second and the first.
    int  updates    = 0;
    int  misplaced  = 0;

    always @(posedge clk_div) begin
        logic [13:0] previous;
        logic [1:0]  state_before;
        bit          wrap_before;
        bit          wrap_after;
        bit          expected;
        bit          near;
        near         = (dut.frac_used < 24'h040000) || (dut.frac_used > 24'hfc0000);
        previous     = dut.gain_fine;
        state_before = dut.state;
        wrap_before  = frac_used[23] ? r_history[1] > r_history[2] : r_history[1] < r_history[2];
        wrap_after   = frac_used[23] ? r_history[0] > r_history[1] : r_history[0] < r_history[1];
        #1;
        if (dut.gain_fine != previous && (state_before == 2'd1 || state_before == 2'd3) && !fail) begin
            updates++;
            expected = near ? wrap_before : (wrap_before || wrap_after);
            if (!expected) misplaced++;
        end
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

    function automatic real ideal_gain(input int n_int, input longint n_frac, input real step);
        return 4.0 * PERIOD / (real'(n_int) + real'(n_frac) / TWO_24) / step;
    endfunction

    task automatic restart(input int n_int, input longint n_frac, input int start_gain,
                           input real step);
        train   = 1'b0;
        track   = 1'b0;
        rst_n   = 1'b0;
        nint    = 5'(n_int);
        frac    = 24'(n_frac);
        gain_init = 10'(start_gain);
        step_ps = step;
        offset  = 0.0;
        r_last  = 0.0;
        repeat (2) @(posedge clk_ref);
        rst_n = 1'b1;
        load  = 1'b1;
        repeat (4) @(posedge clk_ref);
        load  = 1'b0;
        repeat (4) @(posedge clk_ref);
        updates   = 0;
        misplaced = 0;
    endtask

    // Train, load the target, then track
    task automatic train_case(input string name, input int n_int, input longint n_frac,
                              input int start_gain, input real step, input int track_cycles);
        int     cycles;
        real    target;
        real    error;
        longint previous;
        longint n_target;
        longint expected;
        bit     scale_ok;

        target = ideal_gain(n_int, n_frac, step);
        $display("%s: N = %0d + %0d / 2^24, DTC step %0.3f ps, start %0d, ideal %0.1f", name,
                 n_int, n_frac, step, start_gain, target);
        restart(n_int, n_frac, start_gain, step);

        // Check the training fraction
        train = 1'b1;
        repeat (6) @(posedge clk_ref);
        check($sformatf("%s trains a sixteenth towards one half", name),
              nint_used == n_int &&
              longint'(frac_used) == (n_frac >= 8388608 ? n_frac - 1048576 : n_frac + 1048576));

        // Wait for the load, and check the scaling
        cycles   = 6;
        scale_ok = 1'b1;
        while (!done && cycles < 700) begin
            @(posedge clk_div);
            #2;
            cycles++;
            if (dut.state == 2'd2 && dut.divide_step == 3'd6) begin
                previous   = dut.gain_fine;
                n_target = {nint, frac};
                expected = (previous * 64'd1048576) / n_target;
                expected = n_frac >= 8388608 ? previous - expected : previous + expected;
                @(posedge clk_div);
                #2;
                cycles++;
                scale_ok = (dut.gain_fine == expected);
                $display("  scaled %0.3f to %0.3f LSB, expected %0.3f", previous / 16.0,
                         dut.gain_fine / 16.0, expected / 16.0);
            end
        end
        error = real'(gain) - target;
        $display("  trained gain %0d after %0d cycles (%0d updates, %0d outside their cycles)",
                 gain, cycles, updates, misplaced);
        check($sformatf("%s done within 520 cycles", name), done && cycles <= 520);
        check($sformatf("%s scales the gain by the ratio of the two N", name), scale_ok);
        check($sformatf("%s loads the target fraction", name),
              nint_used == n_int && longint'(frac_used) == n_frac);
        check($sformatf("%s trained gain within 3 LSB of %0.1f (%0d)", name, target, gain),
              error <= 3.0 && error >= -3.0);
        check($sformatf("%s no cal_fail_lms", name), !fail);

        // Track
        train = 1'b0;
        track = 1'b1;
        repeat (track_cycles) @(posedge clk_ref);
        error = real'(gain) - target;
        check($sformatf("%s gain after %0d cycles of tracking within 3 LSB (%0d)", name,
              track_cycles, gain), error <= 3.0 && error >= -3.0);
        check($sformatf("%s updates only in their own cycles (%0d of %0d outside)", name,
              misplaced, updates), misplaced == 0 && updates > 0);
    endtask

    initial begin
        real    target;
        int     start_gain;
        int     changes;

        $display("Reset");
        #1 rst_n = 1'b0;
        #1;
        check("outputs known in reset", known({nint_used, frac_used, gain, done, fail, p, code}));

        train_case("N = 24.56", 24, 9395241, 521, 2.5, 2000);
        train_case("N = 24.56 from 40% low", 24, 9395241, 313, 2.5, 2000);
        train_case("N = 24.56 from 70% high", 24, 9395241, 886, 2.5, 2000);
        train_case("N = 24.002", 24, 33554, 313, 2.5, 3000);
        train_case("N = 24.995", 24, 16693330, 886, 2.5, 3000);
        train_case("N = 25.0025", 25, 41943, 521, 2.5, 3000);
        train_case("N = 25.12", 25, 2013266, 600, 2.5, 2000);
        train_case("N = 24.5, slow converter", 24, 8388608, 400, 3.7, 2000);

        // Train through the loop's swing after each step of N
        swing_ps = 250.0;
        train_case("N = 25.0025, 250 ps swing", 25, 41943, 600, 2.5, 3000);
        train_case("N = 24.002, 250 ps swing", 24, 33554, 450, 2.5, 3000);
        train_case("N = 24.56, 250 ps swing", 24, 9395241, 600, 2.5, 2000);
        swing_ps = 0.0;

        // Follow a 5% change of the converter after training near an integer
        train_case("N = 24.002, converter 5% slower after training", 24, 33554, 521, 2.5, 100);
        step_ps = 2.5 * 1.05;
        target  = ideal_gain(24, 33554, step_ps);
        repeat (80000) @(posedge clk_ref);
        check($sformatf("N = 24.002 follows to %0.1f within 3 LSB (%0d)", target, gain),
              real'(gain) - target <= 3.0 && real'(gain) - target >= -3.0);
        check($sformatf("N = 24.002 updates only after wraps (%0d of %0d outside)", misplaced,
              updates), misplaced == 0 && updates > 0);

        train_case("N = 24.995, converter 5% faster after training", 24, 16693330, 521, 2.5, 100);
        step_ps = 2.5 * 0.95;
        target  = ideal_gain(24, 16693330, step_ps);
        repeat (40000) @(posedge clk_ref);
        check($sformatf("N = 24.995 follows to %0.1f within 3 LSB (%0d)", target, gain),
              real'(gain) - target <= 3.0 && real'(gain) - target >= -3.0);

        // Freeze at fraction 0
        $display("N = 24.0: frozen");
        restart(24, 0, 600, 2.5);
        track   = 1'b1;
        changes = 0;
        repeat (5000) begin
            @(posedge clk_ref);
            if (gain != 10'd600) changes++;
        end
        check($sformatf("gain frozen at fraction 0 (%0d cycles off 600)", changes), changes == 0);
        check("code fixed at gain / 4 at fraction 0", code == 8'd150);

        // Take no update while the sign belongs to no pair
        $display("N = 24.5: no update while unpaired");
        restart(24, 8388608, 500, 2.5);
        track    = 1'b1;
        unpaired = 1'b1;
        changes  = 0;
        repeat (2000) begin
            @(posedge clk_ref);
            if (gain != 10'd500) changes++;
        end
        check($sformatf("gain held at 500 while unpaired (%0d cycles off)", changes), changes == 0);
        unpaired = 1'b0;
        repeat (2000) @(posedge clk_ref);
        check($sformatf("gain moves once paired again (%0d)", gain), gain > 10'd500);
        track = 1'b0;

        // Run out of converter range
        $display("N = 24.56, converter range too short");
        restart(24, 9395241, 521, 1.0);
        train = 1'b1;
        repeat (700) @(posedge clk_ref);
        $display("  gain %0d, done %0d, cal_fail_lms %0d", gain, done, fail);
        check("cal_fail_lms raised with the gain at full scale", fail && gain == 10'd1023);

        // Run the gain to zero with the sampler's sign inverted
        $display("N = 24.56, sampler sign inverted");
        invert = 1'b1;
        restart(24, 9395241, 521, 1.0);
        train = 1'b1;
        repeat (700) @(posedge clk_ref);
        $display("  gain %0d, done %0d, cal_fail_lms %0d", gain, done, fail);
        check("cal_fail_lms raised with the gain at zero", fail && gain == 10'd0);
        invert = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule : tb_dtc_lms
