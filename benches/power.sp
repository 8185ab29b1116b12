power: average supply power of slicer_analog in slicing mode at 1.25 GHz with PRBS data
* Slicing mode (iso = 0, short = 0), code 32, half = 1, controls static (the calibration logic is
* stopped). Clock 1.25 GHz through 50 ohm with 30 ps edges. Data: PRBS7 (x^7 + x^6 + 1, bits 16 to
* 39 of the sequence from the all-ones state: 000110000101000111100100), one bit a clock cycle
* (1.25 Gb/s), +/-10 mV differential about vcm, 50 ohm a side, 30 ps edges centred on the clock's
* falling edge. The 20 uA reference is drawn from vdd, so it is counted.
* Settling: cycles 0-7 (6.4 ns; the bias RC filters settle in ~5 ns from the operating point,
* which is already their final value). Average: cycles 8-23 (6.4 ns to 19.2 ns, whole periods).
* Figures: power_mw  average power delivered by the vdd source over the 16 cycles
* Models, temperature, vdd and vcm come from the caller; the leaf cells too.
.include cells/slicer_analog.spice

* supply and the 20 uA reference, drawn from vdd (sunk by the macro)
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* clock: 50 ohm source, 30 ps edges, 400 ps high (50 % to 50 %), 800 ps period
Vclk clks 0 pulse(0 {vdd} 100p 30p 30p 370p 800p)
Rclk clks clk 50

* data: bit = +1 / -1, one a cycle, edges from 500 ps + (k-1) * 800 ps (bit k holds in cycle k)
Vbit bit 0 pwl(0p -1 2100p -1 2130p 1 3700p 1 3730p -1 6900p -1 6930p 1 7700p 1 7730p -1
+ 8500p -1 8530p 1 9300p 1 9330p -1 11700p -1 11730p 1 14900p 1 14930p -1 16500p -1 16530p 1
+ 17300p 1 17330p -1)
Vcm cm 0 {vcm}
Esp sp cm bit 0 5m
Esn sn cm bit 0 -5m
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
* dout drives the logic's synchroniser and the deserialiser with their wire
Cdout dout 0 10f

* first bit is 0: start the SR latch at dout = 0
.ic v(x1.xsr.q)=0 v(x1.xsr.qb)={vdd}

.save i(Vdd) v(dout)
.tran 1p 19.3n

.meas tran idd avg i(Vdd) from=6.4n to=19.2n
.meas tran power_mw param='-idd*vdd*1e3'
.end
