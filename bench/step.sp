pohsi step response and reference excursion
* include
.include ip/pohsi.sp

* parameters
.param i0=0.5n

* sources: a step of I0 at 1 ms, back at 15 ms, then a step of 30 I0 at 25 ms
vdd vdd 0 {vdd}
ibias 0 ibias dc {i0}
ribias ibias 0 1T
cibias ibias 0 1p
iin 0 in dc 0 pwl(0 0 1m 0 1.01m {i0} 15m {i0} 15.01m 0 25m 0 25.01m {30*i0})
rin in 0 1T
cin in 0 1p

* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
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
save v(read) v(xdut.vref)
* a 100 ms transient fallback where Newton misses the operating point, as in the ac bench
optran 1 1 1 100u 100m 0
tran 5u 40m 0 20u
let out = v(read)
let vref = v(xdut.vref)
wrdata step.txt out vref
.endc
.end
