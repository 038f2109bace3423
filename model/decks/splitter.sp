pohsi model: splitter into integrator 1, as wired at the top level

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
vio3 vdd io3 0

* input, 1 TOhm || 1 pF, IN = 1 nA sinh(p)
* a staircase of 0.5 neper steps from -7.5 to 7.5, each held 5 ms, five time constants of the
* lossy integrator 1 that loads the phases; a starved phase under about 10 pA may not settle
vp p 0 pwl(
+ 0m 0 2m 0 12m -7.5 17m -7.5 17.05m -7 22.05m -7 22.1m -6.5 27.1m -6.5
+ 27.15m -6 32.15m -6 32.2m -5.5 37.2m -5.5 37.25m -5 42.25m -5 42.3m -4.5 47.3m -4.5
+ 47.35m -4 52.35m -4 52.4m -3.5 57.4m -3.5 57.45m -3 62.45m -3 62.5m -2.5 67.5m -2.5
+ 67.55m -2 72.55m -2 72.6m -1.5 77.6m -1.5 77.65m -1 82.65m -1 82.7m -0.5 87.7m -0.5
+ 87.75m 0 92.75m 0 92.8m 0.5 97.8m 0.5 97.85m 1 102.85m 1 102.9m 1.5 107.9m 1.5
+ 107.95m 2 112.95m 2 113m 2.5 118m 2.5 118.05m 3 123.05m 3 123.1m 3.5 128.1m 3.5
+ 128.15m 4 133.15m 4 133.2m 4.5 138.2m 4.5 138.25m 5 143.25m 5 143.3m 5.5 148.3m 5.5
+ 148.35m 6 153.35m 6 153.4m 6.5 158.4m 6.5 158.45m 7 163.45m 7 163.5m 7.5 168.5m 7.5)
bin 0 src i=1n*sinh(v(p))
iin 0 src dc 0 ac 1
rsrc src 0 1T
csrc src 0 1p
vsin src in 0

* splitter
xdut vdd 0 vref pb nb in ou ol pohsi_splitter
vsu xu1 ou 0
vsl xl1 ol 0
hsu nsu 0 vsu 1e9
hsl nsl 0 vsl 1e9

* integrator 1 as wired at the top level, integrator 2 lossy
xi1 vdd 0 vref pb nb io1 xu1 xl1 xl1 xu2 0 xu1 xl2 0 pohsi_integrator
xi2 vdd 0 vref pb nb io2 xu2 xl2 xl2 0 0 xu2 0 0 pohsi_integrator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The model bench starts this deck from a 10 ms power-up's state (.nodeset) and fails it if Newton
* then misses: the transient fallback below can end in another operating point (at slow it gave
* integrator 1 a negative Icosh). The fallback is for a run by hand.
optran 1 1 1 100u 100m 0

* response
ac dec 20 1 10k
let s = i(vsu) - i(vsl)
let s_re = real(s)
let s_im = imag(s)
wrdata ac.txt s_re s_im

* noise of the phase difference
noise v(nsu,nsl) iin dec 10 1 150
setplot noise1
wrdata noise.txt onoise_spectrum

* large-signal law, at the end of every step
* A transient walks the staircase because Newton's DC sweep fails at some corners.
save v(p) i(vsin) i(vsu) i(vsl)
tran 50u 168.5m 0 200u
let p = v(p)
let u_in = i(vsin)
let u_u = i(vsu)
let u_l = i(vsl)
wrdata law.txt p u_in u_u u_l
.endc
.end
