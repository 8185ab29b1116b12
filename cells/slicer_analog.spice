.subckt slicer_analog inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd vss
XBIAS ibias vbn vbp vbu vbc vdd vss bias
XSW inp inn gp gn iso short vdd vss inshort
XPRE gp gn op on vbn vbp vdd vss preamp
XDAC op on t0 t1 t2 t3 t4 t5 half vbu vbc vdd vss trimdac
XSA op on clk lp ln vdd vss strongarm
XSR lp ln dout vdd vss srlatch
.ends slicer_analog
