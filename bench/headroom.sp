pohsi headroom windows
* parameters: the devices used in the loops, tails, shifters and copies
.param i0=0.5n
.param loop_w=10 loop_l=1
.param tail_w=20 tail_l=0.5
.param shift_w=40 shift_l=1
.param copy_w=4 copy_l=10
.param shift_i=0.48n
.param ecell_shift_w=40 ecell_shift_l=1 ecell_shift_i=0.48n

* sources
vdd vdd 0 {vdd}
ibias 0 nb dc {i0}
ribias nb 0 1T
cibias nb 0 1p

* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
rbw bw_src bw 1k

* the real bias block gives VREF
xbias vdd 0 nb vref pb io1 io2 io3 en bw pohsi_bias
cvref vref 0 1p
* the integrators' IO nodes sit at VREF plus 0 to 0.2 V, lowest at rest
vio1 io1 vref 0
vio2 io2 vref 0
vio3 io3 vref 0

* loop device at rest (0.5 nA), at a divider rest (1 nA) and at the m = 30 peaks (15 and 16 nA)
xloop_rest d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={loop_w} l={loop_l} as={loop_w*0.29} ad={loop_w*0.29} ps={2*(loop_w+0.29)} pd={2*(loop_w+0.29)}
iloop_rest d1 0 0.5n
xloop_peak d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w={loop_w} l={loop_l} as={loop_w*0.29} ad={loop_w*0.29} ps={2*(loop_w+0.29)} pd={2*(loop_w+0.29)}
iloop_peak d2 0 15n
xloop_divider d3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w={loop_w} l={loop_l} as={loop_w*0.29} ad={loop_w*0.29} ps={2*(loop_w+0.29)} pd={2*(loop_w+0.29)}
iloop_divider d3 0 16n

* tail at rest (1 nA) and at the Icosh peak (31 nA)
xtail_rest d4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} as={tail_w*0.29} ad={tail_w*0.29} ps={2*(tail_w+0.29)} pd={2*(tail_w+0.29)}
itail_rest d4 0 1n
xtail_peak d5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} as={tail_w*0.29} ad={tail_w*0.29} ps={2*(tail_w+0.29)} pd={2*(tail_w+0.29)}
itail_peak d5 0 31n

* level shifters, divider and pair B, and E-cell
xshift d6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w={shift_w} l={shift_l} as={shift_w*0.29} ad={shift_w*0.29} ps={2*(shift_w+0.29)} pd={2*(shift_w+0.29)}
ishift d6 0 {shift_i}
xshift_ecell d8 d8 vdd vdd sky130_fd_pr__pfet_01v8 w={ecell_shift_w} l={ecell_shift_l} as={ecell_shift_w*0.29} ad={ecell_shift_w*0.29} ps={2*(ecell_shift_w+0.29)} pd={2*(ecell_shift_w+0.29)}
ishift_ecell d8 0 {ecell_shift_i}

* output load level
vlevel level 0 {vload}

* NMOS copy at the m = 30 peak
xcopy d7 d7 0 0 sky130_fd_pr__nfet_01v8 w={copy_w} l={copy_l} as={copy_w*0.29} ad={copy_w*0.29} ps={2*(copy_w+0.29)} pd={2*(copy_w+0.29)}
icopy vdd d7 15n

* output stage inputs at rest and with the upper phase at its m = 30 peak
xout_rest vdd 0 pb nb iu_rest il_rest level pohsi_output
iu_rest iu_rest 0 0.5n
il_rest il_rest 0 0.5n
xout_peak vdd 0 pb nb iu_peak il_peak level pohsi_output
iu_peak iu_peak 0 15n
il_peak il_peak 0 {0.25n/15}

.control
set num_threads=1
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0

op
let vref = v(vref)
let vx = v(vdd) - vref
let loop_rest = v(vdd) - v(d1)
let loop_peak = v(vdd) - v(d2)
let loop_divider = v(vdd) - v(d3)
let tail_rest = v(vdd) - v(d4)
let tail_peak = v(vdd) - v(d5)
let shift = v(vdd) - v(d6)
let ecell_shift = v(vdd) - v(d8)
let copy_peak = v(d7)
let swing = loop_peak - loop_rest

* tails: the swinging E-cell and a divider pair at its peak
let tail_ecell = v(vdd) - vref - swing - loop_rest - 0.12
let tail_divider = v(vdd) - vref - loop_divider - 0.12

* sink under a forced device, tail at its peak
let sink = v(vdd) - tail_peak - shift - 0.12

* forced device, its source lowest with the capacitor swung down
let forced = vref - swing + loop_rest - v(vdd) + tail_rest + ecell_shift - 0.12

* capacitor node above the cascoded Icap_L sink, two saturation margins
let vcap = vref - swing - 0.24

* Io sinks in the bias block, cascoded under the IO nodes
let io = vref - v(xbias.io2_low) - 0.12

* output cascodes around OUT at vload
let cascode_high = v(vdd) - v(level) - 0.24
let cascode_low = v(level) - 0.24

* the VREF window these give
let vref_high = v(vdd) - swing - loop_rest - 0.12
let other = v(vdd) - loop_divider - 0.12
if other < vref_high
  let vref_high = other
end
let vref_low = swing + 0.24
let other = swing - loop_rest + v(vdd) - tail_rest - ecell_shift + 0.12
if other > vref_low
  let vref_low = other
end
let other = v(xbias.io2_low) + 0.12
if other > vref_low
  let vref_low = other
end

let margin = tail_ecell
foreach window tail_divider sink forced vcap io cascode_high cascode_low
  if $window < margin
    let margin = $window
  end
end
* output stage inputs
* Integrator 3's output copies sink from IU and IL, and each input's NMOS cascode sits above them.
let x_rest = v(vdd) - tail_rest - shift
let x_peak = v(vdd) - tail_peak - shift
let iu_copy = v(iu_peak) - 0.12
let iu_shift = v(xout_peak.upper_gate) - v(iu_peak) - 0.12
let il_shift = v(xout_rest.lower_gate) - v(il_rest) - 0.12
let iu_x_rest_mv = 1000 * (v(iu_rest) - x_rest)
let iu_x_peak_mv = 1000 * (v(iu_peak) - x_peak)
foreach window iu_copy iu_shift il_shift
  if $window < margin
    let margin = $window
  end
end
echo "iu_rest_v = $&v(iu_rest)"
echo "iu_peak_v = $&v(iu_peak)"
echo "iu_x_rest_mv = $&iu_x_rest_mv"
echo "iu_x_peak_mv = $&iu_x_peak_mv"
echo "margin_iu_copy = $&iu_copy"
echo "margin_iu_shift = $&iu_shift"
echo "margin_il_shift = $&il_shift"

echo "vref = $&vref"
echo "vx = $&vx"
echo "vref_window_low = $&vref_low"
echo "vref_window_high = $&vref_high"
echo "swing_v = $&swing"
echo "vsg_loop_rest = $&loop_rest"
echo "vsg_tail_peak = $&tail_peak"
echo "vsg_shift = $&shift"
echo "vsg_ecell_shift = $&ecell_shift"
echo "vgs_copy_peak = $&copy_peak"
echo "margin_tail_ecell = $&tail_ecell"
echo "margin_tail_divider = $&tail_divider"
echo "margin_sink = $&sink"
echo "margin_forced = $&forced"
echo "margin_vcap = $&vcap"
echo "margin_io = $&io"
echo "margin_cascode = $&cascode_high"
echo "margin_v = $&margin"
.endc
.end
