splitter small-signal transfer from IIN to OU - OL at rest

* parameters
.param i0 = 0.5n

* supplies
vdd VDD 0 {vdd}

* bias, I0 into NB through 1 TOhm || 1 pF
ibias 0 nb dc {i0}
rbias nb 0 1T
cbias nb 0 1p
* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
rbw bw_src bw 1k

xbias VDD 0 nb vref pb io1 io2 io3 en bw pohsi_bias
vio3 VDD io3 0

* input source, 1 TOhm || 1 pF
iin 0 src dc 0 ac 1
rsrc src 0 1T
csrc src 0 1p
vsin src IN 0

* device under test
xdut VDD 0 vref pb nb IN OU OL pohsi_splitter

* integrator 1 as wired at the top level
vsu xu1 OU 0
vsl xl1 OL 0
xi1 VDD 0 vref pb nb io1 xu1 xl1 xl1 xu2 0 xu1 xl2 0 pohsi_integrator

* integrator 2, lossy, so its X nodes sit at I_DC
xi2 VDD 0 vref pb nb io2 xu2 xl2 xl2 0 0 xu2 0 0 pohsi_integrator

.control
set num_threads=1
save i(vsu) i(vsl) v(IN)
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0

* operating point first, so a failed one stops the run
op
let vin = v(IN)
echo "splitter_ac_in_v = $&vin"

ac dec 50 1 100k
let h = (i(vsu) - i(vsl))
let hdb = db(h)
let hphase = 180 / pi * cph(h)
meas ac splitter_ac_gain_db find hdb at=10
meas ac splitter_ac_phase150_deg find hphase at=150
let level = splitter_ac_gain_db - 3
meas ac splitter_f3db_hz when hdb=level fall=1
let delay = -splitter_ac_phase150_deg / 360 / 150 * 1e6
echo "splitter_delay_us = $&delay"

* a failed measure leaves no vector, so this line stops the run
let checked = splitter_f3db_hz
.endc
.end
