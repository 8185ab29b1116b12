// Code picker of the residual bench: cal_ctrl searching against one sample's measured offsets.
`timescale 1ps/1ps

module picker_tb;

    localparam int CLK_HALF_PS   = 400;   // 1.25 GHz
    localparam int DOUT_DELAY_PS = 300;
    localparam int RESET_CYCLES  = 4;     // clk cycles of rst_n low before the release

    logic       clk = 1'b0, rst_n = 1'b0, dout = 1'b0;
    logic       short, iso, half, cal_done;
    logic [5:0] trim;

    cal_ctrl dut (.clk(clk), .rst_n(rst_n), .dout(dout), .short(short), .iso(iso),
                  .half(half), .trim(trim), .cal_done(cal_done));

    always #(CLK_HALF_PS) clk = ~clk;

    // COMPARATOR
    // Vos(c, h) = offset32 + sum_k w_k (b_k(c) - b_k(32)) + wh h in mV; dout = 1 when Vos > 0,
    // DOUT_DELAY_PS after each rising clk edge. Every plusarg but +max_clk_cycles is required.
    real offset32_mv, wh_mv, vos_mv;
    real w0_mv, w1_mv, w2_mv, w3_mv, w4_mv, w5_mv;   // bit weights ($value$plusargs
                                                     // takes no array elements)
    int  max_clk_cycles;
    int  missing = 0;
    localparam logic [5:0] CODE_MID = 6'd32;

    function automatic real vos(logic [5:0] c, logic h);
        real v;
        v = offset32_mv + wh_mv * real'(h);
        v += w0_mv * (real'(c[0]) - real'(CODE_MID[0]));
        v += w1_mv * (real'(c[1]) - real'(CODE_MID[1]));
        v += w2_mv * (real'(c[2]) - real'(CODE_MID[2]));
        v += w3_mv * (real'(c[3]) - real'(CODE_MID[3]));
        v += w4_mv * (real'(c[4]) - real'(CODE_MID[4]));
        v += w5_mv * (real'(c[5]) - real'(CODE_MID[5]));
        return v;
    endfunction

    always @(posedge clk) begin
        vos_mv = vos(trim, half);
        dout <= #(DOUT_DELAY_PS) (vos_mv > 0.0);
    end

    initial begin
        int n_clk;
        if (!$value$plusargs("offset32_mv=%f", offset32_mv)) missing++;
        if (!$value$plusargs("w0_mv=%f", w0_mv)) missing++;
        if (!$value$plusargs("w1_mv=%f", w1_mv)) missing++;
        if (!$value$plusargs("w2_mv=%f", w2_mv)) missing++;
        if (!$value$plusargs("w3_mv=%f", w3_mv)) missing++;
        if (!$value$plusargs("w4_mv=%f", w4_mv)) missing++;
        if (!$value$plusargs("w5_mv=%f", w5_mv)) missing++;
        if (!$value$plusargs("wh_mv=%f", wh_mv)) missing++;
        if (!$value$plusargs("max_clk_cycles=%d", max_clk_cycles)) max_clk_cycles = 1000;
        if (missing != 0) begin
            $display("ERROR %0d plusargs missing", missing);
            $finish;
        end

        repeat (RESET_CYCLES) @(posedge clk);
        #(CLK_HALF_PS / 2);
        rst_n = 1'b1;
        n_clk = 0;
        while (cal_done !== 1'b1 && n_clk < max_clk_cycles) begin
            @(posedge clk);
            n_clk++;
        end
        if (cal_done !== 1'b1) begin
            $display("ERROR no cal_done within %0d clk cycles", max_clk_cycles);
            $finish;
        end
        // reduction XOR: Icarus 13 gives $isunknown = 1 on any concatenation
        if ((^{trim, half}) === 1'bx) $display("ERROR X or Z in the result: trim=%b half=%b",
                                               trim, half);
        $display("code = %0d", trim);
        $display("half = %0d", half);
        $display("cycles = %0d", (n_clk + 1) / 2);
        $display("PICKER END");
        $finish;
    end

endmodule
