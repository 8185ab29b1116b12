headroom: preamp tail saturation margin and preamp output common mode
* slicer_analog in slicing mode (iso = 0, short = 0), half = 1, inputs at vcm through 50 ohm a
* side, clock held low (precharge: the latch's inputs take no current).
* The tail's saturation voltage comes from a replica NMOS in the bench, of the tail's size, whose
* gate follows the tail's gate bias v(x1.vbn) and whose drain follows the tail node
* v(x1.xpre.tail): device probes read inside the IP would not survive extraction, the replica's do.
* PSP's operating-point variable vdss is the drain saturation voltage; PSP also gives
* vsat = vds - vdss, and the deck checks that the two agree (printed as replica_vsat_mv) before it
* trusts vdss.
* Figures: tail_margin_mv  V(tail) - Vdsat of the replica, code 32
*          tail_vds_mv, tail_vdsat_mv  its two parts
*          out_cm_mv       preamp output common mode (v(op) + v(on)) / 2 at code 32
*          out_cm_c0_mv, out_cm_c63_mv  the same at codes 0 and 63
* Models, temperature, vdd and vcm come from the caller; the leaf cells too.
.include cells/slicer_analog.spice

* supply and the 20 uA reference (sunk by the macro)
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* inputs at the common mode through 50 ohm a side
Vsp sp 0 {vcm}
Vsn sn 0 {vcm}
Rsp sp inp 50
Rsn sn inn 50

* clock held low through 50 ohm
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

* bench-side replica of the tail (XMT in cells/preamp.spice: w=66u l=0.5u ng=44), gate and drain
* copied from the IP by ideal buffers, so it takes no current from the IP
Erg rg 0 x1.vbn 0 1
Erd rd 0 x1.xpre.tail 0 1
XREP rd rg 0 0 sg13_lv_nmos w=66u l=0.5u ng=44

.control
* code 32
op
let tail_vds_mv = v(x1.xpre.tail) * 1000
let tail_vdsat_mv = @n.xrep.nsg13_lv_nmos[vdss] * 1000
let replica_vds_mv = @n.xrep.nsg13_lv_nmos[vds] * 1000
let replica_vsat_mv = @n.xrep.nsg13_lv_nmos[vsat] * 1000
let tail_margin_mv = tail_vds_mv - tail_vdsat_mv
let out_cm_mv = (v(x1.op) + v(x1.on)) * 500
let vbn_mv = v(x1.vbn) * 1000
* the replica copies the tail (within 0.1 mV) and PSP's vsat is its vds - vdss (within 0.1 mV)
let copy_err = abs(replica_vds_mv - tail_vds_mv)
let vsat_err = abs(replica_vds_mv - tail_vdsat_mv - replica_vsat_mv)
echo "vbn_mv = $&vbn_mv"
echo "replica_vds_mv = $&replica_vds_mv"
echo "replica_vsat_mv = $&replica_vsat_mv"
set keep_ok = 0
if copy_err < 0.1
  if vsat_err < 0.1
    set keep_ok = 1
  end
end
if $keep_ok = 1
  echo "tail_vds_mv = $&tail_vds_mv"
  echo "tail_vdsat_mv = $&tail_vdsat_mv"
  echo "tail_margin_mv = $&tail_margin_mv"
else
  echo "headroom: the replica does not copy the tail, or vdss is not vds - vsat; no margin printed"
end
set cm32 = "$&out_cm_mv"
* code 0
alterparam c5 = 0
reset
op
let out_cm_c0_mv = (v(x1.op) + v(x1.on)) * 500
set cm0 = "$&out_cm_c0_mv"
* code 63
alterparam c5 = 1
alterparam c4 = 1
alterparam c3 = 1
alterparam c2 = 1
alterparam c1 = 1
alterparam c0 = 1
reset
op
let out_cm_c63_mv = (v(x1.op) + v(x1.on)) * 500
echo "out_cm_mv = $cm32"
echo "out_cm_c0_mv = $cm0"
echo "out_cm_c63_mv = $&out_cm_c63_mv"
.endc
.end
