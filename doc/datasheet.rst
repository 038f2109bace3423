pohsi datasheet
===============

pohsi is a third-order Bessel low-pass filter for SKY130 with a 150 Hz corner and 80 nW of
quiescent power. It is the anti-alias stage between the sensing front end and the ADC of a
single-lead ECG channel on a wearable patch. The filter works on currents. Its input is class-AB,
so the signal can swing to a thousand times the 0.5 nA bias current I0 (a motion artefact, for
example) while the quiescent power stays where it is. There is no trim, no clock and no logic. The
corner is set by I0 and the on-chip MIM capacitors alone.

Inside, three Sinh integrators (externally linear, internally non-linear, with weak-inversion PMOS
translinear loops) are joined by the systematic synthesis of "CMOS Hyperbolic Sine ELIN Filters for
Low/Audio Frequency Biomedical Applications" (E. Kardoulaki, Imperial College London, 2011),
sections 3.2.1 and 4.3.

Block diagram
-------------

::

                  IBIAS (I0 = 0.5 nA)
                     |
               +-----v-----+  VREF, PB, NB, Io1 : Io2 : Io3 = 8 : 6 : 13
  EN, BW ----> |   bias    |-------------------------------------------------+
               +-----------+                                                 |
                                 +------+         +------+         +------+
  IN --> [ GM splitter ] --u--> | int1 | --x1--> | int2 | --x2--> | int3 | --x3--> [ output ] --> OUT
                                 | a    |         | k    | <--x3-- | d    |          cascoded
                                 +--^---+         +------+         +--^---+          mirrors
                                    | x1 (loss)                       | x3 (loss)

The splitter turns the input current into two phases whose product is fixed, so each phase stays
positive at any input. Each integrator holds its state as the voltage of a 10-unit MIM capacitor
returned to VREF, and the output stage subtracts the last state's phases into OUT.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - substrate and every NMOS body
   * - IBIAS
     - current input
     - I0 = 0.5 nA flowing in, into an NMOS diode that sits 0.17 to 0.31 V above VSS
   * - IN
     - current input
     - signal current, positive flowing in, with no DC component
   * - OUT
     - current output
     - filtered current, positive flowing out, into a node held near 0.9 V
   * - EN
     - CMOS input at VDD level
     - high: on. Low: NB to VSS, PB and VREF to VDD, the start-up kick re-armed; the supply then
       draws leakage only. A static input into one inverter, no current
   * - BW
     - CMOS input at VDD level
     - low: 150 Hz. High: 40 Hz, every Io scaled by 4/14 through the Io line's feed. BW takes
       effect at once after power-up and after EN rises (the band timer runs out within the supply
       ramp)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Condition
     - Value
     - Note
   * - Supply
     - 1.62 to 1.98 V
     -
   * - Temperature
     - 0 to 70 C
     -
   * - I0 into IBIAS
     - 0.5 nA
     - sets the corner, which scales with I0 over VT
   * - I0 and IN source impedance
     - at least 1 TOhm in parallel with at most 1 pF
     - as simulated (a cascoded nanoamp source)
   * - Output load
     - 0.9 V behind 100 kOhm in parallel with 1 pF
     - as simulated
   * - Input amplitude
     - modulation index (peak input over I0) up to 1000 at tt, 500 at slow
     - THD 0.75% and 1.26% there (transistors)

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, MIM high) and fast (ff, 1.98 V, 70 C, MIM
low). The worst crossing is the worst of eleven crossed corners (ss and ff at the other end of
temperature and supply, sf and fs at both ends, tt at both ends, MIM paired against the
transistors), with the crossing named. Transistor figures are on the schematic netlists of the
bias block, splitter and output stage (with junction areas and estimated wire loads) and on the
drawn integrator's extracted netlist (Magic's, with each n-well's edge capacitance) in all three
places.

