splitter small-signal transfer from IIN to OU - OL at rest

* parameters
.param i0 = 0.5n
.param iindc = 0.5n

* supplies
vdd VDD 0 {vdd}
vaux aux 0 {vdd}

* bias stand-in
inb aux nb {i0}
xnb1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb2 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb3 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb4 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb5 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb6 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
ipb pb 0 {i0}
xpb pb pb aux aux sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
iref vref 0 0.25n
xref1 mid mid aux aux sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xref2 vref vref mid mid sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ stands in for the push-pull driver at high frequency

* input source, 1 TOhm || 1 pF
iin 0 src dc 0 ac 1
rsrc src 0 1T
csrc src 0 1p
vsin src IN 0

* device under test
xdut VDD 0 vref pb nb IN OU OL pohsi_splitter

* integrator 1 forced devices as loads
vsu du OU 0
xldu du du aux aux sky130_fd_pr__pfet_01v8 w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
vsl dl OL 0
xldl dl dl aux aux sky130_fd_pr__pfet_01v8 w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58

.control
set num_threads=1
save i(vsu) i(vsl) v(IN)

* operating point first, so a failed one stops the run
op
let vin = v(IN)
echo "splitter_ac_in_v = $&vin"

ac dec 50 1 10k
let h = (i(vsu) - i(vsl))
let hdb = db(h)
meas ac splitter_ac_gain_db find hdb at=10
let level = splitter_ac_gain_db - 3
meas ac splitter_f3db_hz when hdb=level fall=1

* a failed measure leaves no vector, so this line stops the run
let checked = splitter_f3db_hz
.endc
.end
