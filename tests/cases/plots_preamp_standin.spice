* Stand-in for slicer_analog in benches/preamp_ac.sp: op - on = 4 (inp - inn) behind a 2 GHz pole
.subckt slicer_analog inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd vss
Rip inp vss 1meg
Rin inn vss 1meg
Ep xp vss inp inn 2
En xn vss inn inp 2
Rp xp op 1k
Rn xn on 1k
Cp op vss 79.577f
Cn on vss 79.577f
Rlp lp vss 1k
Rln ln vss 1k
Rd dout vss 1k
.ends slicer_analog
