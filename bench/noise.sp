pohsi input-referred noise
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
* noise takes its own operating point, so there is no op line. Should Newton miss, the fallback runs
* 100 ms, because its default 10 us can end in a state with no bias current.
optran 1 1 1 100u 100m 0
noise v(read) iin dec 20 1 150
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let in_pa = inoise_total * 1e12
let out_pa = onoise_total * 1e3
echo "in_rms_pa = $&in_pa"
echo "out_rms_pa = $&out_pa"
* the 40 Hz band's own noise, 1 to 40 Hz
noise v(read) iin dec 20 1 40
setplot noise4
let in40_pa = inoise_total * 1e12
echo "in_rms_40_pa = $&in40_pa"
.endc
.end