Runs: (1) ``signoff run signoff/pohsi.toml`` in the clean-clone CI run of commit 3a97aa7, which
ends SIGNOFF PASS. (2) ``make crossings`` at commit e6358b5 (``doc/crossings.md``) for the crossed
corners, whose netlists are those of 3a97aa7 (the power-down and wake-up then ran in one bench), and ``signoff run
signoff/pohsi_crossings.toml`` in the CI run of (1) for the noise at tt, 1.62 V, 0 C. (3) ``make
datasheet`` at commit 66fc27d for m = 100 and 300 at tt, and ``signoff sim signoff/pohsi.toml thd
--at mi=M --samples 0`` on the same tree for m = 1000 at tt and m = 500 at slow, before the Io
units had their own line (f3db then 149.7 Hz at tt). (4) the model bench in run (1), which makes its
own block runs and whole-filter .ac at each corner. (5) ``make offset`` on the tree of (3), 24
fixed-seed mismatch samples of the startup bench at tt and at slow.

.. list-table::
   :header-rows: 1
   :widths: 30 14 9 9 9 19 10

   * - Parameter
     - Specification
     - tt
     - slow
     - fast
     - Worst crossing
     - Source, run
   * - Passband gain at 10 Hz (dB)
     - 0 +- 1
     - -0.026
     - -0.073
     - 0.007
     - -0.071 (sf, 1.62 V, 0 C)
     - transistors (1), (2)
   * - -3 dB frequency (Hz)
     - 135 to 165 at tt, 110 to 200
     - 149.5
     - 137.7
     - 161.0
     - 122.4 (ss, 1.62 V, 70 C), 181.6 (ff, 1.62 V, 0 C)
     - transistors (1), (2)
   * - Rejection of 1.5 kHz against 10 Hz, transient (dB)
     - 45 at tt, 40
     - 64.0
     - 68.7
     - 61.5
     - not run
     - transistors (1)
   * - THD, 10 Hz at m = 10 (%)
     - under 2
     - 0.28
     - 0.24
     - 0.36
     - 0.39 (ff, 1.98 V, 70 C, MIM high)
     - transistors (1), (2)
   * - THD, 10 Hz at m = 30 (%)
     - under 2 at tt (stretch)
     - 0.38
     - 0.35
     - 0.43
     - 0.49 (ff, 1.98 V, 70 C, MIM high)
     - transistors (1), (2)
   * - THD, 10 Hz at m = 100 / 300 / 500 / 1000 (%)
     -
     - 0.37 / 0.40 / - / 0.75
     - - / - / 1.26 / -
     - not run
     - not run
     - transistors (3)
   * - Input-referred noise, 1 to 150 Hz (pA rms)
     - under 5 at tt
     - 1.81
     -
     -
     - 1.64 (tt, 1.62 V, 0 C)
     - transistors, .noise (1), (2)
   * - Quiescent power, I0 included (nW)
     - under 100 at tt
     - 84.3
     - 72.8
     - 97.2
     - 98.7 (fs, 1.98 V, 70 C)
     - transistors (1), (2)
   * - Step overshoot, I0 step (%)
     - under 3
     - 2.25
     - 2.34
     - 2.25
     - 2.73 (ss, 1.62 V, 0 C, MIM low)
     - transistors (1), (2)
   * - Settling after a 100 us supply ramp (ms)
     - under 20
     - 4.5
     - 4.7
     - 4.6
     - 5.3 (ff, 1.98 V, 70 C, MIM high)
     - transistors (1), (2)
   * - Mismatch runs meeting gain and corner
     - 36 of 40 at slow
     -
     - 40 of 40
     -
     - 40 of 40 (ss, 1.62 V, 70 C)
     - transistors (1)
   * - Output offset at rest, mean / sigma over mismatch (nA)
     -
     - 0.007 / 0.064
     - 0.013 / 0.063
     - not run
     - not run
     - transistors (5)
   * - -3 dB frequency (Hz)
     - 135 to 165 at tt (project row)
     - 150.0
     - 138.3
     - 161.6
     -
     - model (4)
   * - Model against transistors, -3 dB frequency (%)
     - within 5
     - +0.30
     - +0.43
     - +0.34
     -
     - model (4)
   * - THD, 10 Hz at m = 10 / 30 (%)
     -
     - 0.24 / 0.29
     - 0.22 / 0.31
     - 0.29 / 0.32
     -
     - model (4)
   * - Input-referred noise, 1 to 150 Hz (pA rms)
     -
     - 1.62
     - 1.56
     - 1.68
     -
     - model (4)
   * - Dynamic range (dB)
     - 80 at tt (stretch)
     - at least 106.8
     -
     -
     -
     - model (4)

