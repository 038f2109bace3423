pohsi power-up from a 100 us supply ramp
* include
.include ip/pohsi.sp

* parameters
.param i0=0.5n

* sources: the supply and the bias current ramp up together
vdd vdd 0 pwl(0 0 100u {vdd})
ibias 0 ibias pwl(0 0 100u {i0})
ribias ibias 0 1T
cibias ibias 0 1p
iin 0 in dc 0
rin in 0 1T
cin in 0 1p

* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind
* 1 kOhm that ramps with the supply
.param en=1
.param bw=0
ven en_src 0 pwl(0 0 100u {en*vdd})
ren en_src en 1k
vbw bw_src 0 pwl(0 0 100u {bw*vdd})
rbw bw_src bw 1k

* device under test
xdut vdd 0 ibias in out en bw pohsi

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

* settling bands, judged against the end of the power-up
* 5% of a weak-inversion current is n VT ln(1.05) of gate voltage, taken at 0 C and n = 1.3
let band_gate = 1.49e-3
echo "nb $&band_gate" > bands.txt
echo "pb $&band_gate" >> bands.txt
echo "vref 0.005" >> bands.txt
echo "out 0.025" >> bands.txt
foreach probe u1 l1 u2 l2 u3 l3
  echo "$probe $&band_gate" >> bands.txt
end

* power-up from zero
tran 1u 30m 0 20u uic
let nb = v(ibias)
let pb = v(xdut.pb)
let vref = v(xdut.vref)
let out = v(read)
let supply = i(vdd)
let u1 = v(xdut.xint1.phu)
let l1 = v(xdut.xint1.phl)
let c1 = v(xdut.xint1.vcap) - vref
let u2 = v(xdut.xint2.phu)
let l2 = v(xdut.xint2.phl)
let c2 = v(xdut.xint2.vcap) - vref
let u3 = v(xdut.xint3.phu)
let l3 = v(xdut.xint3.phl)
let c3 = v(xdut.xint3.vcap) - vref
wrdata startup.txt nb pb vref out supply u1 l1 u2 l2 u3 l3 c1 c2 c3
.endc
.end
