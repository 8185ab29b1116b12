preamp_block: preamp alone, DC gain and -3 dB bandwidth into its latch and DAC loads
* The latch and the trim DAC are capacitors on each output. The DAC's mid-code current is left
* out, so the outputs sit lower than in the slicer.
.param rsource = 100
.param rswitch = 500
.param clatch = 7f
.param cdac = 3f

* supply and biases: replicas of the bias block's 20 uA diodes (tail unit, source reference)
Vdd vdd 0 {vdd}
Ibn vdd vbn 20u
XMBN vbn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
Ibp vbp 0 20u
XMBP vbp vbp vdd vdd sg13_lv_pmos w=3.2u l=0.16u ng=1

* differential source about the common mode, then the source and switch resistances a side
Vcm cm 0 {vcm}
Vd vd 0 dc 0 ac 1
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rsp sp sp1 {rsource}
Rsn sn sn1 {rsource}
Rwp sp1 gp {rswitch}
Rwn sn1 gn {rswitch}

Xpre gp gn op on vbn vbp vdd 0 preamp

* latch and DAC loads
Clp op 0 {clatch}
Cln on 0 {clatch}
Cdp op 0 {cdac}
Cdn on 0 {cdac}

.control
ac dec 40 100k 100g
let adiff = mag(v(op) - v(on))
meas ac a100k find adiff at=100k
let adb = db(adiff) - db(a100k)
meas ac f3db when adb = -3 fall=1
let gain = a100k
let bw_ghz = f3db / 1e9
echo "gain = $&gain"
echo "bw_ghz = $&bw_ghz"
.endc
.end
