// Band search testbench
module tb_band_search;

    localparam int  PERIOD  = 8000;
    localparam real VLOW    = 0.40;
    localparam real VMID    = 0.60;
    localparam real VHIGH   = 0.80;
    localparam real DTC_LAG = 500.0;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       div     = 1'b0;
    logic       q       = 1'b0;
    logic       start   = 1'b0;
    logic       clk_div;
    logic [1:0] edges;
    logic [3:0] band;
    logic       preset_low;
    logic       preset_high;
    logic       div_run;
    logic       en_div = 1'b0;
    logic       busy;
    logic       done;
    logic       fail;

    // QVCO stand-in: f = base + step x band + gain x (vtune - 0.35 V), in Hz
    real base_hz = 2.75e9;
    real step_hz = 45.0e6;
    real kvco    = 175.0e6;
    real target_hz;
    real restart_offset = 0.0;

    int  passed = 0;
    int  failed = 0;
    int  steps  = 0;
    bit  presets_ok;

    div_clock divider_clock (
        .div (div), .clk_ref (clk_ref), .rst_n (rst_n), .running (en_div), .clk_div (clk_div),
        .releasing (), .edges (edges)
    );

    band_search dut (
        .clk_ref (clk_ref), .rst_n (rst_n), .start (start), .edges (edges), .q (q),
        .band (band), .preset_low (preset_low), .preset_high (preset_high), .div_run (div_run),
        .busy (busy), .done (done), .fail (fail)
    );

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    function automatic real vco_hz(input int b, input real vtune);
        return base_hz + step_hz * b + kvco * (vtune - 0.35);
    endfunction

    function automatic real preset_vtune(input logic low, input logic high);
        if (low && high)
            return VMID;
        else if (low)
            return VLOW;
        else if (high)
            return VHIGH;
        return VMID;
    endfunction

    // Divider and sampler stand-in
    // The restart request is launched on the falling edge of ref, taken on the next converted
    // reference edge, and the first divider edge follows one division later. The QVCO takes
    // the band one reference edge after the search sets it, as through the register in
    // pll_core, and the divider's phase runs on across a change of band. The sampler compares
    // the parity of the divider edges before each converted reference edge with that of the
    // reference edges, as the toggle does, so it also reads early when the divider is two
    // edges ahead.
    logic [3:0] vco_band = 4'd8;
    real        anchor_time;
    real        anchor_phase;
    real        division_ps;
    int         div_count;
    int         ref_count;

    function automatic real division_now();
        return 8000.0 * target_hz / vco_hz(vco_band, preset_vtune(preset_low, preset_high));
    endfunction

    function automatic real edge_time(input int index);
        return anchor_time + (index - anchor_phase) * division_ps;
    endfunction

    always @(negedge clk_ref)
        en_div <= div_run;

    always @(posedge clk_ref)
        vco_band <= band;

    // Carry the divider's phase over a change of band
    always @(vco_band) begin
        if (div_count >= 0 && $realtime > anchor_time) begin
            anchor_phase = anchor_phase + ($realtime - anchor_time) / division_ps;
            anchor_time  = $realtime;
        end
        division_ps = division_now();
    end

    always @(posedge clk_ref) begin
        if (en_div && div_count < 0) begin
            anchor_time  = $realtime + DTC_LAG + restart_offset;
            anchor_phase = 0.0;
            division_ps  = division_now();
            div_count    = 0;
            ref_count    = 0;
            steps++;
            if (!(preset_low && preset_high) && !(band == 0 || band == 15))
                presets_ok = 1'b0;
        end else if (!en_div) begin
            div_count = -1;
        end else begin
            ref_count++;
        end
    end

    // Sample at the converted reference edge and retime on the falling edge
    always @(posedge clk_ref) begin
        #2;
        if (div_count >= 0 && ref_count > 0) begin
            int prior;
            prior = 0;
            while (edge_time(prior + 1) < $realtime - 2 + DTC_LAG)
                prior++;
            q <= #(PERIOD / 2 - 2) ((prior - ref_count) % 2 == 0);
        end
    end

    // Raise div 540 ps after a running chain is held, as the chain does
    int held_edges = 0;

    always @(negedge en_div) begin
        if (div_count >= 0) begin
            #540 div = 1'b1;
            held_edges++;
            #1000 div = 1'b0;
        end
    end

    // Give each divider edge of this reference period, after the band has been taken
    initial begin
        div_count = -1;
        forever begin
            real next_edge;
            real period_end;
            @(posedge clk_ref);
            #1;
            period_end = $realtime - 1 + PERIOD;
            while (div_count >= 0 && en_div) begin
                next_edge = edge_time(div_count + 1);
                if (next_edge >= period_end + 1.0) break;
                if (next_edge > $realtime) #(next_edge - $realtime);
                if (div_count < 0 || !en_div) break;
                div = 1'b1;
                div_count++;
                #300 div = 1'b0;
            end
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

    // Run one search and compare with the band the model gives
    task automatic search(input string name, input real target, input int expected_band,
                          input bit expected_fail);
        int cycles;
        target_hz  = target;
        steps      = 0;
        presets_ok = 1'b1;
        $display("%s: target %0.2f MHz, restart offset %0.0f ps", name, target / 1.0e6,
                 restart_offset);
        @(negedge clk_ref) start = 1'b1;
        @(posedge clk_ref);
        #1;
        cycles = 1;
        while (!done && cycles < 1000) begin
            @(posedge clk_ref);
            cycles++;
        end
        #1;
        $display("  band %0d, cal_fail_band %0d after %0d steps, %0d cycles", band, fail, steps,
                 cycles);
        check($sformatf("%s keeps band %0d", name, expected_band), done && band == expected_band);
        check($sformatf("%s cal_fail_band = %0d", name, expected_fail), done && fail == expected_fail);
        check($sformatf("%s in at most 6 restarts and 600 cycles", name), steps <= 6 && cycles <= 600);
        check($sformatf("%s measures at mid-window except at the end bands", name), presets_ok);
        check($sformatf("%s releases the presets", name), !preset_low && !preset_high);
        @(negedge clk_ref) start = 1'b0;
        repeat (4) @(posedge clk_ref);
    endtask

    always @(posedge clk_ref)
        if (dut.state == 3'd3)
            $display("    step at band %0d: %0d edges, sign %0d, fast %0d%s", band, dut.count,
                     dut.sign, dut.pair ? dut.pair_fast : dut.fast,
                     dut.pair ? $sformatf(", pair with band %0d fast %0d", band - 1,
                                          dut.lower_fast) : "");

    function automatic real mid(input int b);
        return vco_hz(b, VMID);
    endfunction

    initial begin
        $display("Reset");
        #1 rst_n = 1'b0;
        #1;
        check("outputs known in reset", known({band, preset_low, preset_high, div_run, busy,
              done, fail, edges, clk_div}));
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;

        // Typical bank
        search("N = 24.56", 24.56 * 125.0e6, 6, 1'b0);
        search("N = 24.00", 24.00 * 125.0e6, 5, 1'b0);
        search("N = 25.12", 25.12 * 125.0e6, 8, 1'b0);

        // Targets 0.5 MHz either side of a band's mid-window frequency
        search("band 5 plus 0.5 MHz", mid(5) + 0.5e6, 5, 1'b0);
        search("band 5 minus 0.5 MHz", mid(5) - 0.5e6, 5, 1'b0);
        search("band 8 plus 0.5 MHz", mid(8) + 0.5e6, 8, 1'b0);
        search("band 9 minus 0.5 MHz", mid(9) - 0.5e6, 9, 1'b0);

        // A band just above the target, as band 14 at 25.12 in the slow corner
        search("band 14 minus 2 MHz", mid(14) - 2.0e6, 14, 1'b0);

        // Targets 2 MHz either side of the middle between two bands
        search("middle of bands 5 and 6 minus 2 MHz", mid(5) + 20.5e6, 5, 1'b0);
        search("middle of bands 5 and 6 plus 2 MHz", mid(5) + 24.5e6, 6, 1'b0);

        // Restart offsets of about one VCO period
        restart_offset = 330.0;
        search("band 5 plus 5 MHz, late restart", mid(5) + 5.0e6, 5, 1'b0);
        search("middle of bands 5 and 6 minus 2 MHz, late restart", mid(5) + 20.5e6, 5, 1'b0);
        search("middle of bands 5 and 6 plus 2 MHz, late restart", mid(5) + 24.5e6, 6, 1'b0);
        restart_offset = -330.0;
        search("band 5 minus 5 MHz, early restart", mid(5) - 5.0e6, 5, 1'b0);
        search("middle of bands 5 and 6 minus 2 MHz, early restart", mid(5) + 20.5e6, 5, 1'b0);
        search("middle of bands 5 and 6 plus 2 MHz, early restart", mid(5) + 24.5e6, 6, 1'b0);
        restart_offset = 0.0;

        // End bands inside and outside their reach
        search("below band 0 mid, inside its window", mid(0) - 20.0e6, 0, 1'b0);
        search("below the bank", vco_hz(0, VLOW) - 10.0e6, 0, 1'b1);
        search("between bands 0 and 1, nearer band 1", mid(0) + 30.0e6, 1, 1'b0);
        search("between bands 14 and 15, nearer band 15", mid(14) + 30.0e6, 15, 1'b0);
        search("above band 15 mid, inside its window", mid(15) + 20.0e6, 15, 1'b0);
        search("above the bank", vco_hz(15, VHIGH) + 10.0e6, 15, 1'b1);

        // A slow bank with wide steps
        base_hz = 2.60e9;
        step_hz = 60.0e6;
        kvco    = 150.0e6;
        search("wide steps, N = 24.56", 24.56 * 125.0e6, 7, 1'b0);
        search("wide steps, band 3 plus 0.5 MHz", mid(3) + 0.5e6, 3, 1'b0);
        search("wide steps, band 3 minus 0.5 MHz", mid(3) - 0.5e6, 3, 1'b0);

        check($sformatf("every search ran with the held chain's edges on div (%0d edges)",
              held_edges), held_edges > 0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule : tb_band_search
