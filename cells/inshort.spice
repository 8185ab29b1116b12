* inshort: input switches of scout-slicer
* Ports: inp inn  data from the equalizer (0.8 V common mode)
*        gp gn    to the preamp's gates
*        iso      1 = series switches open (during the calibration search only)
*        short    1 = shunt switch on (in reset and during the search)
*        vdd vss
* Budget (plan, R4, R13): series Ron ~500 ohm and ~20 fF a side at ss_cold; transmission gates,
* since an NMOS alone can't pass 0.8 V at 1.08 V (0.28 V of gate drive): the PMOS carries the
* conduction at low supply, the NMOS helps at high supply and keeps injection balanced.
.subckt inshort inp inn gp gn iso short vdd vss
* Control inverters (2u/1u: they drive ~40 fF of switch gates in a few tens of ps; the
* controls change only at calibration steps).
XMI1P isob iso vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMI1N isob iso vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMI2P shortb short vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI2N shortb short vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Series TGs: PMOS 16u/0.13u (Vsg 0.8 V at the 0.8 V common mode), NMOS 4u/0.13u: ~300 ohm at
* tt, ~400 ohm at ss_cold (estimates: half the 610/800 ohm measured at 8u/2u, which with the
* preamp's input capacitance held its bandwidth to 1.6 GHz, docs/design-notes.md); the price
* is ~30 fF a side instead of the plan's 20 fF.
XSP1 inp iso gp vdd sg13_lv_pmos w=16u l=0.13u ng=8
XSN1 inp isob gp vss sg13_lv_nmos w=4u l=0.13u ng=2
XSP2 inn iso gn vdd sg13_lv_pmos w=16u l=0.13u ng=8
XSN2 inn isob gn vss sg13_lv_nmos w=4u l=0.13u ng=2
* Charge-injection dummies on the gate side (half the switch, source and drain on gp or gn), driven
* by the opposite phase: when iso rises, the PMOS switches' channel charge and gate overlap push
* gp/gn up by ~0.18 V (seen in the startup bench: held common mode ~1.0 V instead of 0.8 V); the
* dummies take that charge back (tt: 5.8 mV left; ff_hot: 28.9 mV, open). Both are off while
* slicing (only overlap and junction left).
XDP1 gp isob gp vdd sg13_lv_pmos w=8u l=0.13u ng=4
XDN1 gp iso gp vss sg13_lv_nmos w=2u l=0.13u ng=1
XDP2 gn isob gn vdd sg13_lv_pmos w=8u l=0.13u ng=4
XDN2 gn iso gn vss sg13_lv_nmos w=2u l=0.13u ng=1
* Shunt TG gp-gn: smaller (a few kohm is enough to join the gates within a cycle), so it adds
* little capacitance to gp/gn in slicing mode.
XHP gp shortb gn vdd sg13_lv_pmos w=2u l=0.13u ng=1
XHN gp short gn vss sg13_lv_nmos w=1u l=0.13u ng=1
* Estimated wire loads (estimates until the block is drawn and extracted).
Cw_gp gp vss 3f
Cw_gn gn vss 3f
.ends inshort
