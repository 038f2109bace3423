# pohsi

pohsi is a third-order Bessel low-pass filter IP for SKY130 with a 150 Hz corner, drawing under
0.1 uW. It is the anti-alias stage ahead of the ADC in a single-lead ECG channel. The filter is
current-mode and class-AB: its input swings far above its bias current I0 = 0.5 nA, so it rides
through motion artefacts without raising the quiescent power.

The technique is the externally linear, internally non-linear (ELIN) Sinh integrator of
"CMOS Hyperbolic Sine ELIN Filters for Low/Audio Frequency Biomedical Applications" (E. Kardoulaki,
Imperial College London, 2011), section 3.2.1. Each integrator is built from weak-inversion PMOS
translinear loops (two dividers and a sinh/cosh transconductor), every PMOS with its source on its
own n-well, and every loop alternating with level-shifted tails so that it fits 1.62 V at the slow
corner. Three integrators form the Bessel section by the systematic synthesis of section 4.3.

```
                  IBIAS (I0 = 0.5 nA)
                     |
               +-----v-----+  VREF = VDD - Vx, PB, NB, Io1 : Io2 : Io3 = 8 : 6 : 13
  EN, BW ----> |   bias    |-------------------------------------------------+
               +-----------+                                                 |
                                 +------+         +------+         +------+
  IN --> [ GM splitter ] --u--> | int1 | --x1--> | int2 | --x2--> | int3 | --x3--> [ output ] --> OUT
                                 | a    |         | k    | <--x3-- | d    |          cascoded
                                 +--^---+         +------+         +--^---+          mirrors
                                    | x1 (loss)                       | x3 (loss)
```

With the corner normalised to one, x1' = a (u - x1), x2' = k (x1 - x3) and x3' = d (x2 - x3), with
a = 1.3227, k = 1.0004 and d = 2.0948. Each state is a current x = I_DC sinh((Vcap - VREF)/(n VT)),
and each integrator's coefficient is its Io over n VT C. The three capacitors are equal (10 MIM units
of 29.52 um square, 17.4 pF at typical) and the coefficients come from Io1 : Io2 : Io3 = 8 : 6 : 13.

## Results

Every figure below is from `signoff run signoff/pohsi.toml` in the clean-clone CI run of commit
3a97aa7, which ends SIGNOFF PASS. The integrator is drawn and simulated in all three places from its
own extracted netlist (Magic's, with each n-well's edge capacitance added); the bias block, splitter
and output stage are schematics with junction areas and estimated wire loads. The corners are tt
(1.8 V, 27 C), slow (ss, 1.62 V, 0 C, MIM high) and fast (ff, 1.98 V, 70 C, MIM low).

150 Hz band (BW low):

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Passband gain at 10 Hz (dB) | 0 +- 1 | -0.026 | -0.073 | 0.007 |
| -3 dB frequency (Hz) | 135 to 165 at tt, 110 to 200 | 149.5 | 137.7 | 161.0 |
| Rejection of 1.5 kHz against 10 Hz, transient (dB) | 45 at tt, 40 | 64.0 | 68.7 | 61.5 |
| THD, 10 Hz at m = 10 (%) | under 2 | 0.28 | 0.24 | 0.36 |
| THD, 10 Hz at m = 30 (%, stretch at tt) | under 2 at tt | 0.38 | 0.35 | 0.43 |
| Input-referred noise, 1 to 150 Hz (pA rms) | under 5 at tt | 1.81 | | |
| Quiescent power, I0 included (nW) | under 100 at tt | 84.3 | 72.8 | 97.2 |
| Mismatch runs meeting gain and corner (of 40) | 36 at slow | | 40 | |
| Step overshoot, I0 step (%) | under 3 | 2.25 | 2.34 | 2.25 |
| Settling after a 100 us supply ramp (ms) | under 20 | 4.5 | 4.7 | 4.6 |
| Model f3db against the transistors (%) | within 5 | +0.30 | +0.43 | +0.34 |
| Dynamic range (dB, stretch, model) | 80 at tt | at least 106.8 | | |

