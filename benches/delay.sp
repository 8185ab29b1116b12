delay: clock-to-output delay of slicer_analog with a 10 mV differential input at 1.25 GHz
.include cells/slicer_analog.spice

* SUPPLY AND REFERENCE
* 20 uA sunk by the macro.
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* CLOCK
* 50 ohm, 30 ps edges; 50 % rising crossing at 115 ps + k * 800 ps (cycle k), falling 400 ps later.
Vclk clks 0 pulse(0 {vdd} 100p 30p 30p 370p 800p)
Rclk clks clk 50

* DATA
* +10 mV differential in even cycles and -10 mV in odd ones about vcm, 50 ohm a side, changing at
* the clock's falling crossing, so dout rises in even cycles and falls in odd ones.
Vsp sp 0 pulse({vcm+5m} {vcm-5m} 500p 30p 30p 770p 1600p)
Vsn sn 0 pulse({vcm-5m} {vcm+5m} 500p 30p 30p 770p 1600p)
Rsp sp inp 50
Rsn sn inn 50

* CONTROLS
* Slicing mode, code 32, rounding cell in its final position.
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
* dout drives the synchroniser and the deserialiser with their wire.
Cdout dout 0 10f

* Start at dout = 0, so that the first (+10 mV) decision sets it.
.ic v(x1.xsr.q)=0 v(x1.xsr.qb)={vdd}

.save v(clk) v(dout)
.tran 1p 8.1n

* DELAY
* Rising dout in cycles 4, 6, 8 and falling in 5, 7, 9, the worst of each and then the worse edge.
* A missed decision finds the next edge a cycle or more later, or none, which fails the run.
.meas tran dr4 trig v(clk) val={vdd/2} rise=1 td=3.2n targ v(dout) val={vdd/2} rise=1 td=3.2n
.meas tran dr6 trig v(clk) val={vdd/2} rise=1 td=4.8n targ v(dout) val={vdd/2} rise=1 td=4.8n
.meas tran dr8 trig v(clk) val={vdd/2} rise=1 td=6.4n targ v(dout) val={vdd/2} rise=1 td=6.4n
.meas tran df5 trig v(clk) val={vdd/2} rise=1 td=4.0n targ v(dout) val={vdd/2} fall=1 td=4.0n
.meas tran df7 trig v(clk) val={vdd/2} rise=1 td=5.6n targ v(dout) val={vdd/2} fall=1 td=5.6n
.meas tran df9 trig v(clk) val={vdd/2} rise=1 td=7.2n targ v(dout) val={vdd/2} fall=1 td=7.2n
.meas tran delay_rise_ps param='max(max(dr4, dr6), dr8)*1e12'
.meas tran delay_fall_ps param='max(max(df5, df7), df9)*1e12'
.meas tran delay_ps param='max(delay_rise_ps, delay_fall_ps)'
.end