The dynamic range is the rms input at 2% THD over the integrated quiescent input noise. The model's
THD at tt is still 0.47% at m = 1000, the top of its measured block laws, so the figure is taken at
m = 1000 and is a lower bound. At slow the model reaches 2% at m = 516, and the transistors read
1.26% at m = 500.

40 Hz band and power-down
-------------------------

Project rows, scaled from the specification's rows for the 150 Hz band, with BW high unless the row
says otherwise. Runs (1) and (2) as above.

.. list-table::
   :header-rows: 1
   :widths: 30 14 9 9 9 19 10

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Worst crossing
     - Source, run
   * - Passband gain at 10 Hz (dB)
     - 0 +- 1
     - -0.18
     - -0.24
     - -0.12
     - -0.25 (ss, 1.62 V, 70 C)
     - transistors (1), (2)
   * - -3 dB frequency (Hz)
     - 36 to 44 at tt, 29.3 to 53.3
     - 41.5
     - 39.5
     - 45.4
     - 35.1 (ss, 1.62 V, 70 C), 50.3 (ff, 1.62 V, 0 C)
     - transistors (1), (2)
   * - THD, 10 Hz at m = 10 (%)
     - under 2
     - 0.95
     - 1.22
     - 0.85
     - 1.04 (sf, 1.62 V, 0 C)
     - transistors (1), (2)
   * - Input-referred noise, 1 to 40 Hz (pA rms)
     - under 5 at tt (stretch)
     - 1.33
     -
     -
     - not run
     - transistors, .noise (1)
   * - Quiescent power, I0 included (nW)
     - under 100 at tt
     - 73.0
     - 62.8
     - 84.5
     - 85.9 (fs, 1.98 V, 70 C)
     - transistors (1), (2)
   * - Settling after a 100 us supply ramp (ms)
     - under 20
     - 12.3
     - 13.0
     - 11.1
     - 14.6 (ss, 1.62 V, 70 C)
     - transistors (1), (2)
   * - Model against transistors, -3 dB frequency (%)
     - within 5
     - +0.90
     - +1.14
     - +1.18
     -
     - model (4)
   * - Supply current with EN low, after 500 ms (nA)
     - under 1 at tt, 5
     - 0.030
     - 0.007
     - 0.455
     - 0.544 (sf, 1.98 V, 70 C)
     - transistors (1), (2)
   * - Wake-up after 100 ms of EN low, BW low / high (ms)
     - under 20
     - 5.2 / 11.7
     - 14.7 / 16.1
     - 4.6 / 10.8
     - 15.5 / 17.6 (tt, 1.62 V, 0 C)
     - transistors (1), (2)
   * - Output move when BW toggles at rest (I0)
     - under 0.1
     - 0.045
     - 0.036
     - 0.062
     - 0.057 (ff, 1.62 V, 70 C)
     - transistors (1), (2)

The wake-up is judged as the start-up is: NB, PB, VREF and the output within 5% of their values
over the last 5 ms of a 30 ms window after EN rises. The supply current with EN low is the larger
mean of the last two 10 ms windows of a 500 ms stretch with EN low, started from the powered state.
Through each BW toggle at rest the output stays within 5% of I0 of its end value.

