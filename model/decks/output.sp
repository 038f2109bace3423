pohsi model: output stage from integrator 3's phases

* supplies
vdd vdd 0 {vdd}

* bias
ibias 0 nb dc 0.5n
rbias nb 0 1T
cbias nb 0 1p
* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
rbw bw_src bw 1k

xbias vdd 0 nb vref pb io1 io2 io3 en bw pohsi_bias
vio1 vdd io1 0
vio2 vdd io2 0
vio3 vdd io3 0

* phases sunk from IU and IL, IU = 0.5 nA exp(pu) and IL = 0.5 nA exp(pl)
* The caps stand in for the copies' drains.
* staircases of 0.5 neper steps from -7.5 to 7.5, each held 2 ms, first IU and then IL
* A mirror input node of about 0.2 pF settles in 2 ms only above about 20 pA (n VT C / I), so the
* lowest steps of a starved phase are not settled; they carry too little current to move the output.
vpu pu 0 pwl(
+ 0m 0 2m 0 7m -7.5 9m -7.5 9.05m -7 11.05m -7 11.1m -6.5 13.1m -6.5
+ 13.15m -6 15.15m -6 15.2m -5.5 17.2m -5.5 17.25m -5 19.25m -5 19.3m -4.5 21.3m -4.5
+ 21.35m -4 23.35m -4 23.4m -3.5 25.4m -3.5 25.45m -3 27.45m -3 27.5m -2.5 29.5m -2.5
+ 29.55m -2 31.55m -2 31.6m -1.5 33.6m -1.5 33.65m -1 35.65m -1 35.7m -0.5 37.7m -0.5
+ 37.75m 0 39.75m 0 39.8m 0.5 41.8m 0.5 41.85m 1 43.85m 1 43.9m 1.5 45.9m 1.5
+ 45.95m 2 47.95m 2 48m 2.5 50m 2.5 50.05m 3 52.05m 3 52.1m 3.5 54.1m 3.5
+ 54.15m 4 56.15m 4 56.2m 4.5 58.2m 4.5 58.25m 5 60.25m 5 60.3m 5.5 62.3m 5.5
+ 62.35m 6 64.35m 6 64.4m 6.5 66.4m 6.5 66.45m 7 68.45m 7 68.5m 7.5 70.5m 7.5
+ 75.5m 0)
vpl pl 0 pwl(
+ 0m 0 77.5m 0 82.5m -7.5 84.5m -7.5 84.55m -7 86.55m -7 86.6m -6.5 88.6m -6.5
+ 88.65m -6 90.65m -6 90.7m -5.5 92.7m -5.5 92.75m -5 94.75m -5 94.8m -4.5 96.8m -4.5
+ 96.85m -4 98.85m -4 98.9m -3.5 100.9m -3.5 100.95m -3 102.95m -3 103m -2.5 105m -2.5
+ 105.05m -2 107.05m -2 107.1m -1.5 109.1m -1.5 109.15m -1 111.15m -1 111.2m -0.5 113.2m -0.5
+ 113.25m 0 115.25m 0 115.3m 0.5 117.3m 0.5 117.35m 1 119.35m 1 119.4m 1.5 121.4m 1.5
+ 121.45m 2 123.45m 2 123.5m 2.5 125.5m 2.5 125.55m 3 127.55m 3 127.6m 3.5 129.6m 3.5
+ 129.65m 4 131.65m 4 131.7m 4.5 133.7m 4.5 133.75m 5 135.75m 5 135.8m 5.5 137.8m 5.5
+ 137.85m 6 139.85m 6 139.9m 6.5 141.9m 6.5 141.95m 7 143.95m 7 144m 7.5 146m 7.5)
viu iu su 0
bu su 0 i=0.5n*exp(v(pu))
iacu su 0 dc 0 ac 0.5
vil il sl 0
bl sl 0 i=0.5n*exp(v(pl))
iacl sl 0 dc 0 ac 0.5 180
cu iu 0 10f
cl il 0 10f

* output stage
xdut vdd 0 pb nb iu il out pohsi_output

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

* The model bench starts this deck from a 10 ms power-up's state (.nodeset) and fails it if Newton
* then misses: the transient fallback below can end in another operating point (at slow it gave
* integrator 1 a negative Icosh). The fallback is for a run by hand.
optran 1 1 1 100u 100m 0

* response to the phase difference
ac dec 20 1 10k
let g = i(vsense) / (i(viu) - i(vil))
let g_re = real(g)
let g_im = imag(g)
wrdata ac.txt g_re g_im

* noise at the output
noise v(read) iacu dec 10 1 150
setplot noise1
wrdata noise.txt onoise_spectrum

* large-signal law of each phase, the other at rest, at the end of every step
save v(pu) v(pl) i(viu) i(vil) i(vsense)
tran 50u 146m 0 200u
let p_u = v(pu)
let p_l = v(pl)
let phase_u = i(viu)
let phase_l = i(vil)
let out = i(vsense)
wrdata law.txt p_u p_l phase_u phase_l out
.endc
.end
