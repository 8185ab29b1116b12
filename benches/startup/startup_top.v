// Icarus image of the startup bench: cal_ctrl beside the bench-side stimulus.
`timescale 1ps/1ps

// Icarus runs one design a process, so both share the one d_cosim instance. Port order is fixed
// (d_cosim maps by position, buses MSB first).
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
