headroom: preamp tail, trim DAC and source saturation margins and the preamp output common mode
.include cells/slicer_analog.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* INPUTS AT THE COMMON MODE, 50 OHM A SIDE
Vsp sp 0 {vcm}
Vsn sn 0 {vcm}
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

* REPLICAS
* Each replica is a copy of an IP device whose terminals follow the IP's nodes through ideal
* buffers, so it takes no current from the IP; its operating point gives Vdsat (PSP's vdss), which
* device probes inside the IP would lose in extraction.
Erg rg 0 x1.vbn 0 1
Erd rd 0 x1.xpre.tail 0 1
XREP rd rg 0 0 sg13_lv_nmos w=224u l=0.5u ng=56
Eug ug 0 x1.vbu 0 1
Eu0 ud0 0 x1.xdac.s0 0 1
XRU0 ud0 ug 0 0 sg13_lv_nmos w=3u l=8u
Eu1 ud1 0 x1.xdac.s1 0 1
XRU1 ud1 ug 0 0 sg13_lv_nmos w=3u l=8u
Eu2 ud2 0 x1.xdac.s2 0 1
XRU2 ud2 ug 0 0 sg13_lv_nmos w=3u l=8u
Eu3 ud3 0 x1.xdac.s3 0 1
XRU3 ud3 ug 0 0 sg13_lv_nmos w=3u l=8u
Eu4 ud4 0 x1.xdac.s4 0 1
XRU4 ud4 ug 0 0 sg13_lv_nmos w=3u l=8u
Eu5 ud5 0 x1.xdac.s5 0 1
XRU5 ud5 ug 0 0 sg13_lv_nmos w=3u l=8u
Euh uhd 0 x1.xdac.sh 0 1
Euhs uhs 0 x1.xdac.sh0 0 1
XRUH uhd ug uhs 0 sg13_lv_nmos w=3u l=8u
Ecg cg 0 x1.vbc 0 1
Ecpd cpd 0 x1.op 0 1
Ecps cps 0 x1.xdac.xp 0 1
XRCP cpd cg cps 0 sg13_lv_nmos w=2.7u l=0.2u ng=2
XRUP cps ug 0 0 sg13_lv_nmos w=3u l=8u
Ecnd cnd 0 x1.on 0 1
Ecns cns 0 x1.xdac.xn 0 1
XRCN cnd cg cns 0 sg13_lv_nmos w=2.7u l=0.2u ng=2
XRUN cns ug 0 0 sg13_lv_nmos w=3u l=8u
Esg sg 0 x1.vbp 0 1
Eppg ppg 0 x1.gn 0 1
Epng png 0 x1.gp 0 1
Epdp pdp 0 x1.xpre.dp 0 1
Epdn pdn 0 x1.xpre.dn 0 1
XRPP pdp ppg rd 0 sg13_lv_nmos w=14u l=0.13u ng=7
XRPN pdn png rd 0 sg13_lv_nmos w=14u l=0.13u ng=7
XRKP cpd vdd pdp 0 sg13_lv_nmos w=14u l=0.13u ng=7
XRKN cnd vdd pdn 0 sg13_lv_nmos w=14u l=0.13u ng=7
XRSP cpd sg vdd vdd sg13_lv_pmos w=9.6u l=0.16u ng=4
XRSN cnd sg vdd vdd sg13_lv_pmos w=9.6u l=0.16u ng=4

.control
* CODE 32
op
let tail_vds_mv = v(x1.xpre.tail) * 1000
let tail_vdsat_mv = @n.xrep.nsg13_lv_nmos[vdss] * 1000
let replica_vds_mv = @n.xrep.nsg13_lv_nmos[vds] * 1000
let replica_vsat_mv = @n.xrep.nsg13_lv_nmos[vsat] * 1000
let tail_margin_mv = tail_vds_mv - tail_vdsat_mv
let out_cm_mv = (v(x1.op) + v(x1.on)) * 500
* the replica copies the tail (within 0.1 mV) and PSP's vsat is its vds - vdss (within 0.1 mV)
let copy_err = abs(replica_vds_mv - tail_vds_mv)
let vsat_err = abs(replica_vds_mv - tail_vdsat_mv - replica_vsat_mv)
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
set keep_cm32 = "$&out_cm_mv"

* CODE 0
alterparam c5 = 0
reset
op
let m = @n.xru0.nsg13_lv_nmos[vds] - @n.xru0.nsg13_lv_nmos[vdss]
let m = min(m, @n.xru1.nsg13_lv_nmos[vds] - @n.xru1.nsg13_lv_nmos[vdss])
let m = min(m, @n.xru2.nsg13_lv_nmos[vds] - @n.xru2.nsg13_lv_nmos[vdss])
let m = min(m, @n.xru3.nsg13_lv_nmos[vds] - @n.xru3.nsg13_lv_nmos[vdss])
let m = min(m, @n.xru4.nsg13_lv_nmos[vds] - @n.xru4.nsg13_lv_nmos[vdss])
let m = min(m, @n.xru5.nsg13_lv_nmos[vds] - @n.xru5.nsg13_lv_nmos[vdss])
let m = min(m, @n.xruh.nsg13_lv_nmos[vds] - @n.xruh.nsg13_lv_nmos[vdss])
let m = min(m, @n.xrup.nsg13_lv_nmos[vds] - @n.xrup.nsg13_lv_nmos[vdss])
let m = min(m, @n.xrun.nsg13_lv_nmos[vds] - @n.xrun.nsg13_lv_nmos[vdss])
let dac_unit_margin_c0_mv = m * 1000
let m = min(@n.xrcp.nsg13_lv_nmos[vds] - @n.xrcp.nsg13_lv_nmos[vdss], @n.xrcn.nsg13_lv_nmos[vds] - @n.xrcn.nsg13_lv_nmos[vdss])
let dac_cascode_margin_c0_mv = m * 1000
let m = min(abs(@n.xrsp.nsg13_lv_pmos[vds]) - abs(@n.xrsp.nsg13_lv_pmos[vdss]), abs(@n.xrsn.nsg13_lv_pmos[vds]) - abs(@n.xrsn.nsg13_lv_pmos[vdss]))
let source_margin_c0_mv = m * 1000
let m = min(@n.xrpp.nsg13_lv_nmos[vds] - @n.xrpp.nsg13_lv_nmos[vdss], @n.xrpn.nsg13_lv_nmos[vds] - @n.xrpn.nsg13_lv_nmos[vdss])
let pair_margin_c0_mv = m * 1000
let m = min(@n.xrkp.nsg13_lv_nmos[vds] - @n.xrkp.nsg13_lv_nmos[vdss], @n.xrkn.nsg13_lv_nmos[vds] - @n.xrkn.nsg13_lv_nmos[vdss])
let pair_cascode_margin_c0_mv = m * 1000
let out_cm_c0_mv = (v(x1.op) + v(x1.on)) * 500
let out_min_c0_mv = min(v(x1.op), v(x1.on)) * 1000
set keep_dac_unit_margin_c0 = "$&dac_unit_margin_c0_mv"
set keep_dac_cascode_margin_c0 = "$&dac_cascode_margin_c0_mv"
set keep_source_margin_c0 = "$&source_margin_c0_mv"
set keep_out_cm_c0 = "$&out_cm_c0_mv"
set keep_out_min_c0 = "$&out_min_c0_mv"
set keep_pair_margin_c0 = "$&pair_margin_c0_mv"
set keep_pair_cascode_margin_c0 = "$&pair_cascode_margin_c0_mv"

* CODE 63
alterparam c5 = 1
alterparam c4 = 1
alterparam c3 = 1
alterparam c2 = 1
alterparam c1 = 1
alterparam c0 = 1
reset
op
let m = @n.xru0.nsg13_lv_nmos[vds] - @n.xru0.nsg13_lv_nmos[vdss]
let m = min(m, @n.xru1.nsg13_lv_nmos[vds] - @n.xru1.nsg13_lv_nmos[vdss])
let m = min(m, @n.xru2.nsg13_lv_nmos[vds] - @n.xru2.nsg13_lv_nmos[vdss])
let m = min(m, @n.xru3.nsg13_lv_nmos[vds] - @n.xru3.nsg13_lv_nmos[vdss])
let m = min(m, @n.xru4.nsg13_lv_nmos[vds] - @n.xru4.nsg13_lv_nmos[vdss])
let m = min(m, @n.xru5.nsg13_lv_nmos[vds] - @n.xru5.nsg13_lv_nmos[vdss])
let m = min(m, @n.xruh.nsg13_lv_nmos[vds] - @n.xruh.nsg13_lv_nmos[vdss])
let m = min(m, @n.xrup.nsg13_lv_nmos[vds] - @n.xrup.nsg13_lv_nmos[vdss])
let m = min(m, @n.xrun.nsg13_lv_nmos[vds] - @n.xrun.nsg13_lv_nmos[vdss])
let dac_unit_margin_c63_mv = m * 1000
let m = min(@n.xrcp.nsg13_lv_nmos[vds] - @n.xrcp.nsg13_lv_nmos[vdss], @n.xrcn.nsg13_lv_nmos[vds] - @n.xrcn.nsg13_lv_nmos[vdss])
let dac_cascode_margin_c63_mv = m * 1000
let m = min(abs(@n.xrsp.nsg13_lv_pmos[vds]) - abs(@n.xrsp.nsg13_lv_pmos[vdss]), abs(@n.xrsn.nsg13_lv_pmos[vds]) - abs(@n.xrsn.nsg13_lv_pmos[vdss]))
let source_margin_c63_mv = m * 1000
let m = min(@n.xrpp.nsg13_lv_nmos[vds] - @n.xrpp.nsg13_lv_nmos[vdss], @n.xrpn.nsg13_lv_nmos[vds] - @n.xrpn.nsg13_lv_nmos[vdss])
let pair_margin_c63_mv = m * 1000
let m = min(@n.xrkp.nsg13_lv_nmos[vds] - @n.xrkp.nsg13_lv_nmos[vdss], @n.xrkn.nsg13_lv_nmos[vds] - @n.xrkn.nsg13_lv_nmos[vdss])
let pair_cascode_margin_c63_mv = m * 1000
let out_cm_c63_mv = (v(x1.op) + v(x1.on)) * 500
let out_min_c63_mv = min(v(x1.op), v(x1.on)) * 1000
set keep_dac_unit_margin_c63 = "$&dac_unit_margin_c63_mv"
set keep_dac_cascode_margin_c63 = "$&dac_cascode_margin_c63_mv"
set keep_source_margin_c63 = "$&source_margin_c63_mv"
set keep_out_cm_c63 = "$&out_cm_c63_mv"
set keep_out_min_c63 = "$&out_min_c63_mv"
set keep_pair_margin_c63 = "$&pair_margin_c63_mv"
set keep_pair_cascode_margin_c63 = "$&pair_cascode_margin_c63_mv"
echo "out_cm_mv = $keep_cm32"
echo "out_cm_c0_mv = $keep_out_cm_c0"
echo "out_min_c0_mv = $keep_out_min_c0"
echo "dac_unit_margin_c0_mv = $keep_dac_unit_margin_c0"
echo "dac_cascode_margin_c0_mv = $keep_dac_cascode_margin_c0"
echo "source_margin_c0_mv = $keep_source_margin_c0"
echo "pair_margin_c0_mv = $keep_pair_margin_c0"
echo "pair_cascode_margin_c0_mv = $keep_pair_cascode_margin_c0"
echo "out_cm_c63_mv = $keep_out_cm_c63"
echo "out_min_c63_mv = $keep_out_min_c63"
echo "dac_unit_margin_c63_mv = $keep_dac_unit_margin_c63"
echo "dac_cascode_margin_c63_mv = $keep_dac_cascode_margin_c63"
echo "source_margin_c63_mv = $keep_source_margin_c63"
echo "pair_margin_c63_mv = $keep_pair_margin_c63"
echo "pair_cascode_margin_c63_mv = $keep_pair_cascode_margin_c63"
.endc
.end
