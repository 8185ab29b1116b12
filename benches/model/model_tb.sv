// Testbench of the slicer model: its delay at one overdrive, or calibration over many samples.
`timescale 1ps/1ps

module model_tb;

    localparam int HALF_PERIOD_PS = 400;   // 1.25 GHz
    localparam int RESET_CYCLES   = 4;
    localparam int DONE_LIMIT     = 400;   // clk cycles; cal_done is due within 256

    logic       clk = 1'b0, rst_n = 1'b0;
    logic       short_on, iso, half, cal_done, dout;
    logic [5:0] trim;
    logic       calibrating = 1'b0;
    real        vin = 0.0;

    // the delay run holds the code at 32 with the rounding cell final, as the delay bench does
    wire [5:0] model_trim  = calibrating ? trim : 6'd32;
    wire       model_half  = calibrating ? half : 1'b1;
    wire       model_short = calibrating ? short_on : 1'b0;
    wire       model_iso   = calibrating ? iso : 1'b0;

    slicer_model slicer (.vin(vin), .clk(clk), .short_en(model_short), .iso(model_iso),
                         .half(model_half), .trim(model_trim), .dout(dout));

    cal_ctrl logic_dut (.clk(clk), .rst_n(rst_n), .dout(dout), .short(short_on), .iso(iso),
                        .half(half), .trim(trim), .cal_done(cal_done));

    always #(HALF_PERIOD_PS) clk = ~clk;

    realtime last_change = -1.0;
    always @(dout) last_change = $realtime;

    integer fd, count, index, seed, cycles;
    string  path, mode, tag;
    real    t0, tau, vref, t_min, t_cap, rms, overdrive;
    real    vos, w0, w1, w2, w3, w4, w5, wh;

    task automatic fail(input string why);
        $display("error %s", why);
        $finish;
    endtask

    task automatic read_delay_and_noise;
        count = $fscanf(fd, "%s %f %f %f %f %f\n", tag, t0, tau, vref, t_min, t_cap);
        if (count != 6 || tag != "delay") fail("no delay line");
        count = $fscanf(fd, "%s %f\n", tag, rms);
        if (count != 2 || tag != "noise") fail("no noise line");
        slicer.set_delay(t0, tau, vref, t_min, t_cap);
    endtask

    // DELAY
    // +V before even edges and -V before odd ones, changed at the falling edge, so that dout
    // rises at even edges and falls at odd ones; noiseless, as the transistor transient is.
    task automatic run_delay;
        realtime t_edge;
        logic    want;
        count = $fscanf(fd, "%s %f %f %f %f %f %f %f %f\n", tag, vos, w0, w1, w2, w3, w4, w5, wh);
        if (count != 9 || tag != "nominal") fail("no nominal line");
        count = $fscanf(fd, "%s %f %d\n", tag, overdrive, cycles);
        if (count != 3 || tag != "overdrive") fail("no overdrive line");
        slicer.set_trim(vos, w0, w1, w2, w3, w4, w5, wh);
        slicer.set_noise(0.0, 1);
        vin = overdrive;
        for (int k = 0; k < cycles; k++) begin
            @(posedge clk);
            t_edge = $realtime;
            want = (k % 2 == 0);
            @(negedge clk);
            vin = (k % 2 == 0) ? -overdrive : overdrive;
            #(HALF_PERIOD_PS - 1);
            if (dout === want && last_change >= t_edge)
                $display("edge %0d %s %.3f", k, want ? "rise" : "fall", last_change - t_edge);
            else
                $display("edge %0d %s none", k, want ? "rise" : "fall");
        end
        $display("done %0d", cycles);
    endtask

    // CALIBRATION
    // Each sample resets cal_ctrl, waits for cal_done and reports the offset left at the
    // chosen code with the rounding cell final, noise left out.
    task automatic run_yield;
        int n = 0, waited;
        calibrating = 1'b1;
        forever begin
            count = $fscanf(fd, "%s", tag);
            if (count != 1) fail("input ends without an end line");
            if (tag == "end") break;
            if (tag != "sample") fail({"unknown line ", tag});
            count = $fscanf(fd, "%d %f %f %f %f %f %f %f %f %d\n", index, vos, w0, w1, w2, w3,
                            w4, w5, wh, seed);
            if (count != 10) fail("garbled sample line");
            slicer.set_trim(vos, w0, w1, w2, w3, w4, w5, wh);
            slicer.set_noise(rms, seed);
            @(negedge clk);
            rst_n = 1'b0;
            repeat (RESET_CYCLES) @(posedge clk);
            @(negedge clk);
            rst_n = 1'b1;
            waited = 0;
            while (cal_done !== 1'b1 && waited < DONE_LIMIT) begin
                @(posedge clk);
                waited++;
            end
            if (cal_done !== 1'b1)
                $display("sample %0d timeout", index);
            else if ((^{trim, half}) === 1'bx)
                $display("sample %0d unknown", index);
            else
                $display("sample %0d code %0d half %0d cycles %0d residual_mv %.6f", index, trim,
                         half, waited, slicer.vos_at(trim, half) * 1.0e3);
            n++;
        end
        $display("done %0d", n);
    endtask

    initial begin
        if (!$value$plusargs("in=%s", path)) fail("no +in=FILE");
        if (!$value$plusargs("mode=%s", mode)) fail("no +mode=delay|yield");
        fd = $fopen(path, "r");
        if (fd == 0) fail({"cannot open ", path});
        read_delay_and_noise();
        if (mode == "delay") run_delay();
        else if (mode == "yield") run_yield();
        else fail({"unknown mode ", mode});
        $fclose(fd);
        $finish;
    end

endmodule
