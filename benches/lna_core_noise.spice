* lna_core noise figure with the mixer input as its load
.include spice/lna.spice
.include benches/package.spice
.include build/netlist/mixer.spice

vsupply vdd 0 {vdd}

* 100 ohm differential source through the package. The source resistors are
* noiseless because the source's own 290 K noise is counted below.
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5
rsrcp srcp portp 50 noisy=0
rsrcn srcn portn 50 noisy=0
xpkg portp portn rfp rfn 0 package

* LNA with an ideal reference in place of the bias block
iref vdd iref_in 105u
viref iref_in ilna 0
xlna rfp rfn lnap lnan vdd ilna vdd 0 lna

* Mixer as the load, ideal references at their typical values, LO static
itail vdd itail 105u
ifold ifold 0 104u
imix vdd imix 102u
xmix lnap lnan lo1 lo2 lo3 lo4 bbip bbin bbqp bbqn vdd itail ifold imix vdd 0 mixer
rlo1 lo1 0 50
rlo2 lo2 0 50
rlo3 lo3 0 50
rlo4 lo4 0 50

.control
set num_threads=1
option sparse

* Print the reference current
op
let iref_ua = i(viref)*1e6
echo "iref_ua = $&iref_ua"

* Noise at the LNA output, referred to the port
noise v(lnap, lnan) vsrcp lin 13 4.2e9 4.8e9
setplot noise1
let kt0 = 4*1.380649e-23*290
let nf_db = 10*log10(1 + inoise_spectrum^2/(kt0*100))
let nf_max_db = vecmax(nf_db)
echo "nf_max_db = $&nf_max_db"
print frequency nf_db
.endc
.end
