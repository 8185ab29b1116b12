trim: trim range of slicer_analog, input-referred, at nominal mismatch
* A higher code sinks more of the DAC's current from on, so op - on rises and the null moves to
* more negative inputs. The reaches keep that sign: a DAC that moves the other way prints negative
* reaches, and the range row fails. The latch's own offset is the same at every code and cancels.
.include cells/slicer_analog.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* DIFFERENTIAL INPUT, 50 OHM A SIDE
Vcm cm 0 {vcm}
Vd vd 0 0
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rsp sp inp 50
Rsn sn inn 50

* CLOCK HELD LOW (PRECHARGE)
Vclk clks 0 0
Rclk clks clk 50

* CONTROLS: SLICING, HALF = 1, CODE 32 FIRST, THEN 0 AND 63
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
* CODE 32
dc Vd -80m 80m 0.5m
let vod = v(x1.op) - v(x1.on)
meas dc null32 when vod = 0
set keep32 = "$&null32"
* CODE 0
alterparam c5 = 0
reset
dc Vd -80m 80m 0.5m
let vod = v(x1.op) - v(x1.on)
meas dc null0 when vod = 0
set keep0 = "$&null0"
* CODE 63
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
