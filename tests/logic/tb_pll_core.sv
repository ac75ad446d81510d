// PLL logic core testbench
module tb_pll_core;

    localparam int  PERIOD      = 8000;
    localparam real DTC_BASE    = 150.0;
    localparam real SAMPLER_LAG = 16.0;
    localparam real TRIM_STEP   = 0.5;
    localparam real READ_DELAY  = 640.0;
    localparam real KP          = 4.0e-4;
    localparam real KI          = 2.0e-5;
    localparam int  RING        = 256;
    // Restart cell and chain at typ on the schematic: the first divider edge comes 1298 ps after
    // the converted edge and the count held by the chain at 3.07 GHz (restart bench, sign-off
    // run of 8bbf6cf), taken as 4 VCO periods and a fixed remainder. A chain held from running
    // raises div HOLD_EDGE after en_div falls and keeps it high until RELEASE_FALL after the
    // release.
    localparam int  LATENCY_PERIODS = 4;
    localparam real REMAINDER    = 1298.0 - 4.0e12 / 3.07e9;
    localparam real HOLD_EDGE    = 540.0;
    localparam real RELEASE_FALL = 1000.0;
    // At slow the last cell reads p of the first division up to 3.1 ns after the converted edge,
    // which comes 1.6 ns later there than this testbench's converter gives it
    localparam real FIRST_READ   = 4700.0;

    logic        clk_ref = 1'b0;
    logic        div     = 1'b0;
    logic        q       = 1'b0;
    logic        rst_n;
    logic        vtune_low  = 1'b0;
    logic        vtune_high = 1'b0;
    logic [3:0]  addr  = '0;
    logic [15:0] wdata = '0;
    logic        we    = 1'b0;
    logic [15:0] rdata;
    logic        preset_high;
    logic        preset_low;
    logic        en_cp;
    logic        en_dtc;
    logic        en_div;
    logic        en_buf;
    logic        vco_sleep;
    logic        bias_sleep;
    logic [1:0]  icp;
    logic [3:0]  band;
    logic [5:0]  trim;
    logic [7:0]  code;
    logic [3:0]  p;

    int passed = 0;
    int failed = 0;

    pll_core dut (
        .clk_ref (clk_ref), .div (div), .q (q), .rst_n (rst_n),
        .vtune_low (vtune_low), .vtune_high (vtune_high),
        .addr (addr), .wdata (wdata), .we (we), .rdata (rdata),
        .preset_high (preset_high), .preset_low (preset_low), .en_cp (en_cp), .en_dtc (en_dtc),
        .en_div (en_div), .en_buf (en_buf), .vco_sleep (vco_sleep), .bias_sleep (bias_sleep),
        .icp (icp), .band (band), .trim (trim), .code (code), .p (p)
    );

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    // Analog stand-ins
    // QVCO: f = 2.75 GHz + 45 MHz x band + 175 MHz/V x (vtune - 0.35 V). The presets hold vtune
    // at 0.40 V, 0.80 V, or 0.60 V with both on. The pump and filter are a proportional and
    // integral update of vtune at every pair of edges, which settles where the divider edge is
    // offset ps after the converted reference edge. The sampler reads the divider toggle
    // SAMPLER_LAG + (trim - 32) x 0.5 ps after the converted reference edge.
    real step_ps = 2.5;
    real offset  = 0.0;
    real q_delay = 0.0;
    real vtune   = 0.6;
    real v_hold  = 0.6;
    bit  running = 1'b0;
    int  generation = 0;
    int  ref_index  = 0;
    int  div_index  = 0;
    real dtc_time [RING];
    real div_time [RING];
    real next_div;
    real last_phase = 0.0;
    real restart_phase = 0.0;
    int  pairs = 0;
    event dtc_edge;

    function automatic real vco_hz();
        return 2.75e9 + 45.0e6 * band + 175.0e6 * (vtune - 0.35);
    endfunction

    function automatic real vco_ps();
        return 1.0e12 / vco_hz();
    endfunction

    // Hold vtune on a preset
    always @(preset_low or preset_high) begin
        if (preset_low && preset_high)
            v_hold = 0.60;
        else if (preset_low)
            v_hold = 0.40;
        else if (preset_high)
            v_hold = 0.80;
        if (preset_low || preset_high)
            vtune = v_hold;
    end

    always @(vtune) begin
        vtune_low  = (vtune < 0.45);
        vtune_high = (vtune > 0.75);
    end

    // Converted reference edge
    always @(posedge clk_ref) begin
        real delay;
        if (en_dtc) begin
            delay = DTC_BASE + real'(code) * step_ps;
            #(delay);
            -> dtc_edge;
        end
    end

    // Pump, filter and loop
    task automatic pair(input int index);
        real phase;
        phase      = div_time[index % RING] - dtc_time[index % RING];
        last_phase = phase;
        if (index == 1)
            restart_phase = phase;
        pairs++;
        if (en_cp && !preset_low && !preset_high) begin
            v_hold = v_hold + KI * (phase - offset);
            vtune  = v_hold + KP * (phase - offset);
        end
    endtask

    // Restart the divider, count reference edges, and sample
    // The restart cell loads the first count from p on the converted reference edge. It gives no
    // edge on div as it releases the chain.
    int  restart_ratio;
    int  held_edges = 0;
    real release_time = 0.0;
    int  first_read_misses = 0;

    always @(dtc_edge) begin
        int   prior;
        int   index;
        real  sample_time;
        if (en_div && !running && !vco_sleep) begin
            generation++;
            running       = 1'b1;
            ref_index     = 0;
            div_index     = 0;
            restart_ratio = 16 + p;
            release_time  = $realtime;
            next_div      = $realtime + (restart_ratio + LATENCY_PERIODS) * vco_ps() + REMAINDER;
            if (div) begin
                #(RELEASE_FALL) div = 1'b0;
            end
        end else if (!en_div) begin
            running = 1'b0;
            generation++;
        end else if (running) begin
            ref_index++;
            index = ref_index;
            dtc_time[index % RING] = $realtime;
            if (div_index >= index)
                pair(index);
            sample_time = $realtime + SAMPLER_LAG + (real'(trim) - 32.0) * TRIM_STEP;
            #(SAMPLER_LAG + 20.0);
            prior = div_index;
            while (prior > 0 && div_time[prior % RING] >= sample_time)
                prior--;
            q <= #(PERIOD / 2 - SAMPLER_LAG - 20.0 + q_delay) ((prior - index) % 2 == 0);
        end
    end

    // Hold the chain from running
    always @(negedge en_div) begin
        if (running) begin
            running = 1'b0;
            generation++;
            #(HOLD_EDGE);
            div = 1'b1;
            held_edges++;
        end
    end

    // Watch the pipeline in lock
    // p must hold from 1 ns before each divider edge until the cells read it, and the code
    // may change only after the converted edge has left the DTC and before the falling edge
    // of ref enters it.
    real ref_rise   = 0.0;
    real dtc_passed = 0.0;
    real p_changed  = 0.0;
    int  p_misses    = 0;
    int  code_misses = 0;

    always @(posedge clk_ref)
        ref_rise = $realtime;

    always @(dtc_edge)
        dtc_passed = $realtime;

    always @(p) begin
        p_changed = $realtime;
        if (running && div_index == 0 && $realtime < release_time + FIRST_READ)
            first_read_misses++;
    end

    always @(code)
        if (dut.lock && !(dtc_passed > ref_rise && $realtime > dtc_passed &&
                          $realtime < ref_rise + PERIOD / 2))
            code_misses++;

    // Divider
    initial begin
        int mine;
        forever begin
            wait (running);
            mine = generation;
            while (running && generation == mine) begin
                if (next_div > $realtime)
                    #(next_div - $realtime);
                if (!running || generation != mine)
                    break;
                div_index++;
                div_time[div_index % RING] = $realtime;
                div = 1'b1;
                if (ref_index >= div_index)
                    pair(div_index);
                #(300) div = 1'b0;
                #(READ_DELAY - 300.0);
                if (dut.lock && p_changed > div_time[div_index % RING] - 1000.0)
                    p_misses++;
                next_div = div_time[div_index % RING] + (16 + p) * vco_ps();
            end
        end
    end

    // Report each band step and each state
    always @(posedge clk_ref) begin
        if (dut.search.state == 3'd3)
            $display("    band %0d: %0d edges, sign %0d", band, dut.search.count, dut.search.sign);
    end

    logic [3:0] state_seen = 4'd0;
    always @(posedge clk_ref) begin
        #1;
        if (dut.state != state_seen)
            $display("    %0t ns: state %0d, trim %0d, settled %0d, vtune %0.4f", $time / 1000,
                     dut.state, trim, dut.settled, vtune);
        state_seen = dut.state;
    end

    // Stop a run that hangs, and count it as a failure
    initial begin
        #(2_000_000_000);
        $display("  FAIL  testbench timed out at %0t ps", $time);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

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

    task automatic read(input int where, output logic [15:0] value);
        @(negedge clk_ref);
        addr = 4'(where);
        #1 value = rdata;
    endtask

    // Count output bits that are x or z
    function automatic int unknown_outputs();
        logic [48:0] outputs;
        int count;
        outputs = {rdata, preset_high, preset_low, en_cp, en_dtc, en_div, en_buf, vco_sleep,
                   bias_sleep, icp, band, trim, code, p};
        count = 0;
        for (int i = 0; i < 49; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    // Wait for the lock bit of the status register
    task automatic wait_lock(input int limit, output int cycles);
        logic [15:0] status;
        cycles = -1;
        for (int i = 0; i < limit; i += 8) begin
            repeat (7) @(posedge clk_ref);
            read(13, status);
            if (status[0]) begin
                cycles = i + 8;
                break;
            end
        end
    endtask

    // Start from the off state with new settings
    task automatic cold_start(input int n_int, input int n_frac, input real dtc_step,
                              input real static_offset);
        write(0, 0);
        repeat (4) @(posedge clk_ref);
        step_ps = dtc_step;
        offset  = static_offset;
        vtune   = 0.6;
        v_hold  = 0.6;
        write(1, n_int + (4 << 8));
        write(2, n_frac & 16'hffff);
        write(3, n_frac >> 16);
        write(0, 1);
    endtask

    // Check a cold lock and the values it settles at
    task automatic lock_case(input string name, input int n_int, input int n_frac,
                             input real dtc_step, input real static_offset, input bit lms_runs);
        int          cycles;
        logic [15:0] status;
        logic [15:0] live_gain;
        real         target_hz;
        real         ideal;
        real         phase_min;
        real         phase_max;
        int          expected_trim;
        int          expected_band;
        target_hz = 125.0e6 * (n_int + n_frac / 16777216.0);
        expected_band = $rtoi((target_hz - 2.75e9 - 175.0e6 * (0.60 - 0.35)) / 45.0e6 + 0.5);
        ideal     = 4.0 * 1.0e12 / target_hz / dtc_step;
        expected_trim = 32 + $rtoi((static_offset - SAMPLER_LAG) / TRIM_STEP);
        $display("%s: N = %0.6f, DTC step %0.2f ps, static offset %0.1f ps", name,
                 n_int + n_frac / 16777216.0, dtc_step, static_offset);
        cold_start(n_int, n_frac, dtc_step, static_offset);
        p_misses    = 0;
        code_misses = 0;
        wait_lock(2500, cycles);
        read(13, status);
        read(15, live_gain);
        $display("  lock after %0d cycles (%0.1f us), band %0d, vtune %0.4f V, trim %0d, gain %0d",
                 cycles, cycles * 0.008, band, vtune, trim, live_gain);
        check($sformatf("%s locks within 20 us", name), cycles > 0 && cycles <= 2500);
        check($sformatf("%s keeps band %0d, the nearest to the target at 0.60 V", name,
              expected_band), band == expected_band);
        check($sformatf("%s no calibration failure", name), status[3:2] == 2'b00);
        check($sformatf("%s state TRACK", name), status[11:8] == 4'd6);

        // Watch the phase in lock
        phase_min = 1.0e9;
        phase_max = -1.0e9;
        repeat (200) begin
            @(posedge clk_ref);
            #(PERIOD / 2);
            if (last_phase < phase_min) phase_min = last_phase;
            if (last_phase > phase_max) phase_max = last_phase;
        end
        $display("  phase %0.2f to %0.2f ps over 200 cycles, target %0.1f ps", phase_min,
                 phase_max, static_offset);
        check($sformatf("%s phase within 5 ps of the offset", name),
              phase_min > static_offset - 5.0 && phase_max < static_offset + 5.0);
        check($sformatf("%s trim within 3 of %0d (%0d)", name, expected_trim, trim),
              trim >= expected_trim - 3 && trim <= expected_trim + 3);
        if (lms_runs)
            check($sformatf("%s gain within 3 LSB of %0.1f (%0d)", name, ideal, live_gain),
                  real'(live_gain) - ideal <= 3.0 && real'(live_gain) - ideal >= -3.0);
        else
            check($sformatf("%s gain kept at 521 (%0d)", name, live_gain), live_gain == 16'd521);
        check($sformatf("%s still locked", name), dut.lock);
        check($sformatf("%s p held through every read in lock (%0d misses)", name, p_misses),
              p_misses == 0);
        check($sformatf("%s code changed only between the edges in lock (%0d misses)", name,
              code_misses), code_misses == 0);
    endtask

    initial begin
        int          unknown;
        int          cycles;
        int          wake_cycle;
        int          first_pair;
        real         first_phase;
        real         expected_phase;
        logic [15:0] status;
        logic [3:0]  band_before;
        logic [5:0]  trim_before;
        logic [9:0]  gain_before;
        logic [3:0]  p_before;
        real         vtune_before;
        bit          order_ok;
        logic [1:0]  carries_seen;
        logic [23:0] residue_before;
        logic        carry_before;
        int          edges_before;

        // Count unknown outputs in reset and after it
        $display("Reset");
        #1 rst_n = 1'b0;
        #1;
        unknown = unknown_outputs();
        $display("  %0d output bits unknown in reset", unknown);
        check("no unknown output in reset", unknown == 0);
        repeat (3) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;
        repeat (5) @(posedge clk_ref);
        #1;
        unknown = unknown_outputs();
        $display("  %0d output bits unknown 5 cycles after reset", unknown);
        check("no unknown output 5 cycles after reset", unknown == 0);
        check("bias and QVCO on after reset", !bias_sleep && !vco_sleep);
        check("pump off and divider held in bias wait", !en_cp && !en_div);

        // Cold locks
        write(0, 0);
        lock_case("N = 24.56", 24, 9395241, 2.5, 10.0, 1'b1);
        repeat (2000) @(posedge clk_ref);
        unknown = unknown_outputs();
        check($sformatf("no unknown output in lock (%0d)", unknown), unknown == 0);

        // Standby keeps the state and stops the blocks
        $display("Standby");
        write(0, 3);
        repeat (4) @(posedge clk_ref);
        band_before  = band;
        trim_before  = trim;
        gain_before  = dut.gain;
        p_before     = p;
        vtune_before = vtune;
        check("standby stops pump, divider, DTC, buffers and QVCO",
              !en_cp && !en_div && !en_dtc && !en_buf && vco_sleep && !bias_sleep);
        repeat (200) @(posedge clk_ref);
        check("standby keeps band, trim, gain and p",
              band == band_before && trim == trim_before && dut.gain == gain_before &&
              p == p_before);
        check("standby holds vtune", vtune == vtune_before);
        read(13, status);
        check("no lock in standby", !status[0]);

        // Wake: QVCO, wait, restart, pump
        $display("Wake");
        write(0, 1);
        order_ok   = 1'b1;
        wake_cycle = 0;
        while (!en_cp && wake_cycle < 100) begin
            @(posedge clk_ref);
            #1;
            wake_cycle++;
            if (vco_sleep && en_div) order_ok = 1'b0;
            if (en_cp && !en_div) order_ok = 1'b0;
        end
        $display("  pump on %0d cycles after the wake write", wake_cycle);
        check("wake enables the QVCO, then the divider, then the pump", order_ok && en_cp);
        check("wake waits the programmed 19 cycles", wake_cycle >= 20 && wake_cycle <= 24);
        first_pair = pairs;
        wait (pairs > first_pair);
        first_phase = last_phase;
        wait_lock(250 - wake_cycle, cycles);
        $display("  first phase after the restart %0.2f ps, lock flag %0d cycles after the pump",
                 first_phase, cycles);
        check("lock flag within 2 us of the wake", cycles > 0 && cycles + wake_cycle <= 250);
        check("first phase after wake within 20 ps of the offset",
              first_phase > -10.0 && first_phase < 30.0);

        // Hold and release at both carry values
        // The held chain's edge must not step the accumulator, the held chain must load the
        // first count less the 4 VCO periods of the restart cell's latency, and the release must
        // step the accumulator once, so that the first pair lands on the offset.
        $display("Standby and wake at both carry values");
        carries_seen = 2'b00;
        for (int attempt = 0; attempt < 8 && carries_seen != 2'b11; attempt++) begin
            repeat (300 + 7 * attempt) @(posedge clk_ref);
            write(0, 3);
            @(negedge en_div);
            residue_before = dut.fraction.residue;
            carry_before   = dut.fraction.carry;
            edges_before   = held_edges;
            repeat (3) @(posedge clk_ref);
            #1;
            if (carries_seen[carry_before]) begin
                write(0, 1);
                wait_lock(250, cycles);
                continue;
            end
            carries_seen[carry_before] = 1'b1;
            $display("  carry %0d: residue %0d before the hold, %0d after its edge, p %0d",
                     carry_before, residue_before, dut.fraction.residue, p);
            check($sformatf("carry %0d: the held chain gave its edge on div", carry_before),
                  held_edges == edges_before + 1);
            check($sformatf("carry %0d: the held chain's edge does not step the accumulator",
                  carry_before), dut.fraction.residue == residue_before);
            check($sformatf("carry %0d: the held chain loads 24 + carry - 4 (p %0d)", carry_before,
                  p), p == 4'(8 + carry_before - 4));
            repeat (100) @(posedge clk_ref);
            restart_phase = 1.0e9;
            first_read_misses = 0;
            write(0, 1);
            wait (en_cp);
            wait (restart_phase < 1.0e9);
            $display("  carry %0d: first phase %0.2f ps with a first count of %0d", carry_before,
                     restart_phase, restart_ratio);
            check($sformatf("carry %0d: p holds the first count through its last read (%0d changes)",
                  carry_before, first_read_misses), first_read_misses == 0);
            check($sformatf("carry %0d: first phase within 20 ps of the offset (%0.2f ps)",
                  carry_before, restart_phase), restart_phase > -10.0 && restart_phase < 30.0);
            wait_lock(250, cycles);
            check($sformatf("carry %0d: lock flag after the wake (%0d cycles)", carry_before,
                  cycles), cycles > 0);
        end
        check("both carry values woken", carries_seen == 2'b11);

        // Restart latency register
        $display("Restart latency of 0 VCO periods");
        write(1, 24);
        write(0, 3);
        repeat (4) @(posedge clk_ref);
        check($sformatf("with the latency at 0 the held chain loads 24 + carry (p %0d)", p),
              p == 4'(8 + dut.fraction.carry));
        restart_phase = 1.0e9;
        write(0, 1);
        wait (en_cp);
        wait (restart_phase < 1.0e9);
        $display("  first phase %0.2f ps", restart_phase);
        check($sformatf("with the latency at 0 the first edge comes 4 VCO periods late (%0.2f ps)",
              restart_phase), restart_phase > 4.0 * vco_ps() - 200.0);
        write(1, 24 + (4 << 8));

        // Band kept through register writes
        // With skip_search the band register chooses the band. The standby write clears
        // skip_search, and a later write to the band register must not move the QVCO either.
        $display("Standby and wake with skip_search at band 5");
        write(4, 5);
        write(0, 0);
        repeat (4) @(posedge clk_ref);
        step_ps = 2.5;
        offset  = 10.0;
        vtune   = 0.6;
        v_hold  = 0.6;
        write(1, 24 + (4 << 8));
        write(2, 2516582 & 16'hffff);
        write(3, 2516582 >> 16);
        write(0, 5);
        wait_lock(2500, cycles);
        $display("  lock after %0d cycles in band %0d", cycles, band);
        check($sformatf("skip_search locks in the written band 5 (band %0d, %0d cycles)", band,
              cycles), cycles > 0 && band == 4'd5);
        write(0, 3);
        repeat (50) @(posedge clk_ref);
        check($sformatf("the standby write that clears skip_search keeps band 5 (band %0d)",
              band), band == 4'd5);
        write(4, 9);
        write(0, 1);
        wait_lock(250, cycles);
        check($sformatf("band 5 kept through the wake and a write of band 9 (band %0d)", band),
              band == 4'd5);
        check($sformatf("lock again after the wake in band 5 (%0d cycles)", cycles), cycles > 0);
        write(0, 13);
        repeat (20) @(posedge clk_ref);
        check($sformatf("skip bits written while running leave the state alone (state %0d)",
              dut.state), dut.state == 4'd6 && band == 4'd5);
        write(4, 8);

        // Other fractions and offsets
        lock_case("N = 24.0, integer", 24, 0, 2.5, 10.0, 1'b0);
        lock_case("N = 24.002", 24, 33554, 2.5, 10.0, 1'b1);
        lock_case("N = 24.995", 24, 16693330, 2.5, 5.0, 1'b1);
        lock_case("N = 25.12", 25, 2013266, 2.5, 25.0, 1'b1);
        lock_case("N = 24.56, slow converter", 24, 9395241, 3.7, 10.0, 1'b1);

        // Retime q 300 ps late, as a slow sampler would
        q_delay = 300.0;
        lock_case("N = 24.56, q 300 ps late", 24, 9395241, 2.5, 10.0, 1'b1);
        lock_case("N = 24.995, q 300 ps late", 24, 16693330, 2.5, 10.0, 1'b1);
        q_delay = 0.0;

        // Calibration failures
        $display("Target above the bank");
        cold_start(28, 6710886, 2.5, 10.0);
        repeat (1500) @(posedge clk_ref);
        read(13, status);
        $display("  status %04h, band %0d", status, band);
        check("cal_fail_band raised", status[2]);
        check("no lock with cal_fail_band", !status[0] && !dut.lock);
        check("pump off after cal_fail_band", !en_cp);
        check("QVCO, drivers and converter off after cal_fail_band", vco_sleep && !en_buf && !en_dtc);

        $display("Converter range too short");
        cold_start(24, 9395241, 1.0, 10.0);
        repeat (2500) @(posedge clk_ref);
        read(13, status);
        $display("  status %04h, gain %0d", status, dut.gain);
        check("cal_fail_lms raised", status[3]);
        check("no lock with cal_fail_lms", !status[0] && !dut.lock);
        check("QVCO, drivers and converter off after cal_fail_lms",
              vco_sleep && !en_buf && !en_dtc && !en_cp);

        unknown = unknown_outputs();
        $display("  %0d output bits unknown at the end", unknown);
        check("no unknown output at the end", unknown == 0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule : tb_pll_core
