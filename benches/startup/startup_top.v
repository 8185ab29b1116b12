`timescale 1ps/1ps
// startup_top: what the startup bench loads into its one d_cosim instance (Icarus runs one
// design a process): the calibration logic cal_ctrl (rtl/cal_ctrl.sv) beside the bench-side
// stimulus (stim.v). Their pins all go through the deck's XSPICE bridges: cal_ctrl's inputs come
// from the analog clk, rst_n and dout pins, its outputs drive the slicer's control pins; the reset
// that stim makes leaves as rst_req and comes back through the bench's 50 ohm reset pin.
// Port order (d_cosim maps by position; buses MSB first):
//   in:  clk rst_n dout
//   out: short iso half trim[5:0] cal_done data big rst_req
module startup_top (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       dout,
    output wire       short,
    output wire       iso,
    output wire       half,
    output wire [5:0] trim,
    output wire       cal_done,
    output wire       data,
    output wire       big,
    output wire       rst_req
);
    cal_ctrl u_cal (.clk(clk), .rst_n(rst_n), .dout(dout), .short(short), .iso(iso),
                    .half(half), .trim(trim), .cal_done(cal_done));
    stim u_stim (.clk(clk), .cal_done(cal_done), .data(data), .big(big), .rst_n(rst_req));
endmodule
