pohsi output at rest while BW toggles to 40 Hz and back
* include
.include ip/pohsi.sp

* parameters
.param i0=0.5n

* sources
vdd vdd 0 {vdd}
ibias 0 ibias dc {i0}
ribias ibias 0 1T
cibias ibias 0 1p
iin 0 in dc 0
rin in 0 1T
cin in 0 1p

* mode inputs from sources behind 1 kOhm: EN high, BW up at 5 ms and down at 45 ms, 100 ns edges
.param en=1
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 pwl(0 0 5m 0 5.0001m {vdd} 45m {vdd} 45.0001m 0)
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
save v(read)
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0
* 100 us steps read the largest move within 0.1% of 20 us steps at fast (0.06208 against 0.06212 I0)
tran 100u 85m 0 100u
let out = v(read)
wrdata toggle.txt out
.endc
.end
