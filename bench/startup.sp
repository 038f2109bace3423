pohsi power-up from a 100 us supply ramp
* include
.include ip/pohsi.sp

* parameters
.param i0=0.5n

* sources: dc values give the full-supply operating point, ramps drive the power-up
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
ibias 0 ibias dc {i0} pwl(0 0 100u {i0})
ribias ibias 0 1T
cibias ibias 0 1p
iin 0 in dc 0
rin in 0 1T
cin in 0 1p

* device under test
xdut vdd 0 ibias in out pohsi

* load, output current read as 1 V per nA
cload out 0 1p
rload out sense 100k
vsense sense load 0
vload load 0 {vload}
hread read 0 vsense 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* targets from the operating point at full supply
op
let nb = v(ibias)
let pb = v(xdut.pb)
let vref = v(xdut.vref)
let out = v(read)
* 5% of a weak-inversion current is n VT ln(1.05) of gate voltage, taken at 0 C and n = 1.3
let band_gate = 1.49e-3
echo "nb $&nb $&band_gate" > targets.txt
echo "pb $&pb $&band_gate" >> targets.txt
echo "vref $&vref 0.005" >> targets.txt
echo "out $&out 0.025" >> targets.txt

* power-up from zero
tran 10u 30m 0 20u uic
let nb = v(ibias)
let pb = v(xdut.pb)
let vref = v(xdut.vref)
let out = v(read)
let supply = i(vdd)
wrdata startup.txt nb pb vref out supply
.endc
.end
