// Comparator stub for bisect_ctl: dout unknown for a while after chosen edges, then decided.
`timescale 1ps/1ps

module bisect_late_tb;

    parameter integer LSB_NV     = 6250;    // input DAC step, nV
    parameter integer VOS_UV     = 4300;    // offset at every code
    parameter integer X_EDGE     = 20;      // edges from this one on resolve late
    parameter integer X_COUNT    = 3;       // how many edges resolve late
    parameter integer X_HOLD_PS  = 2400;    // dout unknown this long after such an edge
    parameter integer DELAY_PS   = 300;     // a normal decision

    wire        clk, half, req, err, fin;
    wire [5:0]  trim;
    wire [15:0] n;
    logic       dout = 1'b0;
    integer     edges = 0;
    real        vin_uv;

    bisect_ctl dut (.dout(dout), .clk(clk), .trim(trim), .half(half), .n(n), .req(req),
                    .err(err), .fin(fin));

    // DECISIONS
    always @(posedge clk) begin
        edges = edges + 1;
        vin_uv = ($itor(n) - 32768.0) * LSB_NV / 1000.0;
        if (edges >= X_EDGE && edges < X_EDGE + X_COUNT) begin
            dout <= #(DELAY_PS) 1'bx;
            dout <= #(X_HOLD_PS) (vin_uv + VOS_UV > 0);
        end else begin
            dout <= #(DELAY_PS) (vin_uv + VOS_UV > 0);
        end
    end

    initial begin
        wait (fin || err);
        $display("edges = %0d", edges);
        $display("%s", err ? "ERROR" : "FINISHED");
        $finish;
    end

endmodule
