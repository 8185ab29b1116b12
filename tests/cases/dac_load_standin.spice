* dac_load_standin: stand-in cells for tests/test_dac_load.py (no kit models). slicer_analog's
* outputs sit at fixed dividers of vdd (op 0.90 V, on 0.85 V at 1.2 V); the trim DAC is a known
* R and C from each output to vss, set by the parameters rop cop ron con of the test's header.
.subckt srstub vdd vss
Rq q vss 1k
Rqb qb vdd 1k
.ends srstub
.subckt slicer_analog inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd vss
Rop1 vdd op 30k
Rop2 op vss 90k
Ron1 vdd on 35k
Ron2 on vss 85k
Rib ibias vss 10k
Rdo dout vss 1k
XSR vdd vss srstub
.ends slicer_analog
.subckt bias ibias vbn vbp vbu vbc vdd vss
Rib ibias vss 10k
Rn vbn vss 1k
Rp vbp vss 1k
Rc vbc vss 1k
Ru vbu vss 1k
.ends bias
.subckt trimdac op on t0 t1 t2 t3 t4 t5 half vbu vbc vdd vss
Rop op vss {rop}
Cop op vss {cop}
Ron on vss {ron}
Con on vss {con}
.ends trimdac
