// Self-checking testbench of cal_ctrl around a behavioural comparator with an offset.
`timescale 1ps/1ps

module cal_ctrl_tb;

    localparam int  CLK_HALF_PS    = 400;    // 1.25 GHz
    localparam int  DOUT_DELAY_PS  = 300;    // the slicer's clock-to-output
    localparam int  MAX_DIV_CYCLES = 128;    // budget: done within 128 divided cycles
    localparam int  LIMIT_CLK      = 2000;   // bound of each wait, in clk cycles
    localparam real STEP_MV        = 1.0;

    logic       clk = 1'b0, rst_n = 1'b0, dout = 1'b0;
    logic       short, iso, half, cal_done;
    logic [5:0] trim;

    cal_ctrl dut (.clk(clk), .rst_n(rst_n), .dout(dout), .short(short), .iso(iso),
                  .half(half), .trim(trim), .cal_done(cal_done));

    always #(CLK_HALF_PS) clk = ~clk;

    real offset_mv, offset2_mv, vos_mv;      // offset2_mv after the second reset
    int  errors = 0;
    int  clk_count = 0;
    bit  xcheck_on = 1'b0;
    string scenario;
    int  mid_cycles;                         // divided cycles into the search at the mid reset
    int  flip_period;                        // 0 is off

    always @(posedge clk) clk_count++;

    // BEHAVIOURAL COMPARATOR
    // The output of every flip_period-th clk cycle is inverted, a stand-in for noise that the
    // 7-vote majority must outvote.
    always @(posedge clk) begin
        vos_mv = offset_mv + STEP_MV * (real'(trim) - 32.0) + STEP_MV / 2.0 * real'(half);
        dout <= #(DOUT_DELAY_PS) ((vos_mv > 0.0)
                                  ^ (flip_period > 0 && clk_count % flip_period == 0));
    end

    // no X or Z on any output once reset has been applied for 2 clk cycles
    // (reduction XOR: Icarus 13 gives $isunknown = 1 on any concatenation)
    always @(negedge clk) begin
        if (xcheck_on && (^{short, iso, half, trim, cal_done}) === 1'bx) begin
            $display("ERROR X or Z on outputs at %0t ps: short=%b iso=%b half=%b trim=%b done=%b",
                     $time, short, iso, half, trim, cal_done);
            errors++;
        end
    end

    // expected code: the largest c with Vos(c, 0) <= 0, else 0
    function automatic int expected_code(real off);
        int c;
        expected_code = 0;
        for (c = 0; c < 64; c++)
            if (off + STEP_MV * (real'(c) - 32.0) <= 0.0) expected_code = c;
    endfunction

    task automatic check_reset_state(string where);
        if (!(short === 1'b1 && iso === 1'b0 && trim === 6'b100000 && half === 1'b0
              && cal_done === 1'b0)) begin
            $display("ERROR %s: not the reset state: short=%b iso=%b half=%b trim=%b done=%b",
                     where, short, iso, half, trim, cal_done);
            errors++;
        end
    endtask

    // rst_n falls between clk edges; cal_done must fall at once (asynchronously)
    task automatic assert_reset(string where);
        @(posedge clk);
        #(CLK_HALF_PS / 2);
        rst_n = 1'b0;
        #1;
        if (cal_done !== 1'b0) begin
            $display("ERROR %s: cal_done did not fall at once on rst_n low", where);
            errors++;
        end
        check_reset_state(where);
        repeat (3) @(posedge clk);
        check_reset_state({where, " (held)"});
    endtask

    // release reset, wait for done, check code, half, outputs and the stopped clock
    task automatic calibrate(real off, string where);
        int start, n_clk, n_div, exp_code, gclk_edges;
        offset_mv = off;
        @(posedge clk);
        #(CLK_HALF_PS / 2);
        rst_n = 1'b1;
        start = clk_count;
        while (cal_done !== 1'b1 && clk_count - start < LIMIT_CLK) begin
            @(posedge clk);
            if (cal_done !== 1'b1 && clk_count - start > 4 && (short !== 1'b1 || iso !== 1'b1)) begin
                $display("ERROR %s: short=%b iso=%b during the search", where, short, iso);
                errors++;
            end
        end
        if (cal_done !== 1'b1) begin
            $display("ERROR %s: no cal_done within %0d clk cycles", where, LIMIT_CLK);
            errors++;
            return;
        end
        n_clk = clk_count - start;
        n_div = (n_clk + 1) / 2;
        exp_code = expected_code(off);
        $display("code = %0d", trim);
        $display("half = %0d", half);
        $display("cycles = %0d", n_div);
        if (trim !== 6'(exp_code)) begin
            $display("ERROR %s: offset %f mV: code %0d, expected %0d", where, off, trim, exp_code);
            errors++;
        end
        if (half !== 1'b1 || short !== 1'b0 || iso !== 1'b0) begin
            $display("ERROR %s: after done half=%b short=%b iso=%b", where, half, short, iso);
            errors++;
        end
        if (n_div > MAX_DIV_CYCLES) begin
            $display("ERROR %s: done after %0d divided cycles > %0d", where, n_div, MAX_DIV_CYCLES);
            errors++;
        end
        // the gated clock must stay stopped and the outputs hold
        gclk_edges = 0;
        fork
            begin : count_gclk
                forever @(posedge dut.gclk) gclk_edges++;
            end
            repeat (40) @(posedge clk);
        join_any
        disable count_gclk;
        if (gclk_edges != 0) begin
            $display("ERROR %s: gated clock ran %0d edges after done", where, gclk_edges);
            errors++;
        end
        if (trim !== 6'(exp_code) || cal_done !== 1'b1) begin
            $display("ERROR %s: outputs changed after done", where);
            errors++;
        end
    endtask

    initial begin
        if (!$value$plusargs("offset_mv=%f", offset_mv)) begin
            $display("ERROR missing +offset_mv");
            $finish;
        end
        if (!$value$plusargs("offset2_mv=%f", offset2_mv)) offset2_mv = offset_mv;
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "basic";
        if (!$value$plusargs("mid_cycles=%d", mid_cycles)) mid_cycles = 30;
        if (!$value$plusargs("flip_period=%d", flip_period)) flip_period = 0;

        // power-up: rst_n low from time 0; outputs defined after 2 clk cycles
        repeat (2) @(posedge clk);
        #1;
        xcheck_on = 1'b1;
        check_reset_state("power-up reset");

        if (scenario == "basic") begin
            calibrate(offset_mv, "first calibration");
        end else if (scenario == "second_reset") begin
            calibrate(offset_mv, "first calibration");
            assert_reset("second reset");
            calibrate(offset2_mv, "second calibration");
        end else if (scenario == "mid_reset") begin
            @(posedge clk);
            #(CLK_HALF_PS / 2);
            rst_n = 1'b1;
            repeat (2 * mid_cycles) @(posedge clk);
            if (cal_done !== 1'b0 || iso !== 1'b1) begin
                $display("ERROR mid reset: not in the search at %0d divided cycles", mid_cycles);
                errors++;
            end
            assert_reset("reset during the search");
            calibrate(offset2_mv, "calibration after the mid reset");
        end else begin
            $display("ERROR unknown scenario %s", scenario);
            errors++;
        end

        if (errors == 0) $display("PASS");
        else             $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
