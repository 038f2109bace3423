pohsi small-signal response
* include
.include ip/pohsi.sp

* sources
vdd vdd 0 {vdd}
ibias 0 ibias dc 0.5n
ribias ibias 0 1T
cibias ibias 0 1p
iin 0 in dc 0 ac 1n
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
save v(read)
* tools/settled.py starts Newton from this corner's nominal solution, which converges under
* mismatch too. Should it still miss, ngspice's transient fallback must run long enough to settle:
* its default 10 us can leave a wrong state, and 100 ms reads the same as 300 ms.
optran 1 1 1 100u 100m 0
ac dec 50 1 10k
let response = v(read)
wrdata ac.txt response
meas ac gain10 find vdb(read) at=10
let edge = gain10 - 3
meas ac corner when vdb(read)=edge fall=1
let met = (abs(gain10) <= 1) * (corner >= 110) * (corner <= 200)
echo "gain_db = $&gain10"
echo "f3db_hz = $&corner"
echo "window_met = $&met"
.endc
.end