40 Hz band (BW high) and power-down, project rows scaled from the specification's:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Passband gain at 10 Hz (dB) | 0 +- 1 | -0.18 | -0.24 | -0.12 |
| -3 dB frequency (Hz) | 36 to 44 at tt, 29.3 to 53.3 | 41.5 | 39.5 | 45.4 |
| THD, 10 Hz at m = 10 (%) | under 2 | 0.95 | 1.22 | 0.85 |
| Input-referred noise, 1 to 40 Hz (pA rms, stretch) | under 5 at tt | 1.33 | | |
| Quiescent power, I0 included (nW) | under 100 at tt | 73.0 | 62.8 | 84.5 |
| Settling after a 100 us supply ramp (ms) | under 20 | 12.3 | 13.0 | 11.1 |
| Model f3db against the transistors (%) | within 5 | +0.90 | +1.14 | +1.18 |
| Supply current with EN low, after 500 ms (nA) | under 1 at tt, 5 | 0.030 | 0.007 | 0.455 |
| Wake-up after 100 ms of EN low, BW low / high (ms) | under 20 | 5.2 / 11.7 | 14.7 / 16.1 | 4.6 / 10.8 |
| Output move when BW toggles at rest (I0) | under 0.1 | 0.045 | 0.036 | 0.062 |

The output stays within 5% of I0 of its end value through each BW toggle (row bw_toggle_settle,
0 ms at every corner).

The last two rows are from the model bench, whose block runs and whole-filter .ac it makes itself
at each corner. The model's own f3db is 150.0 / 138.3 / 161.6 Hz and its THD at m = 10 is 0.24 /
0.22 / 0.29% (tt / slow / fast). Its THD at tt stays under 2% up to m = 1000, the top of its block
laws, so the dynamic range is quoted there as a lower bound. The datasheet (`doc/datasheet.rst`)
has every figure with its run, the plots and what was not run.

