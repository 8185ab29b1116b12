* slicer_analog: the analog part of scout-slicer, joining its six leaf blocks
* Ports: inp inn   data from the equalizer (0.8 V common mode)
*        clk       1.25 GHz CMOS clock; the latch evaluates while clk is high
*        ibias     20 uA reference current sunk into the macro
*        iso short half t0..t5   controls from the calibration logic (cal_ctrl), CMOS levels
*        dout      sliced bit: 1 when v(inp) - v(inn) + Vos > 0; valid after clk rises, held
*                  through the precharge
*        vdd vss
* The controls reach the blocks through the blocks' own transistor inverters.
.subckt slicer_analog inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd vss
XBIAS ibias vbn vbp vbu vbc vdd vss bias
XSW inp inn gp gn iso short vdd vss inshort
XPRE gp gn op on vbn vbp vdd vss preamp
XDAC op on t0 t1 t2 t3 t4 t5 half vbu vbc vdd vss trimdac
XSA op on clk lp ln vdd vss strongarm
XSR lp ln dout vdd vss srlatch
.ends slicer_analog
