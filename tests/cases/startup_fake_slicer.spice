* startup_fake_slicer: a behavioural stand-in with slicer_analog's ports, for testing the startup
* deck's own measurement code (its decision count) without transistors. Not part of the IP.
* It decides sign(v(inp) - v(inn) + VOS) at each rising clk edge and shows it on dout 450 ps later;
* POL = -1 makes a slicer with its output inverted (every decision wrong).
.subckt slicer_analog inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd vss
.param VOS=0 POL=1
Bvin vin vss v = {POL}*(v(inp) - v(inn) + {VOS})
Ckeep vin vss 1f
Rib ibias vss 60k
Ag [vin] [dsg] fsgn
.model fsgn adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
Ac [clk] [dck] fck
.model fck adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
Aff dsg dck zero zero dq dqb fdff
* clk-to-output delay of the stand-in: 450 ps (a test may edit the number; XSPICE models take
* no subcircuit parameters)
.model fdff d_dff clk_delay=450p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
Azero zero fzero
.model fzero d_pulldown
Aq [dq] [dout] fq
.model fq dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
* gp/gn exist as in the real circuit (the deck reads them): joined to the inputs
Rgp inp gp 100
Rgn inn gn 100
Cgp gp vss 20f
Cgn gn vss 20f
.ends slicer_analog
