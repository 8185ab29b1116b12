// Share of ones from the slicer model at a fixed overdrive with its noise on.
`timescale 1ps/1ps

module model_noise_tb;

    logic clk = 1'b0;
    logic dout;
    real  vin = 0.0;
    int   ones = 0, count = 2000;
    real  overdrive_mv, rms_mv;

    slicer_model slicer (.vin(vin), .clk(clk), .short_en(1'b0), .iso(1'b0), .half(1'b0),
                         .trim(6'd32), .dout(dout));

    always #400 clk = ~clk;

    initial begin
        if (!$value$plusargs("overdrive_mv=%f", overdrive_mv)) overdrive_mv = 1.0;
        if (!$value$plusargs("rms_mv=%f", rms_mv)) rms_mv = 1.0;
        slicer.set_trim(0.0, 1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 32e-3, 0.5e-3);
        slicer.set_delay(100.0, 1.0, 10e-3, 0.0, 790.0);
        slicer.set_noise(rms_mv * 1e-3, 7);
        vin = overdrive_mv * 1e-3;
        repeat (count) begin
            @(posedge clk);
            #700;
            if (dout === 1'b1) ones++;
        end
        $display("ones %0d of %0d", ones, count);
        $finish;
    end

endmodule