The locked processes at their other ends give 122.4 Hz (slow at 70 C) and 181.6 and 160.9 Hz (fast
at 1.62 V, 0 and 70 C), and all of the first 40 mismatch samples at slow with 70 C meet gain and
corner (row mismatch_slow_hot, at least 95%). In the 40 Hz band the same crossings give 35.1 and
50.3 Hz. Over 200 samples (`make mismatch` at 1e93e1b) the f3db sigma is 3.99% at slow and 3.53% at
slow with 70 C, and every sample meets at both (`doc/mismatch.rst`). The crossed corners, with the
mode benches, are in `doc/crossings.md`. The project's own rows (headroom, junctions, reference
current, supply sensitivity, VREF, the splitter's copy error, the local loops' overshoot and
ringing) are in `signoff/pohsi.toml`, `signoff/pohsi_crossings.toml` and `signoff/blocks/`, and
their figures are in `doc/design_review.rst`. Two of them are not met at the crossing sf, 1.62 V, 0
C (the X-node sinks, -0.034 V, and the headroom bench's sink window, -0.018 V) and stand in
`signoff/pending` after three recorded attempts.

The drawn integrator (`layout/pohsi_integrator.py`, 200.0 by 160.4 um, 32,074 um2) passes the kit's KLayout DRC,
Magic's full DRC and netgen LVS in `signoff run signoff/pohsi_integrator.toml`:

![drawn integrator](doc/pohsi_integrator.png)

## Getting started

Two commands do all the work on a fresh machine:

```
make sim      # main job: the ac and thd benches at the typical corner, figures printed
make check    # what CI runs: the measurement tests, then `signoff run` on every configuration
```

Other jobs, outside CI:

| Command | What it does |
|---|---|
| `make layout extracted` | draws the integrator (`build/gds/pohsi_integrator.gds`) and writes its extracted netlist with the wells' edge capacitance; `make sim` and `make check` run it first |
| `make layout-png` | redraws `doc/pohsi_integrator.png` from the GDS |
| `make crossings` | the whole filter and every block bench with a row at the eleven crossed corners, four simulations at a time (about 25 minutes); writes `doc/crossings.md` |
| `make datasheet` | fresh runs of the ac bench at every corner and of thd (m = 10, 30, 100 and 300), noise, step, startup and the model at tt, three at a time (a few minutes); the model's THD curve from m = 10 to 1000; `tools/datasheet.py` draws them into `doc/plots/` |
| `make mismatch` | 200 mismatch samples of the ac bench at slow and at slow with 70 C, with their yield, f3db sigma and worst sample |
| `make offset` | 24 mismatch samples of the startup bench at tt and at slow, three at a time, with the mean, sigma and range of the output offset at rest (`tools/offset.py`) |

`make check` needs these tools:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine; see `signoff help` |
| ngspice 45 | every simulation, called by signoff |
| SKY130 PDK at `$PDK_ROOT` (sky130A) | device models |
| KLayout's Python module (`$PYTHON_EXE`, and importable by `python3` for `tests/test_primitives.py`), Magic, netgen | the layout scripts, and DRC, LVS and extraction through signoff |
| Python 3 with numpy, scipy, pytest, matplotlib | the model, the measurements of the transient benches, the plots and their tests (`requirements.txt`) |

`.ci/run` installs the Python packages and `make`, then runs `make sim` and `make check`. On a clean
clone of commit b39d6ed with an empty HOME it took 12.0 minutes of wall time and 72 CPU-minutes (user
time) on this 8-core machine with nothing else running. That is inside the 20 minutes that CI aims
at, but over its 60 CPU-minutes since the mode rows came in (the model bench in the 40 Hz band at
three corners, the wake-up in both bands, the toggle and the 40 Hz runs of ac, thd and startup);
commit bcc860f, before them, took 8.1 minutes and 46 CPU-minutes. A 2-core machine needs about 36
minutes. Most of the rest is the block rows at every corner of both whole-filter configurations
(splitter_step, thd, integrator_tails and step at 11 corners) and the model bench
(`doc/attempts/ci_time.rst`).
signoff's last line is its verdict, and only SIGNOFF PASS is signed off. `signoff run --release` ends SIGNOFF PASS on
`signoff/pohsi.toml` and `signoff/pohsi_integrator.toml`. On `signoff/pohsi_crossings.toml` it ends
SIGNOFF OPEN, because two project rows stay unmet at sf, 1.62 V, 0 C (x_node_margin, -0.034 V, and
headroom_margin, -0.018 V). Three recorded attempts (`doc/attempts/`) leave them out of reach, and
they stand in `signoff/pending`, which `make check` prints at the end.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a block (`pohsi_bias`, `pohsi_splitter`, `pohsi_integrator`, `pohsi_output`) and the top level `pohsi.sp` |
| `bench/` | whole-filter testbenches (ac, noise, thd, function, startup, step, supply, headroom, junctions, and for the modes powerdown, wake and toggle) |
| `bench/blocks/` | block testbenches, each loading its block with the next stage |
| `signoff/` | the sign-off configuration, the locked limits (`pohsi.limits.toml`, never edited) and the pending list |
| `layout/` | the drawn integrator's klayout.db script (`make layout`), the device primitives that every drawn cell imports (`primitives.py`) and the picture (`make layout-png`, `doc/pohsi_integrator.png`) |
| `tools/measure.py` | transient measurements (THD, ringing, rejection, overshoot, settling, power) |
| `tools/junctions.py` | largest forward bias of any MOS source or drain junction, from the junction bench's operating points |
| `tools/wells.py` | adds each n-well's edge capacitance to Magic's netlist of the drawn integrator and merges its parallel fingers (`make extracted`) |
| `model/` | the Python model (`pohsi_model.py`), its command bench (`bench.py`, bench `model`) and the block decks it runs (`decks/`) |
| `tools/datasheet.py` | the datasheet's plots (`make datasheet`, `doc/plots/`) |
| `tools/crossings.py`, `tools/mismatch.py` | the crossing table and the mismatch record |
| `tools/spice.py`, `tools/settled.py` | ngspice runs for the command benches: every bench that takes an operating point of the drawn integrator starts from its rest circuit's power-up at the corner, the model's block decks from their own |
| `tools/offset.py` | the output offset record (`make offset`) |
| `tests/` | tests of the measurements and scripts, with inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, design review table, design failures, the crossing table and the drawn integrator's picture |

Two static CMOS inputs at VDD level set the mode, each through one inverter in the bias block. EN
high turns the filter on; EN low takes NB to VSS and PB and VREF to VDD, so that the supply draws
leakage only, and re-arms the start-up kick. BW low gives the 150 Hz band; BW high scales every Io
together by 4/14 for the 0.5 to 40 Hz monitoring band, by switching one feed branch of the Io units'
own diode line, so no filter current path and no gate of a filter device is switched. BW takes
effect as soon as the bias comes up, after power-up and after EN rises. The band timer was meant to
hold the 150 Hz feed for about 10 ms, but it fails to, because it runs out within the supply ramp.

The benches drive IN and IBIAS through 1 TOhm in parallel with 1 pF, the output of a cascoded
nanoamp source, and load OUT with 0.9 V behind 100 kOhm and 1 pF.
