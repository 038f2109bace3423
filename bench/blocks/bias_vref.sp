* bias_vref: VREF under dc loads, a 10 nA pulse and small steps

* sources
VDD vdd 0 {vdd}
I0 0 nb 500p
RNB nb 0 1T
CNB nb 0 1p

* VREF load current, positive into VREF
* dc steps of +2 and -2 nA, pulses of +10 and -10 nA, then 1 nA probe steps
* on loads of 0, +2, -2, +10 and -10 nA to show the loop's damping at each
ILOAD 0 vref PWL(0 0 2m 0 2.01m 2n 6m 2n 6.02m -2n 10m -2n 10.01m 0
+ 12m 0 12.01m 10n 12.31m 10n 12.32m 0 14m 0 14.01m -10n 14.31m -10n 14.32m 0
+ 16m 0 16.01m 1n 17m 1n 17.01m 0
+ 18m 0 18.01m 2n 19m 2n 19.01m 3n 20m 3n 20.01m 0
+ 21m 0 21.01m -2n 22m -2n 22.01m -1n 23m -1n 23.01m 0
+ 24m 0 24.01m 10n 24.5m 10n 24.51m 11n 25m 11n 25.01m 0
+ 27m 0 27.01m -10n 27.5m -10n 27.51m -9n 28m -9n 28.01m 0)

* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
rbw bw_src bw 1k

* device under test
XDUT vdd 0 nb vref pb io1 io2 io3 en bw pohsi_bias

* loads
* integrator capacitors return to VREF; their top plates carry a little gate load
XCI1 vref cap1 sky130_fd_pr__cap_mim_m3_1 w=89 l=89 m=1
XCI2 vref cap2 sky130_fd_pr__cap_mim_m3_1 w=89 l=89 m=1
XCI3 vref cap3 sky130_fd_pr__cap_mim_m3_1 w=89 l=89 m=1
XCP1 cap1 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
XCP2 cap2 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
XCP3 cap3 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
* the transconductors hold the top plates at VREF in dc
RCAP1 cap1 vref 100G
RCAP2 cap2 vref 100G
RCAP3 cap3 vref 100G
EIO io_ref 0 vref 0 1
VIO1 io1 io_ref 0.1
VIO2 io2 io_ref 0.1
VIO3 io3 io_ref 0.1

* control
.control
set num_threads=1
save vref
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0
tran 2u 29m

* dc shifts
meas tran v_rest avg v(vref) from=1.5m to=2m
meas tran v_plus avg v(vref) from=5.5m to=6m
meas tran v_minus avg v(vref) from=9.5m to=10m
let vref_dc_shift_mv = 1000 * max(abs(v_plus - v_rest), abs(v_minus - v_rest))

* 10 nA pulses
meas tran p_max max v(vref) from=12m to=13.5m
meas tran n_min min v(vref) from=14m to=15.5m
let vref_pulse_mv = 1000 * max(p_max - v_rest, v_rest - n_min)

* probe steps: overshoot past the settled value, in percent of the step
let vref_overshoot_pct = 0
meas tran a0 avg v(vref) from=15.5m to=16m
meas tran a1 avg v(vref) from=16.9m to=17m
meas tran ap max v(vref) from=16m to=17m
let os_rest = 100 * (ap - a1) / (a1 - a0)
meas tran b0 avg v(vref) from=18.9m to=19m
meas tran b1 avg v(vref) from=19.9m to=20m
meas tran bp max v(vref) from=19m to=20m
let os_plus2 = 100 * (bp - b1) / (b1 - b0)
meas tran c0 avg v(vref) from=21.9m to=22m
meas tran c1 avg v(vref) from=22.9m to=23m
meas tran cp max v(vref) from=22m to=23m
let os_minus2 = 100 * (cp - c1) / (c1 - c0)
meas tran d0 avg v(vref) from=24.4m to=24.5m
meas tran d1 avg v(vref) from=24.9m to=25m
meas tran dp max v(vref) from=24.5m to=25m
let os_plus10 = 100 * (dp - d1) / (d1 - d0)
meas tran e0 avg v(vref) from=27.4m to=27.5m
meas tran e1 avg v(vref) from=27.9m to=28m
meas tran ep max v(vref) from=27.5m to=28m
let os_minus10 = 100 * (ep - e1) / (e1 - e0)
let vref_overshoot_pct = max(max(max(os_rest, os_plus2), max(os_minus2, os_plus10)), os_minus10)
let step_rest_mv = 1000 * (a1 - a0)
print v_rest vref_dc_shift_mv vref_pulse_mv os_rest os_plus2 os_minus2 os_plus10 os_minus10 vref_overshoot_pct step_rest_mv
.endc
.end
