* cal_ctrl under ngspice d_cosim (Icarus, simulation="ivlng"): port order and closed loop.
* A behavioural stand-in for the analog chain makes dout from the trim outputs:
*   Vos = OFF + STEP*(code - 32) + STEP/2*half,  dout = 1 when Vos > 0.
* With OFF = 7.3 mV and STEP = 1 mV the search ends at code 24 (Vos(24) = -0.7 mV,
* Vos(25) = +0.3 mV); a reversed trim bus would read 6, a shifted port list would not finish.
* Run from a folder holding cal_ctrl.vvp (iverilog -g2012 -o cal_ctrl.vvp rtl/cal_ctrl.sv).

.param OFF=7.3m STEP=1m VDD=1.2

* clock 1.25 GHz through 50 ohm with 30 ps edges, reset released at 5.1 ns
vclk clks 0 pulse(0 {VDD} 0 30p 30p 370p 800p)
rclk clks clka 50
cclk clka 0 5f
vrst rsts 0 pwl(0 0 5.1n 0 5.13n {VDD})
rrst rsts rsta 50
crst rsta 0 5f

* analog to digital: explicit delays (no 1 ns defaults); in_low = in_high, since a bridge
* output of X between two thresholds gives Icarus two posedges (0->x, x->1) per clk edge
* and the divider then toggles twice
abin [clka rsta dout_a] [clk rst_n dout] ain
.model ain adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* the logic; port order of the module: clk rst_n dout | short iso half trim[5:0] cal_done
adut [clk rst_n dout] [short iso half t5 t4 t3 t2 t1 t0 cal_done] null dut
.model dut d_cosim simulation="ivlng" sim_args=["cal_ctrl.vvp"]

* digital to analog: explicit edges
about [short iso half t5 t4 t3 t2 t1 t0 cal_done]
+ [short_a iso_a half_a t5_a t4_a t3_a t2_a t1_a t0_a done_a] aout
.model aout dac_bridge out_low=0 out_high={VDD} out_undef=0.6 input_load=1f t_rise=20p t_fall=20p

* behavioural stand-in for the analog chain (bench only)
bcode code 0 v = (32*v(t5_a) + 16*v(t4_a) + 8*v(t3_a) + 4*v(t2_a) + 2*v(t1_a) + v(t0_a)) / {VDD}
bvos vos 0 v = {OFF} + {STEP}*(v(code) - 32) + {STEP}/2*v(half_a)/{VDD}
bdout dout_a 0 v = v(vos) > 0 ? {VDD} : 0

.control
set num_threads=1
tran 5p 130n
meas tran tdone when v(done_a)=0.6 rise=1
meas tran code_end find v(code) at=128n
meas tran half_end find v(half_a) at=128n
meas tran short_end find v(short_a) at=128n
meas tran iso_end find v(iso_a) at=128n
meas tran iso_mid find v(iso_a) at=40n
meas tran short_mid find v(short_a) at=40n
let cycles = (tdone - 5.1n) / 1.6n
echo "RESULT tdone_ns = $&tdone"
print cycles code_end half_end short_end iso_end iso_mid short_mid
quit
.endc
.end
