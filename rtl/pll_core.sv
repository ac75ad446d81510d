// PLL logic core
module pll_core (
    input  logic        clk_ref,
    input  logic        div,
    input  logic        q,
    input  logic        rst_n,
    input  logic        vtune_low,
    input  logic        vtune_high,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic        preset_high,
    output logic        preset_low,
    output logic        en_cp,
    output logic        en_dtc,
    output logic        en_div,
    output logic        en_buf,
    output logic        vco_sleep,
    output logic        bias_sleep,
    output logic [1:0]  icp,
    output logic [3:0]  band,
    output logic [5:0]  trim,
    output logic [7:0]  code,
    output logic [3:0]  p
);

    logic        clk_div;
    logic        releasing;
    logic        unpaired;
    logic [1:0]  edges;

    logic        run;
    logic        standby;
    logic        skip_search;
    logic        skip_lms;
    logic [4:0]  nint;
    logic [2:0]  latency;
    logic [23:0] frac;
    logic [3:0]  band_init;
    logic [9:0]  gain_init;
    logic [7:0]  step_coarse;
    logic [7:0]  step_fine;
    logic [5:0]  trim_init;
    logic [15:0] bias_wait;
    logic [15:0] settle_wait;
    logic [15:0] servo_wait;
    logic [15:0] lms_train;
    logic [15:0] wake_wait;

    logic        seq_bias_sleep;
    logic        seq_vco_sleep;
    logic        seq_en_buf;
    logic        seq_en_dtc;
    logic        seq_div_run;
    logic        seq_pump;
    logic        seq_preset;
    logic        search_start;
    logic        servo_load;
    logic        servo_enable;
    logic        servo_fast;
    logic        lms_load;
    logic        lms_train_on;
    logic        lms_track;
    logic        lock_enable;
    logic        loop_held;
    logic        cal_fail_band;
    logic        cal_fail_lms;
    logic [3:0]  state;
    logic        search_skipped;
    logic        closed;

    logic [3:0]  search_band;
    logic        search_preset_low;
    logic        search_preset_high;
    logic        search_div_run;
    logic        search_busy;
    logic        search_done;
    logic        search_fail;

    logic        settled;
    logic        at_end;
    logic [5:0]  trim_now;

    logic [4:0]  nint_used;
    logic [23:0] frac_used;
    logic [9:0]  gain;
    logic        lms_done;
    logic        lms_fail;

    logic        lock;
    logic        loss;
    logic        div_run;
    logic        pump;
    logic [3:0]  band_chosen;
    logic [3:0]  band_kept;
    logic [3:0]  band_now;

    div_clock divider_clock (
        .div     (div),
        .clk_ref (clk_ref),
        .rst_n     (rst_n),
        .running   (en_div),
        .clk_div   (clk_div),
        .releasing (releasing),
        .unpaired  (unpaired),
        .edges     (edges)
    );

    regs registers (
        .clk_ref       (clk_ref),
        .rst_n         (rst_n),
        .addr          (addr),
        .wdata         (wdata),
        .we            (we),
        .rdata         (rdata),
        .run           (run),
        .standby       (standby),
        .skip_search   (skip_search),
        .skip_lms      (skip_lms),
        .nint          (nint),
        .latency       (latency),
        .frac          (frac),
        .band_init     (band_init),
        .gain_init     (gain_init),
        .step_coarse   (step_coarse),
        .step_fine     (step_fine),
        .icp           (icp),
        .trim_init     (trim_init),
        .bias_wait     (bias_wait),
        .settle_wait   (settle_wait),
        .servo_wait    (servo_wait),
        .lms_train     (lms_train),
        .wake_wait     (wake_wait),
        .band          (band_now),
        .gain          (gain),
        .trim          (trim_now),
        .state         (state),
        .lock          (lock),
        .loss_of_lock  (loss),
        .cal_fail_band (cal_fail_band),
        .cal_fail_lms  (cal_fail_lms),
        .vtune_low     (vtune_low),
        .vtune_high    (vtune_high)
    );

    sequencer sequence_control (
        .clk_ref       (clk_ref),
        .rst_n         (rst_n),
        .run           (run),
        .standby       (standby),
        .skip_search   (skip_search),
        .skip_lms      (skip_lms),
        .integer_mode  (frac == 24'd0),
        .bias_wait     (bias_wait),
        .settle_wait   (settle_wait),
        .servo_wait    (servo_wait),
        .wake_wait     (wake_wait),
        .search_done   (search_done),
        .search_fail   (search_fail),
        .lms_done      (lms_done),
        .lms_fail      (lms_fail),
        .loss          (loss),
        .bias_sleep    (seq_bias_sleep),
        .vco_sleep     (seq_vco_sleep),
        .en_buf        (seq_en_buf),
        .en_dtc        (seq_en_dtc),
        .div_run       (seq_div_run),
        .pump          (seq_pump),
        .preset        (seq_preset),
        .search_start  (search_start),
        .servo_load    (servo_load),
        .servo_enable  (servo_enable),
        .servo_fast    (servo_fast),
        .lms_load      (lms_load),
        .lms_train     (lms_train_on),
        .lms_track     (lms_track),
        .lock_enable   (lock_enable),
        .loop_held     (loop_held),
        .cal_fail_band (cal_fail_band),
        .cal_fail_lms  (cal_fail_lms),
        .search_skipped (search_skipped),
        .closed        (closed),
        .state         (state)
    );

    band_search search (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .start       (search_start),
        .edges       (edges),
        .q           (q),
        .band        (search_band),
        .preset_low  (search_preset_low),
        .preset_high (search_preset_high),
        .div_run     (search_div_run),
        .busy        (search_busy),
        .done        (search_done),
        .fail        (search_fail)
    );

    offset_servo servo (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .load      (servo_load),
        .trim_init (trim_init),
        .enable    (servo_enable),
        .fast      (servo_fast),
        .q         (q),
        .trim      (trim_now),
        .settled   (settled),
        .at_end    (at_end)
    );

    dtc_lms lms (
        .clk_div      (clk_div),
        .rst_n        (rst_n),
        .load         (lms_load),
        .train        (lms_train_on),
        .track        (lms_track),
        .nint         (nint),
        .frac         (frac),
        .gain_init    (gain_init),
        .step_coarse  (step_coarse),
        .step_fine    (step_fine),
        .train_cycles (lms_train),
        .q            (q),
        .unpaired     (unpaired),
        .nint_used    (nint_used),
        .frac_used    (frac_used),
        .gain         (gain),
        .done         (lms_done),
        .fail         (lms_fail)
    );

    accumulator fraction (
        .clk_div   (clk_div),
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .nint      (nint_used),
        .frac      (frac_used),
        .gain      (gain),
        .held      (!en_div),
        .releasing (releasing),
        .latency   (latency),
        .p         (p),
        .code      (code)
    );

    lock_detect lock_detector (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .enable       (lock_enable),
        .held         (loop_held),
        .edges        (edges),
        .q            (q),
        .settled      (settled),
        .servo_at_end (at_end),
        .lock         (lock),
        .loss         (loss)
    );

    // Choose the band, and keep it once the loop closes
    // The skip bits act only from OFF and the band is latched on entry to CLOSE, so no register
    // write can switch the band under a running loop.
    assign band_chosen = search_skipped ? band_init : search_band;
    assign band_now    = closed ? band_kept : band_chosen;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            band_kept <= 4'd8;
        else if (!closed)
            band_kept <= band_chosen;
    end

    // Choose the controls of the search
    assign div_run  = search_busy ? search_div_run : seq_div_run;
    assign pump     = seq_pump && !search_busy;

    // Register the block controls
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            bias_sleep  <= 1'b1;
            vco_sleep   <= 1'b1;
            en_buf      <= 1'b0;
            en_dtc      <= 1'b0;
            preset_low  <= 1'b0;
            preset_high <= 1'b0;
            band        <= 4'd8;
            trim        <= 6'd32;
        end else begin
            bias_sleep  <= seq_bias_sleep;
            vco_sleep   <= seq_vco_sleep;
            en_buf      <= seq_en_buf;
            en_dtc      <= seq_en_dtc;
            preset_low  <= search_busy ? search_preset_low : seq_preset;
            preset_high <= search_busy ? search_preset_high : seq_preset;
            band        <= band_now;
            trim        <= trim_now;
        end
    end

    // Launch the restart request and the pump enable on the falling edge of ref
    // The restart cell takes en_div on the next converted reference edge, and the detector's
    // first comparison then pairs a reference edge with its own divider edge.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            en_div <= 1'b0;
            en_cp  <= 1'b0;
        end else begin
            en_div <= div_run;
            en_cp  <= pump;
        end
    end

endmodule : pll_core
