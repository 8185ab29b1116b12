delay: clock-to-output delay of slicer_analog with a 10 mV differential input at 1.25 GHz
* Slicing mode (iso = 0, short = 0), trim code 32, rounding cell in its final position (half = 1).
* Clock 1.25 GHz through 50 ohm with 30 ps edges; the latch evaluates while clk is high.
* Input: +10 mV and -10 mV differential in alternate cycles, changing at the clock's falling edge
* (30 ps edges, 50 ohm a side, 0.8 V common mode), so dout rises in even cycles and falls in odd
* ones and both output edges are timed.
* Clock 50 % crossings: rising at 115 ps + k * 800 ps (cycle k), falling 400 ps later.
* Figures: delay_rise_ps  clk 50 % rising to dout 50 % rising, worst of cycles 4, 6, 8
*          delay_fall_ps  clk 50 % rising to dout 50 % falling, worst of cycles 5, 7, 9
*          delay_ps       the worse of the two
* A missed decision makes the measure find the next edge a cycle or more later (a delay over
* 800 ps), or no edge at all, which fails the measure and the run.
* Models, temperature, vdd and vcm come from the caller; the leaf cells too.
.include cells/slicer_analog.spice

* supply and the 20 uA reference (sunk by the macro)
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* clock: 50 ohm source, 30 ps edges, 400 ps high (50 % to 50 %), 800 ps period
Vclk clks 0 pulse(0 {vdd} 100p 30p 30p 370p 800p)
Rclk clks clk 50

* data: +5 mV / -5 mV a side about vcm, +10 mV differential in even cycles and -10 mV in odd
* ones; 50 % of each 30 ps edge at the clock's falling 50 % crossing (515 ps + k * 800 ps)
Vsp sp 0 pulse({vcm+5m} {vcm-5m} 500p 30p 30p 770p 1600p)
Vsn sn 0 pulse({vcm-5m} {vcm+5m} 500p 30p 30p 770p 1600p)
Rsp sp inp 50
Rsn sn inn 50

* controls: slicing mode, code 32 (t5 = 1, others 0), half = 1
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
* dout drives the logic's synchroniser and the deserialiser with their wire (the SR latch's
* stated load)
Cdout dout 0 10f

* start the SR latch at dout = 0, so that the first (+10 mV) decision sets it
.ic v(x1.xsr.q)=0 v(x1.xsr.qb)={vdd}

.save v(clk) v(dout)
.tran 1p 8.1n

* even cycles k = 4, 6, 8 (dout rises); odd cycles 5, 7, 9 (dout falls); each measure starts at
* the cycle's start k * 800 ps, 115 ps before its clock edge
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
