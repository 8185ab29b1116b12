pin_clk: charge drawn from the clk pin each rising edge at 1.25 GHz, slicing mode, +/-10 mV data
.include cells/slicer_analog.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

Vclk clks 0 pulse(0 {vdd} 100p 30p 30p 370p 800p)
Rclk clks clk 50

Vsp sp 0 pulse({vcm+5m} {vcm-5m} 500p 30p 30p 770p 1600p)
Vsn sn 0 pulse({vcm-5m} {vcm+5m} 500p 30p 30p 770p 1600p)
Rsp sp inp 50
Rsn sn inn 50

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
Cdout dout 0 10f
.ic v(x1.xsr.q)=0 v(x1.xsr.qb)={vdd}

.save v(clk) v(clks)
.tran 1p 6.5n

* Rising-edge charge: clks current from the edge's start to the falling edge's start, cycles 4 and 5;
* falling-edge charge over the low phase. C = Q / vdd.
.meas tran q4 integ par('(v(clks)-v(clk))/50') from=3.3n to=3.7n
.meas tran q5 integ par('(v(clks)-v(clk))/50') from=4.1n to=4.5n
.meas tran qf4 integ par('(v(clks)-v(clk))/50') from=3.7n to=4.1n
.meas tran clk_c_ff param='max(q4, q5)/vdd*1e15'
.meas tran clk_c_fall_ff param='-qf4/vdd*1e15'
.meas tran clk_i_avg_ua avg par('(v(clks)-v(clk))/50') from=3.3n to=4.9n
.end
