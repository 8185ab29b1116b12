// Bench-side stimulus of the startup bench: PRBS7 data and the two resets.
`timescale 1ps/1ps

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

    // PRBS7 (x^7 + x^6 + 1) on every falling edge from time zero, so upstream data is present
    // in reset and during the search, when the series switches must keep it off the preamp
    always @(negedge clk) begin
        lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
        data <= lfsr[6];
    end

    // +/-100 mV data until the first cal_done, then the 10 mV PRBS
    always @(posedge cal_done) if (!done_seen) begin
        done_seen <= 1'b1;
        big <= 1'b0;
    end

    // second reset after the deck's compared decisions
    always @(posedge clk) if (done_seen) begin
        since_done <= since_done + 1;
        if (since_done == SECOND_RESET_CYCLES) begin
            rst_n <= 1'b0;
            rst_n <= #(RST2_LEN_PS) 1'b1;
        end
    end
endmodule
