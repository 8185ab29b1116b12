dac_load: the trim DAC's admittance at each preamp output, in slicing at code 32
* X1's operating point gives the voltages at which the preamp holds op and on; a second bias
* block and DAC (XB2, XD2) at the same code see them through sources, and one ac volt on one
* source at a time gives the DAC's admittance at that output, Y = -I/V.
.include cells/slicer_analog.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Ibias2 vdd ibias2 20u

* INPUTS AT THE COMMON MODE, 50 OHM A SIDE
Vcm cm 0 {vcm}
Rsp cm inp 50
Rsn cm inn 50
Vclk clks 0 0
Rclk clks clk 50

* CONTROLS: SLICING, CODE 32, HALF = 1 (X1 AND XD2)
Viso iso 0 0
Vshort short 0 0
Vhalf half 0 {vdd}
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

X1 inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd 0 slicer_analog
Cdout dout 0 5f

* DAC UNDER TEST, OP AND ON HELD BY SOURCES
.param vop = 0.85 von = 0.85 acp = 1 acn = 0
XB2 ibias2 vbn2 vbp2 vbu2 vbc2 vdd 0 bias
XD2 op2 on2 t0 t1 t2 t3 t4 t5 half vbu2 vbc2 vdd 0 trimdac
Vop2 op2 0 dc {vop} ac {acp}
Von2 on2 0 dc {von} ac {acn}

* the SR latch holds either bit in precharge; start the solver at dout = 0
.nodeset v(x1.xsr.q)=0 v(x1.xsr.qb)={vdd}

.control
save x1.op x1.on vop2#branch von2#branch
op
let vop_v = v(x1.op)
let von_v = v(x1.on)
set keep_op = "$&vop_v"
set keep_on = "$&von_v"
alterparam vop = $keep_op
alterparam von = $keep_on
reset
* AC ON OP
ac lin 1 2e9 2e9
let yp = -vop2#branch
let c_op_ff = imag(yp) / (2 * 3.141592653589793 * 2e9) * 1e15
let r_op_kohm = 1 / real(yp) / 1e3
set keep_cop = "$&c_op_ff"
set keep_rop = "$&r_op_kohm"
* AC ON ON
alterparam acp = 0
alterparam acn = 1
reset
ac lin 1 2e9 2e9
let yn = -von2#branch
let c_on_ff = imag(yn) / (2 * 3.141592653589793 * 2e9) * 1e15
let r_on_kohm = 1 / real(yn) / 1e3
let c_op_ff = $keep_cop
let r_op_kohm = $keep_rop
let c_ff = max(c_op_ff, c_on_ff)
let r_kohm = min(r_op_kohm, r_on_kohm)
let vop_v = $keep_op
let von_v = $keep_on
echo "vop_v = $&vop_v"
echo "von_v = $&von_v"
echo "c_op_ff = $&c_op_ff"
echo "c_on_ff = $&c_on_ff"
echo "r_op_kohm = $&r_op_kohm"
echo "r_on_kohm = $&r_on_kohm"
echo "c_ff = $&c_ff"
echo "r_kohm = $&r_kohm"
.endc
.end
