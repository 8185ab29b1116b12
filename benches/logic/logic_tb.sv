// Testbench of cal_ctrl with the slicer model, one calibration or reset case a line of a file.
`timescale 1ps/1ps

module logic_tb;

    localparam int  CLK_HALF_PS   = 400;    // 1.25 GHz
    localparam int  LIMIT_CLK     = 2000;   // bound of a calibration, in clk cycles
    localparam int  QUIET_CLK     = 40;     // clk cycles watched after cal_done
    localparam int  FLIP_DELAY_PS = 100;    // decision errors change between sampling edges
    localparam int  SETTLE_PS     = 3200;   // DAC and preamp settling budget: 2 divided cycles
    localparam int  MIN_PULSE_PS  = 700;    // narrowest high pulse of the gated clock

    logic       clk = 1'b0, rst_n;
    logic       dout_model, dout, flip = 1'b0;
    logic       short, iso, half, cal_done;
    logic [5:0] trim, trim_settled;
    logic       half_settled;
    real        vin = 0.0;

    cal_ctrl dut (.clk(clk), .rst_n(rst_n), .dout(dout), .short(short), .iso(iso),
                  .half(half), .trim(trim), .cal_done(cal_done));

    slicer_model slicer (.vin(vin), .clk(clk), .short_en(short), .iso(iso),
                         .half(half_settled), .trim(trim_settled), .dout(dout_model));

    always #(CLK_HALF_PS) clk = ~clk;

    // SETTLING
    // The model sees a new code only after the settling budget (a transport delay), so that
    // decisions taken before the wait cycles end are stale.
    always @(trim) trim_settled <= #(SETTLE_PS) trim;
    always @(half) half_settled <= #(SETTLE_PS) half;

    // DECISION ERRORS
    // The first flip_burst decisions of every flip_period are inverted, a stand-in for noise.
    // With decisions read on every other clk edge, period 3 and burst 1 put 2 or 3 wrong votes
    // in each bit's 7, and period 14 with burst 6 puts exactly 3 in any 7 consecutive votes.
    int clk_count = 0;
    int flip_period = 0, flip_burst = 0;

    always @(posedge clk) begin
        clk_count++;
        flip <= #(FLIP_DELAY_PS) (flip_period > 0 && clk_count % flip_period < flip_burst);
    end

    assign dout = dout_model ^ flip;

    // RESET TEST
    // Every output must be known (no x or z) from the first clk edge after time 0 on.
    int  unknown_outputs = 0;
    bit  watching = 1'b0;

    task automatic count_unknown();
        if ($isunknown(short))    unknown_outputs++;
        if ($isunknown(iso))      unknown_outputs++;
        if ($isunknown(half))     unknown_outputs++;
        if ($isunknown(trim))     unknown_outputs++;
        if ($isunknown(cal_done)) unknown_outputs++;
    endtask

    always @(clk) begin
        if (clk === 1'b1) watching = 1'b1;
        #1;
        if (watching) count_unknown();
    end

    always @(short or iso or half or trim or cal_done) if (watching) count_unknown();

    // GATED CLOCK PULSES
    int      narrow_pulses = 0;
    realtime gclk_rise;

    always @(posedge dut.gclk) gclk_rise = $realtime;
    always @(negedge dut.gclk) if ($realtime - gclk_rise < MIN_PULSE_PS) narrow_pulses++;

    // MODEL'S BEST CODE
    // The largest code whose offset is at or below zero with half = 0, else 0.
    function automatic int best_code();
        best_code = 0;
        for (int c = 0; c < 64; c++)
            if (slicer.vos_at(6'(c), 1'b0) <= 0.0) best_code = c;
    endfunction

    // RESET
    task automatic record_reset(string name, int index, string where, bit done_low);
        bit state, held;
        state = (short === 1'b1 && iso === 1'b0 && half === 1'b0 && trim === 6'd32
                 && cal_done === 1'b0);
        repeat (3) @(posedge clk);
        #1;
        held = (short === 1'b1 && iso === 1'b0 && half === 1'b0 && trim === 6'd32
                && cal_done === 1'b0);
        $display("reset %s %0d where=%s done_low=%0d reset_state=%0d held=%0d",
                 name, index, where, done_low, state, held);
    endtask

    // rst_n falls between clk edges, held for hold_ps; cal_done must fall at once
    task automatic assert_reset(string name, int index, string where, int hold_ps);
        bit done_low;
        #(CLK_HALF_PS / 2);
        rst_n = 1'b0;
        #1;
        done_low = (cal_done === 1'b0);
        if (hold_ps > 0) begin
            #(hold_ps - 1);
            rst_n = 1'b1;
            $display("reset %s %0d where=%s done_low=%0d reset_state=%0d held=1",
                     name, index, where, done_low,
                     short === 1'b1 && iso === 1'b0 && half === 1'b0 && trim === 6'd32);
        end else begin
            record_reset(name, index, where, done_low);
        end
    endtask

    // CALIBRATION
    // From rst_n's release (now, or the one already made at released_at) to cal_done, then
    // QUIET_CLK cycles in which the gated clock must stay stopped and the outputs hold.
    task automatic calibrate(string name, int index, bit release_now, realtime released_at);
        realtime start;
        int      n, cycles, edges, changes, search_errors;
        logic [5:0] code;
        logic    half_done, short_done, iso_done;
        if (release_now) begin
            @(posedge clk);
            #(CLK_HALF_PS / 2);
            rst_n = 1'b1;
            start = $realtime;
        end else begin
            start = released_at;
        end
        n = 0;
        search_errors = 0;
        narrow_pulses = 0;
        while (cal_done !== 1'b1 && n < LIMIT_CLK) begin
            @(posedge clk);
            n++;
            #1;
            // the search runs with the inputs joined and isolated (after the switches open)
            if (cal_done !== 1'b1 && $realtime - start > 8 * CLK_HALF_PS
                && (short !== 1'b1 || iso !== 1'b1))
                search_errors++;
        end
        if (cal_done !== 1'b1) begin
            $display("timeout %s %0d", name, index);
            return;
        end
        cycles = $rtoi(($realtime - start + 4.0 * CLK_HALF_PS - 1.0) / (4.0 * CLK_HALF_PS));
        code = trim;
        half_done = half;
        short_done = short;
        iso_done = iso;
        edges = 0;
        changes = 0;
        fork
            begin : watch_gclk
                forever @(posedge dut.gclk) edges++;
            end
            begin : watch_outputs
                forever @(short or iso or half or trim or cal_done) changes++;
            end
            repeat (QUIET_CLK) @(posedge clk);
        join_any
        disable watch_gclk;
        disable watch_outputs;
        $write("calibration %s %0d code=%0d half=%b short=%b iso=%b cycles=%0d ",
               name, index, code, half_done, short_done, iso_done, cycles);
        $display({"best=%0d residual_mv=%.4f gclk_edges=%0d output_changes=%0d ",
                  "search_errors=%0d narrow_pulses=%0d"},
                 best_code(), 1.0e3 * slicer.vos_at(code, 1'b1), edges, changes,
                 search_errors, narrow_pulses);
    endtask

    // CASES
    // One line a case: name scenario vos_mv vos2_mv w0..w5_mv wh_mv flip_period flip_burst
    // mid_cycles hold_ps. Scenarios: basic, second_reset (a reset after cal_done, then vos2), mid_reset
    // (a reset mid_cycles divided cycles into the search, held hold_ps or 3 clk cycles if 0,
    // then vos2).
    string cases_file, name, scenario;
    int    fd, fields, n_cases = 0, mid_cycles, hold_ps;
    real   vos_mv, vos2_mv, wh_mv;
    real   w_mv [0:5];

    task automatic set_offset(real offset_mv);
        slicer.set_trim(offset_mv * 1.0e-3, w_mv[0] * 1.0e-3, w_mv[1] * 1.0e-3,
                        w_mv[2] * 1.0e-3, w_mv[3] * 1.0e-3, w_mv[4] * 1.0e-3,
                        w_mv[5] * 1.0e-3, wh_mv * 1.0e-3);
    endtask

    initial begin
        rst_n = 1'b0;
        if (!$value$plusargs("cases=%s", cases_file)) begin
            $display("bench error: no +cases");
            $finish;
        end
        fd = $fopen(cases_file, "r");
        if (fd == 0) begin
            $display("bench error: cannot open %s", cases_file);
            $finish;
        end

        // power-up: rst_n low from time 0; the state is judged after two clk edges
        repeat (2) @(posedge clk);
        #1;
        record_reset("power_up", 0, "start", cal_done === 1'b0);

        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%s %s %f %f %f %f %f %f %f %f %f %d %d %d %d\n", name,
                             scenario, vos_mv, vos2_mv, w_mv[0], w_mv[1], w_mv[2], w_mv[3],
                             w_mv[4], w_mv[5], wh_mv, flip_period, flip_burst, mid_cycles,
                             hold_ps);
            if (fields != 15) begin
                $display("bench error: case line %0d has %0d fields", n_cases + 1, fields);
                $finish;
            end
            n_cases++;

            assert_reset(name, 0, "start", 0);
            set_offset(vos_mv);
            if (scenario == "basic") begin
                calibrate(name, 1, 1'b1, 0);
            end else if (scenario == "second_reset") begin
                calibrate(name, 1, 1'b1, 0);
                assert_reset(name, 1, "after_done", 0);
                set_offset(vos2_mv);
                calibrate(name, 2, 1'b1, 0);
            end else if (scenario == "mid_reset") begin
                @(posedge clk);
                #(CLK_HALF_PS / 2);
                rst_n = 1'b1;
                repeat (2 * mid_cycles) @(posedge clk);
                set_offset(vos2_mv);
                assert_reset(name, 1, "mid_search", hold_ps);
                if (hold_ps > 0) calibrate(name, 2, 1'b0, $realtime);
                else             calibrate(name, 2, 1'b1, 0);
            end else begin
                $display("bench error: unknown scenario %s", scenario);
                $finish;
            end
        end
        $fclose(fd);

        $display("cases = %0d", n_cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("logic bench end");
        $finish;
    end

endmodule
