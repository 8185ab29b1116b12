* preamp: resistively loaded NMOS differential preamplifier of scout-slicer
* Ports: gp gn  inputs (from the input switches, 0.8 V common mode)
*        op on  outputs: op rises when v(gp)-v(gn) rises (op is the drain of the gn devices)
*        vbn    tail gate bias from the bias block
*        vdd vss
* Budget (plan, R3): gm/Id ~10-13, Id*R_L ~0.4 V with the DAC's mid-code current (~40 uA a side)
* raising the outputs back to ~0.88 V (tt) and ~0.76 V (ss_cold); gain >= 3 at every corner
* (locked), BW >= 2.0 GHz with the latch, the DAC, and the input switch and source in front;
* tail Vds - Vdsat > 0 at ss_cold. Pair drawn A B B A: two instances a side, since a length error
* averages only across instances.
.subckt preamp gp gn op on vbn vdd vss
* Input pair, 2 instances a side of 8u/0.2u (4 fingers of 2u): W*L = 3.2 um^2 a side gives
* sigma(Vt) of the pair ~3.1 mV; 16u/0.2u at 220 uA sits at gm/Id ~10 (tt). Not wider: the gate
* and Miller capacitance behind the ~500 ohm input switch set the input pole (first design failure
* in docs/design-notes.md). L = 0.2u rather than minimum halves the per-instance length error.
XM1A on gp tail vss sg13_lv_nmos w=8u l=0.2u ng=4
XM2A op gn tail vss sg13_lv_nmos w=8u l=0.2u ng=4
XM2B op gn tail vss sg13_lv_nmos w=8u l=0.2u ng=4
XM1B on gp tail vss sg13_lv_nmos w=8u l=0.2u ng=4
* Loads: rppd 2u wide (w >= 2u for matching), l = 15u for ~1.98 kohm at 260 ohm/sq plus heads;
* gain = gm*R_L ~3.5 (tt), output pole with ~25 fF ~3 GHz.
XRLP vdd op vss rppd w=2u l=15u
XRLN vdd on vss rppd w=2u l=15u
* Tail: 44 fingers of the bias unit 1.5u/0.5u (22 x the 20 uA diode of 2 units): 440 uA.
* L = 0.5u as the diode (ratio holds); wide, so Vdsat ~0.1 V stays under the ~0.2 V that the pair's
* Vgs leaves at ss_cold with the 0.8 V input common mode.
XMT tail vbn vss vss sg13_lv_nmos w=66u l=0.5u ng=44
* Estimated wire loads (estimates until the block is drawn and extracted).
Cw_op op vss 3f
Cw_on on vss 3f
Cw_tail tail vss 5f
.ends preamp
