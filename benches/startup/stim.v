`timescale 1ps/1ps
// stim: bench-side stimulus of the startup bench (runs in ngspice's d_cosim, Icarus, inside
// startup_top with the calibration logic). Not part of the IP. The deck itself compares dout
// with the data (meas ... find ... at= on the analog waveforms), so no decision is judged here.
//
//  - data: a PRBS7 (x^7 + x^6 + 1) that advances at every falling clk edge from time zero, so
//    upstream data is present in reset, during the search and after it (finding R4: the series
//    switches must keep it off the preamp during the search). big = 1 until cal_done rises (the
//    bench's input then carries +/-100 mV), 0 afterwards (+/-10 mV, the specification's PRBS).
//  - rst_n: low from 0 to RST1_END_PS; low again SECOND_RESET_CYCLES rising clk edges after the
//    first cal_done, for RST2_LEN_PS (finding R8: a second reset after done must give a second
//    calibration).
module stim (
    input  wire clk,
    input  wire cal_done,
    output reg  data,
    output reg  big,
    output reg  rst_n
);
    localparam integer RST1_END_PS         = 30000;   // the bias settles from power-up first
    localparam integer SECOND_RESET_CYCLES = 92;     // after the deck's 80 compared decisions
    localparam integer RST2_LEN_PS         = 3000;

    reg [6:0] lfsr;
    reg       done_seen;
    integer   since_done;

    initial begin
        lfsr = 7'h5A; data = 1'b0; big = 1'b1; rst_n = 1'b0;
        done_seen = 1'b0; since_done = 0;
        #(RST1_END_PS) rst_n = 1'b1;
    end

    always @(negedge clk) begin
        lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
        data <= lfsr[6];
    end

    always @(posedge cal_done) if (!done_seen) begin
        done_seen <= 1'b1;
        big <= 1'b0;
    end

    always @(posedge clk) if (done_seen) begin
        since_done <= since_done + 1;
        if (since_done == SECOND_RESET_CYCLES) begin
            rst_n <= 1'b0;
            rst_n <= #(RST2_LEN_PS) 1'b1;
        end
    end
endmodule
