splitter dc transfer and geometric-mean law, IIN from -15 to 15 nA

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

* input source, 1 TOhm || 1 pF
iin 0 src dc 0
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
save i(vsin) i(vsu) i(vsl) i(vdd) v(IN) v(vref)
dc iin -15n 15n 0.1n
let iinto = i(vsin)
let uu = i(vsu)
let ul = i(vsl)
let err = abs(uu - ul - iinto) / 0.5n * 100
let gm = uu * ul / (0.5n * 0.5n) - 1
let near = abs(iinto) le 5.01n
let rest = 150
let uurest = uu[rest] / 1n
let ulrest = ul[rest] / 1n
let vin = v(IN)
let vinrest = vin[rest]
let idd = -i(vdd)
let iddrest = idd[rest] / 1n
let vrefrest = v(vref)[rest]
let e5 = vecmax(err * near)
let e15 = vecmax(err)
let g5 = 100 * vecmax(abs(gm) * near)
let g15 = 100 * vecmax(abs(gm))
let vinlo = vin[0]
let vinhi = vin[300]
echo "splitter_err5_pct = $&e5"
echo "splitter_err15_pct = $&e15"
echo "splitter_gm_err5_pct = $&g5"
echo "splitter_gm_err15_pct = $&g15"
echo "splitter_uu_rest_na = $&uurest"
echo "splitter_ul_rest_na = $&ulrest"
echo "splitter_in_rest_v = $&vinrest"
echo "splitter_in_min15_v = $&vinlo"
echo "splitter_in_max15_v = $&vinhi"
echo "splitter_vref_v = $&vrefrest"
echo "splitter_idd_rest_na = $&iddrest"
.endc
.end
