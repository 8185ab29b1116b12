startup: whole slicer on transistors with cal_ctrl in d_cosim; calibrate, slice 10 mV PRBS, reset again
.include cells/slicer_analog.spice
* reltol 1e-3 over the project's 1e-4: 1.7 times faster, the same decisions and codes
.option reltol=1e-3
* KLU: 9 % faster than the default solver on the residual bench, with its figures unchanged
.options klu

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u                   ; sunk by the macro
Ribias vdd ibias 1meg
Vcmref cmref 0 {vcm}

* CLOCK
Vclk clks 0 pulse(0 {vdd} 0.37n 30p 30p 370p 800p)
Rclk clks clk 50

* CALIBRATION LOGIC AND STIMULUS
* cal_ctrl and the bench's reset and PRBS source share one Icarus image, since Icarus runs one
* design a process; their pins still pass through the bridges.
.model abr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model dbr dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p
.model dbr1 dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=30p t_fall=30p
.model top d_cosim simulation="ivlng" sim_args=["startup_top.vvp"]
Ain [clk rst_a dout] [dclk drstn ddout] abr
Atop [dclk drstn ddout] [dshort diso dhalf dt5 dt4 dt3 dt2 dt1 dt0 ddone ddata dbig drst] top
Acal_o [dshort diso dhalf dt5 dt4 dt3 dt2 dt1 dt0 ddone] [short iso half t5 t4 t3 t2 t1 t0 done_a] dbr
Bcode code 0 v = (32*v(t5)+16*v(t4)+8*v(t3)+4*v(t2)+2*v(t1)+v(t0))/{vdd}
Abst [ddata dbig drst] [data_a big_a rsts] dbr1
Brst rstv 0 v = v(rsts)*{vdd}
Rrst rstv rst_a 50
Crst rst_a 0 5f

* INPUT
* +/-100 mV of upstream data until cal_done, then the 10 mV PRBS
Bvd vdif 0 v = (2*v(data_a)-1)*(0.01 + 0.09*v(big_a))
Bp sp 0 v = {vcm} + v(vdif)/2
Bn sn 0 v = {vcm} - v(vdif)/2
Rsp sp inp 50
Rsn sn inn 50

* SLICER
X1 inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd 0 slicer_analog
Cdout dout 0 10f                      ; bridge and wire

* the reset must bring the preamp gates up from 0 V
.ic v(x1.gp)=0 v(x1.gn)=0

.control
* d_cosim takes the image by a name relative to the run folder: ngspice lowercases a model's
* sim_args, so an absolute path with a capital letter is not found
shell ln -sf $ROOT/build/sim/startup_top.vvp startup_top.vvp

* RUN
save v(clk) v(dout) v(done_a) v(rst_a) v(iso) v(short) v(code) v(data_a) v(x1.gp) v(x1.gn) v(cmref) v(vdd)
* largest step 10 ps: at tt and ss_cold the codes and decisions of a 5 ps step, held levels
* within 0.2 mV
tran 10p 330n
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
meas tran code2 find v(code) at=329n
let ts = tiso1 + 2n
let te = tsh1 - 0.3n
meas tran gps find v(x1.gp) at=$&ts
meas tran gns find v(x1.gn) at=$&ts
meas tran gpe find v(x1.gp) at=$&te
meas tran gne find v(x1.gn) at=$&te
meas tran vcmv find v(cmref) at=1n
let cm_start_mv = 1000*abs((gps+gns)/2 - vcmv)
let cm_end_mv = 1000*abs((gpe+gne)/2 - vcmv)
* DECISIONS
* the bit at rising edge k (0.40 ns + k * 0.8 ns) against dout just before edge k + 1, from 4
* edges after cal_done to the second reset; each read into a value cleared first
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
