held: preamp-input common mode held after the series switches open, and the skew of their controls
.include cells/slicer_analog.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Ribias vdd ibias 1meg

* CLOCK AND DATA
* the latch runs and +/-100 mV data arrives while the gates are held
Vclk clks 0 pulse(0 {vdd} 0.37n 30p 30p 370p 800p)
Rclk clks clk 50
Vsq sq 0 pulse(-1 1 0.2n 30p 30p 770p 1600p)
Bp sp 0 v = {vcm} + 0.05*v(sq)
Bn sn 0 v = {vcm} - 0.05*v(sq)
Rsp sp inp 50
Rsn sn inn 50

* CONTROLS
* search state from 30 ns, once the bias has settled: series switches open, shunt on
Viso iso 0 pwl(0 0 30n 0 30.03n {vdd})
Vshort short 0 {vdd}
Vhalf half 0 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

X1 inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd 0 slicer_analog
Cdout dout 0 10f

.tran 5p 40n

.meas tran tt50 when v(x1.xsw.isot)={vdd/2} rise=1 td=29.9n
.meas tran tc50 when v(x1.xsw.isoc)={vdd/2} fall=1 td=29.9n
.meas tran skew_ps param='(tt50-tc50)*1e12'
.meas tran gps find v(x1.gp) at=32n
.meas tran gns find v(x1.gn) at=32n
.meas tran gpe find v(x1.gp) at=39.9n
.meas tran gne find v(x1.gn) at=39.9n
.meas tran cm_start_mv param='1000*((gps+gns)/2-vcm)'
.meas tran cm_end_mv param='1000*((gpe+gne)/2-vcm)'
.end
