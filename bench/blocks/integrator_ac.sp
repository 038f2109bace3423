pohsi integrator, lossy integrator into the next stage, small-signal response

* supplies
vdd vdd 0 {vdd}
vsup1 vdd vdd1 0

* bias
ibias vdd nb 0.5n
rbias vdd nb 1T
cbias vdd nb 1p
* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
rbw bw_src bw 1k

xbias vdd 0 nb vref pb io2 iosink1 io3 en bw pohsi_bias
vio3 vdd io3 0
vio1 io1 iosink1 0

* input phases, 0.5 nA each, copied by kit mirrors as the splitter sinks them
iinu vdd ginu 0.5n ac 0.5
rinu vdd ginu 1T
cinu vdd ginu 1p
xinu0 ginu ginu 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinu1 sinku ginu 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
vinu xu1 sinku 0
iinl vdd ginl 0.5n ac 0.5 180
rinl vdd ginl 1T
cinl vdd ginl 1p
xinl0 ginl ginl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinl1 sinkl ginl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
vinl xl1 sinkl 0

* device under test, wired as integrator 1
* vcr1 carries the capacitor's bottom-plate current, which gives C with its parasitics.
vcr1 vref vref1 0
xi1 vdd1 0 vref1 pb nb io1 xu1 xl1 ou11 ou12 0 ol11 ol12 0 pohsi_integrator
vfbu xu1 ol11 0
vfbl xl1 ou11 0

* next stage, lossy as well so that its state stays put
vxu xu2 ou12 0
vxl xl2 ol12 0
xi2 vdd 0 vref pb nb io2 xu2 xl2 ou21 0 0 ol21 0 0 pohsi_integrator
vfbu2 xu2 ol21 0
vfbl2 xl2 ou21 0

* temperature probe
btemp temp 0 v=temper

.control
set num_threads=1
save v(xi1.vcap) v(vref) v(temp) i(vxu) i(vxl) i(vinu) i(vinl) i(vio1) i(vsup1) i(vcr1)
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0

* operating point
op
let vcapq = v(xi1.vcap)-v(vref)
let stateq = i(vxu)-i(vxl)
let icoshq = i(vxu)+i(vxl)
let ioq = i(vio1)
let restq = i(vsup1)
let tempq = v(temp)
let vtq = 1.380649e-23*(tempq+273.15)/1.602176634e-19
set icosh = "$&icoshq"
set io = "$&ioq"
set vt = "$&vtq"
let vref_v = v(vref)
echo vref_v = $&vref_v
let vcap_offset_mv = 1000*vcapq
echo vcap_offset_mv = $&vcap_offset_mv
let state_offset_pa = 1e12*stateq
echo state_offset_pa = $&state_offset_pa
let icosh_na = 1e9*icoshq
echo icosh_na = $&icosh_na
let io_na = 1e9*ioq
echo io_na = $&io_na
let rest_current_na = 1e9*restq
echo rest_current_na = $&rest_current_na

* a failed operating point turns into a transient one and leaves nodes stuck
if abs(vcapq) > 0.05
  echo operating_point_ok = 0
else
  echo operating_point_ok = 1
end

* response
ac dec 20 1 10k
let h = (i(vxu)-i(vxl))/(i(vinu)-i(vinl))
let hdb = db(h)
let gm = (i(vxu)-i(vxl))/(v(xi1.vcap)-v(vref))
let ycap = i(vcr1)/(v(xi1.vcap)-v(vref))
let ncount = length(hdb)
let lowdb = hdb[0]
let target = lowdb-3.0103
let f3db = -1
let k = 1
while k < ncount
  if hdb[k] < target
    if f3db < 0
      let frac = (hdb[k-1]-target)/(hdb[k-1]-hdb[k])
      let f3db = real(frequency[k-1])*exp(frac*ln(real(frequency[k])/real(frequency[k-1])))
    end
  end
  let k = k+1
end
let slope = mag(gm[0])
let nfactor = $icosh/($vt*slope)
let cap = abs(imag(ycap[20]))/(2*pi*real(frequency[20]))
let fideal = $io/(2*pi*nfactor*$vt*cap)

* phase at 150 Hz against the ideal pole
let k = 0
let p150 = 0
while k < ncount-1
  if real(frequency[k]) <= 150
    if real(frequency[k+1]) > 150
      let frac = ln(150/real(frequency[k]))/ln(real(frequency[k+1])/real(frequency[k]))
      let p150 = ph(h[k])+frac*(ph(h[k+1])-ph(h[k]))
    end
  end
  let k = k+1
end
let excess = p150+atan(150/fideal)
let lag = p150+atan(150/f3db)
let gain = mag(h[0])
echo gain = $&gain
echo f3db_hz = $&f3db
echo n_factor = $&nfactor
let cap_pf = 1e12*cap
echo cap_pf = $&cap_pf
echo f_ideal_hz = $&fideal
let excess_phase_deg = 180*excess/pi
echo excess_phase_deg = $&excess_phase_deg
let excess_delay_us = -1e6*excess/(2*pi*150)
echo excess_delay_us = $&excess_delay_us
let line_delay_us = -1e6*lag/(2*pi*150)
echo line_delay_us = $&line_delay_us
.endc

.end
