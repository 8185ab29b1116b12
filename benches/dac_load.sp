dac_load: the trim DAC's load on each preamp output, in slicing (second review, case S2)
* The preamp's bandwidth row sees the DAC only through the whole output node; this bench measures
* the DAC alone, as the preamp output sees it. Two parts in one deck:
*  - X1, the whole slicer_analog in slicing mode (iso = 0, short = 0, half = 1, code 32, clock
*    low), 50 ohm a side from the 0.8 V common mode: its operating point gives the voltages at
*    which the preamp holds op and on;
*  - XB2 and XD2, a second bias block and trim DAC at the same code, whose op and on are held at
*    those voltages by two sources (Vop2, Von2). One ac volt on one of them at a time gives the
*    DAC's admittance at that output, Y = -I/V (the source's current flows out of its + node).
* Figures, at 2.0 GHz (the bandwidth limit):
*          c_op_ff, c_on_ff   Im(Y)/(2 pi f) at op and at on: the capacitance the DAC adds there
*          r_op_kohm, r_on_kohm  1/Re(Y): the DAC's shunt resistance there (a cascode run near
*                             triode shows its source node's capacitance through a low one)
*          c_ff, r_kohm       the worse of the two outputs (the larger c, the smaller r)
*          vop_v, von_v       the output voltages from X1's operating point
* The plan's budget is at most 5 fF a output. Models, temperature, vdd and vcm come from the
* caller; the leaf cells too.
.include cells/slicer_analog.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Ibias2 vdd ibias2 20u

* slicer inputs at the common mode through 50 ohm a side (no signal: only the operating point)
Vcm cm 0 {vcm}
Rsp cm inp 50
Rsn cm inn 50
Vclk clks 0 0
Rclk clks clk 50

* controls: slicing mode, code 32 (t5 = 1, others 0), half = 1; shared by X1 and XD2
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

* the DAC under test, with its own bias block; op and on held by sources
.param vop = 0.85 von = 0.85 acp = 1 acn = 0
XB2 ibias2 vbn2 vbp2 vbc2 vdd 0 bias
XD2 op2 on2 t0 t1 t2 t3 t4 t5 half vbp2 vbc2 vdd 0 trimdac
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
* ac on op
ac lin 1 2e9 2e9
let yp = -vop2#branch
let c_op_ff = imag(yp) / (2 * 3.141592653589793 * 2e9) * 1e15
let r_op_kohm = 1 / real(yp) / 1e3
set keep_cop = "$&c_op_ff"
set keep_rop = "$&r_op_kohm"
* ac on on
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