Curves
------

Every plot is made by ``make datasheet`` (``tools/datasheet.py``) from fresh runs of the benches
named in its footnote, on the netlists described above. The committed plots are from the run at
commit 66fc27d (the netlists and benches of 8a12879).

.. image:: plots/ac_magnitude.png

.. image:: plots/ac_group_delay.png

At low frequency the group delay is about 2.41 ms at tt, 2.57 ms at slow and 2.33 ms at fast.

.. image:: plots/thd.png

The transistors are simulated at m = 10, 30, 100 and 300; the model's curve runs from m = 10 to
1000 at tt.

.. image:: plots/noise.png

.. image:: plots/step.png

.. image:: plots/startup.png

The start-up plot shows the supply current (the sum of every bias branch) and the output current
after VDD and I0 ramp up together in 100 us.

Drawn integrator
----------------

One Sinh integrator is drawn (200.0 by 160.4 um, 32,074 um2, ``layout/pohsi_integrator.py``). It passes the kit's
KLayout DRC, Magic's full DRC and netgen LVS in ``signoff run signoff/pohsi_integrator.toml``. The
bias block, splitter and output stage are not drawn.

.. image:: pohsi_integrator.png

Mismatch
--------

200 fixed-seed mismatch samples of the ac bench on the drawn filter (``make mismatch``, commit
1e93e1b, the netlists of run (1)) give these yields against the gain and corner rows:

.. list-table::
   :header-rows: 1
   :widths: 28 14 16 14 28

   * - Corner
     - Yield
     - f3db mean (Hz)
     - Sigma
     - Range (Hz)
   * - slow (ss, 1.62 V, 0 C)
     - 200 of 200
     - 137.0
     - 3.99%
     - 121.5 to 150.5
   * - slow at 70 C, the lowest crossing
     - 200 of 200
     - 122.0
     - 3.53%
     - 110.8 to 132.8

The specification's yield row covers slow at 1.62 V and 0 C. The project's row mismatch_slow_hot
takes the first 40 samples at 70 C and asks at least 95% of them to meet. The mismatch note
(``doc/mismatch.rst``) has the contributor table and the sizing runs.

The output current at rest is untrimmed. The startup bench on the drawn filter reads it as the mean
of the last 5 ms of a 30 ms power-up, and ``make offset`` (run (5) of the electrical
characteristics) takes 24 fixed-seed samples at each corner:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Corner
     - Mean (nA)
     - Sigma (nA)
     - Range (nA)
   * - tt (1.8 V, 27 C)
     - 0.007
     - 0.064
     - -0.101 to +0.146
   * - slow (ss, 1.62 V, 0 C)
     - 0.013
     - 0.063
     - -0.089 to +0.148

A sigma of 0.064 nA is an eighth of I0, or 1.3% of the peak of an m = 10 signal. It halved with the
larger divider devices (0.127 nA at tt with a2 and b2 at 10/1). The nominal runs (no mismatch) read
-0.006 nA at tt and -0.001 nA at slow in run (1), so nearly all of the offset comes from mismatch.

Limits of this datasheet
------------------------

- Two project rows are not met at the crossing sf, 1.62 V, 0 C: the X-node sinks of the splitter
  (x_node_margin, -0.034 V) and the headroom bench's sink window (headroom_margin, -0.018 V). Every
  specification row is met there. Three recorded attempts to lift the X nodes failed elsewhere.
- ngspice's devices make no noise in a transient, so the THD, step and start-up runs are
  noiseless, and the noise figures come from .noise at the operating point alone.
- Rejection, the step's VREF excursion and the model were not run at the crossings.
- The model's THD is within 0.12 percentage point of the transistors' at m = 10 and 30 at every
  corner, and runs low at large m at tt (0.47% against 0.75% at m = 1000). Its noise is 11% under
  the transistors' at tt.
