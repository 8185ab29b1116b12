startup: whole slicer on transistors with cal_ctrl in d_cosim; calibrate, slice 10 mV PRBS, reset again
* One idea: the main function. The analog circuit (cells/slicer_analog.spice, all six blocks on
* transistors) and the calibration logic (rtl/cal_ctrl.sv, compiled by 'make sim' into
* build/sim/startup_top.vvp) run together; a bench-side module in the same Icarus image
* (benches/startup/stim.v) makes the reset and the PRBS data; the deck compares dout with the data.
*  - rst_n low until 5 ns; the preamp gates start at 0 V (.ic, finding R4), so the reset must
*    bring them to the input common mode through the series switches.
*  - upstream PRBS7 data at +/-100 mV arrives all the time until cal_done (the series switches
*    must keep it off the preamp during the search), then +/-10 mV at 1.25 Gb/s is sliced.
*  - 80 decisions are compared from 4 cycles after cal_done: the input bit at rising edge k (read
*    just after the edge) against dout 780 ps later, just before edge k+1 (dout is held through
*    the precharge), each read with meas ... find ... at= into a value cleared first; then rst_n
*    falls again for 3 ns, and a second calibration must finish (finding R8).
* Prints cal_cycles (625 MHz cycles from rst_n rising to cal_done rising), code, errors (only if at
* least 64 bits were compared), cm_start_mv / cm_end_mv (held preamp-input common mode less vcm, at
* the search's start and end, magnitude), cal2_cycles and code2 (second calibration).
.include cells/slicer_analog.spice
* reltol 1e-3 over the project's 1e-4: 1.7 times faster, the same decisions and codes
.option reltol=1e-3

Vdd vdd 0 {vdd}
* 20 uA reference into the macro, from a bench source with 1 Mohm of output resistance
Ibias vdd ibias 20u
Ribias vdd ibias 1meg
Vcmref cmref 0 {vcm}

* clock: 1.25 GHz, 30 ps edges, through 50 ohm; first rising edge at 0.4 ns
Vclk clks 0 pulse(0 {vdd} 0.37n 30p 30p 370p 800p)
Rclk clks clk 50

* the calibration logic and the bench-side stimulus/checker: one Icarus image (Icarus runs one
* design a process), build/sim/startup_top.vvp = cal_ctrl + stim (benches/startup/)
.model abr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model dbr dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p
.model dbr1 dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=30p t_fall=30p
.model top d_cosim simulation="ivlng" sim_args=["startup_top.vvp"]
Ain [clk rst_a dout] [dclk drstn ddout] abr
Atop [dclk drstn ddout] [dshort diso dhalf dt5 dt4 dt3 dt2 dt1 dt0 ddone ddata dbig drst] top
* cal_ctrl's outputs to the slicer's control pins, 30 ps edges
Acal_o [dshort diso dhalf dt5 dt4 dt3 dt2 dt1 dt0 ddone] [short iso half t5 t4 t3 t2 t1 t0 done_a] dbr
Bcode code 0 v = (32*v(t5)+16*v(t4)+8*v(t3)+4*v(t2)+2*v(t1)+v(t0))/{vdd}
* bench signals (0/1 V levels)
Abst [ddata dbig drst] [data_a big_a rsts] dbr1
* reset pin: bench level through 50 ohm
Brst rstv 0 v = v(rsts)*{vdd}
Rrst rstv rst_a 50
Crst rst_a 0 5f

* data input: +/-100 mV before cal_done, +/-10 mV after, 0.8 V common mode, 50 ohm a side
Bvd vdif 0 v = (2*v(data_a)-1)*(0.01 + 0.09*v(big_a))
Bp sp 0 v = {vcm} + v(vdif)/2
Bn sn 0 v = {vcm} - v(vdif)/2
Rsp sp inp 50
Rsn sn inn 50

* the IP; dout loaded by its bridge and ~10 fF of wire
X1 inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd 0 slicer_analog
Cdout dout 0 10f

* the preamp's gates start at 0 V (finding R4)
.ic v(x1.gp)=0 v(x1.gn)=0

.control
* d_cosim takes the image by a name relative to the run folder: ngspice lowercases a model's
* sim_args, so an absolute path with a capital letter is not found
shell ln -sf $ROOT/build/sim/startup_top.vvp startup_top.vvp
save v(clk) v(dout) v(done_a) v(rst_a) v(iso) v(short) v(code) v(data_a) v(x1.gp) v(x1.gn) v(cmref) v(vdd)
tran 5p 305n
meas tran trst1 when v(rst_a)=0.5 rise=1
meas tran tdone1 when v(done_a)=0.5 rise=1
meas tran tiso1 when v(iso)=0.5 rise=1
meas tran tsh1 when v(short)=0.5 fall=1
meas tran trst2 when v(rst_a)=0.5 rise=2
meas tran tdone2 when v(done_a)=0.5 rise=2
meas tran vddv find v(vdd) at=1n
let cal_cycles = (tdone1 - trst1)/1.6n
let cal2_cycles = (tdone2 - trst2)/1.6n
let tcode = tdone1 + 10n
meas tran code1 find v(code) at=$&tcode
meas tran code2 find v(code) at=304n
let ts = tiso1 + 2n
let te = tsh1 - 0.3n
meas tran gps find v(x1.gp) at=$&ts
meas tran gns find v(x1.gn) at=$&ts
meas tran gpe find v(x1.gp) at=$&te
meas tran gne find v(x1.gn) at=$&te
meas tran vcmv find v(cmref) at=1n
let cm_start_mv = 1000*abs((gps+gns)/2 - vcmv)
let cm_end_mv = 1000*abs((gpe+gne)/2 - vcmv)
* compare 80 decisions: clk crosses mid-rail ~0.40 ns + k*0.8 ns (pulse delay 0.37 ns, 30 ps edge,
* 50 ohm); start 4 edges after cal_done; stop before the second reset
let k = floor((tdone1 - 0.4n)/0.8n) + 5
let nerr = 0
let ncmp = 0
let bad = 0
while ncmp lt 80
  let tb = 0.40n + k*0.8n
  let tq = tb + 0.78n
  if tq ge trst2 - 1n
    break
  end
  let db = -9
  let dq = -9
  meas tran db find v(data_a) at=$&tb
  meas tran dq find v(dout) at=$&tq
  if db lt -1 or dq lt -1
    let bad = 1
    break
  end
  let want = db gt 0.5
  let got = dq gt vddv/2
  if want ne got
    let nerr = nerr + 1
  end
  let ncmp = ncmp + 1
  let k = k + 1
end
let code = floor(code1 + 0.5)
let code2r = floor(code2 + 0.5)
echo "cal_cycles = $&cal_cycles"
echo "code = $&code"
echo "compared = $&ncmp"
if ncmp ge 64 and bad eq 0
  echo "errors = $&nerr"
else
  echo "startup: only $&ncmp decisions compared (at least 64 needed) or a read failed: errors not measured"
end
echo "cm_start_mv = $&cm_start_mv"
echo "cm_end_mv = $&cm_end_mv"
echo "cal2_cycles = $&cal2_cycles"
echo "code2 = $&code2r"
.endc
.end
