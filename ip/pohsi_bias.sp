* pohsi bias generator, with the power-down (EN high: on) and band (BW high: 40 Hz) inputs
.subckt pohsi_bias VDD VSS NB VREF PB IO1 IO2 IO3 EN BW

* I0 diode
XNB1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, I0/6
XNB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, I0/6
XNB3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, I0/6
XNB4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, I0/6
XNB5 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, I0/6
XNB6 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, I0/6

* PB diode and its feed
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ PMOS unit, I0
XPF1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, six give I0
XPF2 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, six give I0
XPF3 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, six give I0
XPF4 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, six give I0
XPF5 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, six give I0
XPF6 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, six give I0

* Io line
* The Io units' gates sit on a diode line of their own, fed by NB-unit currents through a PMOS
* mirror, so that BW scales every Io by switching a feed branch and never moves NB or an Io gate.
* 150 Hz: 14 feed units into 14 diode units, so each Io unit carries I0/6 as an NB unit does.
* 40 Hz: 4 of the 14 feed units (set from the tt .ac, see the design review's finding 23).
XNIO NIO NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=14 mult=14  $ Io line diode, 14 units
XFU feed_a NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4 mult=4  $ fixed feed, 4 NB units
XFUC pf NBC feed_a VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4  $ cascode, as the Io units have, not matched
XFS feed_b NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=10 mult=10  $ switched feed, 10 NB units
XFSC feed_sw NBC feed_b VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=10  $ cascode, not matched
XFSW pf sel150 feed_sw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ switch, on for 150 Hz (BW low)
XFST pf early feed_sw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ switch, on until the timer runs out
* The mirror is self-cascoded: a plain 16/16 copy into the Io line, 0.75 V further from its
* diode's VSD, ran 8% hot and followed VDD. Each top device sits about 4 VT under VDD, set by its
* bottom device's W/L against its own (12 times in the diode, 32 in the copy). Weak inversion still
* gives the top devices 1 - exp(-VSD/VT), so the copy runs over its diode by what the two L = 10
* diodes (NB and the Io line), 0.08 V above the cascoded units they feed, lose: Io2 reads 0.4934 nA
* at tt against 0.4941 nA with the Io gates on NB (bias_op).
XMDT pf_top pf VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ feed diode, 256 um2 against mismatch of every Io together
XMDB pf pf pf_top VDD sky130_fd_pr__pfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ 12 times the top's W/L
XMCT nio_top pf VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ copy into the Io line
XMCB NIO pf nio_top VDD sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58  $ 32 times, and takes the VDD swing off the copy

* Io1 sink
XIO1_1 io1_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 8 units set Io1
XIO1_2 io1_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 8 units set Io1
XIO1_3 io1_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 8 units set Io1
XIO1_4 io1_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 8 units set Io1
XIO1_5 io1_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 8 units set Io1
XIO1_6 io1_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 8 units set Io1
XIO1_7 io1_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 8 units set Io1
XIO1_8 io1_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 8 units set Io1
XIOC1 IO1 NBC io1_low VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=8  $ cascode, one per unit, not matched

* Io2 sink
XIO2_1 io2_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 6 units set Io2
XIO2_2 io2_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 6 units set Io2
XIO2_3 io2_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 6 units set Io2
XIO2_4 io2_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 6 units set Io2
XIO2_5 io2_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 6 units set Io2
XIO2_6 io2_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 6 units set Io2
XIOC2 IO2 NBC io2_low VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=6  $ cascode, one per unit, not matched

* Io3 sink
XIO3_1 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_2 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_3 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_4 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_5 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_6 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_7 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_8 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_9 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_10 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_11 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_12 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIO3_13 io3_low NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit, 13 units set Io3
XIOC3 IO3 NBC io3_low VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=13  $ cascode, one per unit, not matched

* start-up kick
* NB charges its gate line at I0 alone, which took about 7 ms and let every tail run free while
* the capacitors charged. XK2 pushes NB up until the PB line is live, then XK1 lifts its gate to VDD
* and both carry no current.
XK1 kick PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ PMOS unit, idle once kick reaches VDD
XK2 NB kick ksrc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ weak injector, long and narrow to limit the kick
XKS ksrc enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ opens the injector while EN is low, when the kick node is held at VSS
XKC kick VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds kick low through the supply ramp

* band timer
* The Io line runs on the 150 Hz feed only until the timer node passes the inverter's threshold.
* The start-up kick lifts NB and pulls PB low, so XTI fills the timer within the supply ramp and
* just after EN rises, and BW takes effect at once.
XTI timer PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ about I0/8 from the PB line at rest only
XTC timer VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, starts empty like the kick
XTN early timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ weak inverter: the timer crosses its
XTP early timer VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ threshold slowly, so long devices limit the shoot-through

* mode inputs, one inverter each
XENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ enb high when EN is low
XENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: drives only switch gates
XBWN sel150 BW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ sel150 high when BW is low
XBWP sel150 BW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: drives one switch gate

* power-down: EN low takes NB to VSS, PB and VREF to VDD, and empties the kick and the timer
* With VREF at VDD no loop PMOS has a VSG and no tail gate floats back on (finding 24).
XDNB NB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ long, so that it leaks little into NB when on
XDPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ long, so that it leaks little from PB when off
XDVR VREF EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ charges the 31 pF VREF capacitor
XDK kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ re-arms the kick
XDT timer enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ restarts the timer

* Io cascode bias
* The unit sinks sit about 0.15 V above VSS, so Io does not follow VDD through the integrators' IO nodes.
XCB1 NBC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ PMOS unit, I0
XCB2 NBC NBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ dense, one cascode VGS plus about 0.15 V; 0.42/20 stalls the first time step at ss

* VREF reference chain
XP1 ref_top ref_top VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ VSG part of Vx, wide to centre VREF in its window at slow and fast
XN1 ref_top ref_top ref VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4  $ VGS part of Vx
XR1 ref NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=10 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ I0 through the chain, not matched

* VREF sensors
* Sensors, folds and mirrors close a loop on VREF whose dominant pole is XCV. Rerun bias_vref
* at every corner after changing any of them, because the loop rings with less capacitance.
XS1 sink_fold ref_top VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=6  $ 6/4 of the chain
XS2 source_node ref_top VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=6  $ 6/4 of the chain

* sinking half
XC1 sink_fold PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2  $ two units, above the sensor current
XF1 sink_diode ref sink_fold sink_fold sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ fold, keeps the sensor drain above VREF
XD1 sink_diode sink_diode VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ small, fast node
XO1 VREF sink_diode VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16  $ copies of XD1

* sourcing half
XC2 source_node PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ one unit, below the sensor current
XD2 source_node source_node VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ small, fast node
XO2 VREF source_node VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2  $ copies of XD2

* VREF decoupling
XCV VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17  $ 31 pF, dominant pole of the VREF loop

* estimated wire loads
C_ref_top ref_top VSS 5f
C_ref ref VSS 5f
C_sink_fold sink_fold VSS 5f
C_sink_diode sink_diode VSS 5f
C_source_node source_node VSS 5f
C_NBC NBC VSS 5f
C_kick kick VSS 5f
C_ksrc ksrc VSS 5f
C_io1_low io1_low VSS 5f
C_io2_low io2_low VSS 5f
C_io3_low io3_low VSS 5f
C_NIO NIO VSS 10f
C_pf pf VSS 5f
C_pf_top pf_top VSS 5f
C_nio_top nio_top VSS 5f
C_feed_a feed_a VSS 5f
C_feed_b feed_b VSS 5f
C_feed_sw feed_sw VSS 5f
C_timer timer VSS 5f
C_early early VSS 5f
C_enb enb VSS 5f
C_sel150 sel150 VSS 5f

.ends pohsi_bias
