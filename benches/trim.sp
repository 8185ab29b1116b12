trim: trim range of slicer_analog, input-referred, at nominal mismatch
* slicer_analog in slicing mode (iso = 0, short = 0), rounding cell in its final position
* (half = 1), clock held low (precharge). At each trim code the preamp's input-referred null is the
* differential input at which v(x1.op) = v(x1.on), found by a .dc sweep of the differential input
* from -80 mV to +80 mV (50 ohm a side, 0.8 V common mode). The latch's own offset is the same at
* every code and cancels in the differences. The sweep's ends must straddle the null, or the
* measure fails and so does the run.
* Sign: a higher code steers more current into op and raises it (cells/trimdac.spice), so the
* null moves to more negative inputs as the code rises. The reaches below keep that sign: a DAC
* that moves the other way prints negative reaches, and the range row fails.
* Figures: reach_dn_mv  null(code 0) - null(code 32): 32 steps down
*          reach_up_mv  null(code 32) - null(code 63): 31 steps up
*          range_mv     the smaller of the two reaches
*          step_mv      (reach_dn_mv + reach_up_mv) / 63, the mean step
*          step_dn_mv, step_up_mv  reach_dn_mv / 32 and reach_up_mv / 31
*          null_c32_mv  the null at code 32 (the latch's offset is not in it)
* Models, temperature, vdd and vcm come from the caller; the leaf cells too.
.include cells/slicer_analog.spice

* supply and the 20 uA reference (sunk by the macro)
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* differential input: one source, split into +1/2 and -1/2 about the common mode, 50 ohm a side
Vcm cm 0 {vcm}
Vd vd 0 0
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rsp sp inp 50
Rsn sn inn 50

* clock held low (precharge) through 50 ohm
Vclk clks 0 0
Rclk clks clk 50

* controls: slicing mode, half = 1, code {c5..c0} (32 first, then 0 and 63)
.param c5 = 1 c4 = 0 c3 = 0 c2 = 0 c1 = 0 c0 = 0
Viso iso 0 0
Vshort short 0 0
Vhalf half 0 {vdd}
Vt5 t5 0 {c5*vdd}
Vt4 t4 0 {c4*vdd}
Vt3 t3 0 {c3*vdd}
Vt2 t2 0 {c2*vdd}
Vt1 t1 0 {c1*vdd}
Vt0 t0 0 {c0*vdd}

X1 inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd 0 slicer_analog
Cdout dout 0 10f

* the SR latch holds either bit in precharge; start the solver at dout = 0, not at its balanced point
.nodeset v(x1.xsr.q)=0 v(x1.xsr.qb)={vdd}

.control
save x1.op x1.on
* code 32
dc Vd -80m 80m 0.5m
let vod = v(x1.op) - v(x1.on)
meas dc null32 when vod = 0
set keep32 = "$&null32"
* code 0
alterparam c5 = 0
reset
dc Vd -80m 80m 0.5m
let vod = v(x1.op) - v(x1.on)
meas dc null0 when vod = 0
set keep0 = "$&null0"
* code 63
alterparam c5 = 1
alterparam c4 = 1
alterparam c3 = 1
alterparam c2 = 1
alterparam c1 = 1
alterparam c0 = 1
reset
dc Vd -80m 80m 0.5m
let vod = v(x1.op) - v(x1.on)
meas dc null63 when vod = 0
let n32 = $keep32 * 1000
let n0 = $keep0 * 1000
let n63 = null63 * 1000
let reach_dn_mv = n0 - n32
let reach_up_mv = n32 - n63
let range_mv = min(reach_dn_mv, reach_up_mv)
let step_mv = (reach_dn_mv + reach_up_mv) / 63
let step_dn_mv = reach_dn_mv / 32
let step_up_mv = reach_up_mv / 31
echo "null_c32_mv = $&n32"
echo "reach_dn_mv = $&reach_dn_mv"
echo "reach_up_mv = $&reach_up_mv"
echo "step_dn_mv = $&step_dn_mv"
echo "step_up_mv = $&step_up_mv"
echo "step_mv = $&step_mv"
echo "range_mv = $&range_mv"
.endc
.end
