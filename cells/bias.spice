* bias: bias distribution for scout-slicer
* Ports: ibias  20 uA reference sunk into the macro (from the bench)
*        vbn    gate bias of the preamp tail (NMOS mirror, same unit as the diode)
*        vbp    gate bias of the trim DAC's PMOS unit sources (PMOS mirror, same unit as a DAC unit)
*        vbc    gate bias of the DAC's two cascodes (one a side), which keep the DAC's capacitance
*               off the preamp outputs
*        vdd vss
* Budget (plan): ratio error <= 3 % over corners; diode and outputs at one L so ratios hold;
* branches are repeated unit devices (fingers of one unit size: NMOS 1.5u/0.5u, PMOS 2u/1u).
* No self-biased loop: the reference comes from the bench, so there is one operating point.
.subckt bias ibias vbn vbp vbc vdd vss
* NMOS reference diode: 2 units of 1.5u/0.5u carry the 20 uA (10 uA a unit, moderate inversion);
* L = 0.5u as the tail (44 fingers of the same unit: 22:1, 440 uA), so the ratio holds.
XMN0 ibias ibias vss vss sg13_lv_nmos w=3u l=0.5u ng=2
* NMOS leg feeding the PMOS reference diode: 2 units, 20 uA.
XMN1 pref ibias vss vss sg13_lv_nmos w=3u l=0.5u ng=2
* PMOS reference diode: 16 DAC units of 2u/1u in parallel at 1.25 uA each (20 uA / 16), so a DAC
* unit with its gate on vbp mirrors 1.25 uA (I_u; 2*I_u/gm sets the ~1.1 mV step at tt).
XMP0 pref pref vdd vdd sg13_lv_pmos w=32u l=1u ng=16
* vbc: a diode-connected PMOS run at a higher current density than the DAC's cascodes (10 uA in
* 0.8u/1u against ~40 uA in 3u/0.13u at mid code): vbc = 0.34 V at tt puts the cascodes' sources
* 0.17 V below vdd at mid code (block run), so the unit sources keep their saturation; the
* cascodes themselves then run near triode (design notes 10, open).
XMP1 vbc vbc vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1
XMN2 vbc ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1
* RC filters from the diodes to the mirror gates: they keep reference noise and the latch's and
* switches' kickback off the diodes. 10 kohm rppd (w 1u, l ~38u) into the tail's ~0.2 pF gate
* gives tau ~2 ns; 5 kohm into the DAC's ~1 pF of unit gates gives ~5 ns; both settle long before
* the first calibration decision (the search starts >10 ns after reset is released).
XRFN ibias vbn vss rppd w=1u l=38u
XRFP pref vbp vss rppd w=1u l=19u
* Estimated wire loads (estimates until the block is drawn and extracted).
Cw_vbn vbn vss 5f
Cw_vbp vbp vss 10f
Cw_vbc vbc vss 10f
.ends bias
