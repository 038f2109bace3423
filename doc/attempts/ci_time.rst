CI over its time
================

This is the full record behind the entry of the same name in the design failures (Benches section).

CI took 27 minutes and about 170 CPU-minutes at the release. At commit 98b796c, with the ac
bench's nodesets in, ``signoff run`` used 5,940 CPU seconds on ``signoff/pohsi.toml``, 7,351 on
``signoff/pohsi_crossings.toml`` and 609 on ``signoff/pohsi_integrator.toml`` (two jobs each).
Cause: the block rows run at every corner of both whole-filter configurations, so splitter_step
runs at 11 corners (about 4,100 s), integrator_tails at 14 (about 2,500 s, most of it the 10 ms
reruns at hot corners), thd at 22 runs, and the model bench at 4, about 365 s each of which some
140 s is the fit. Fix so far: thd and function read the same figures from 100 ms and 30 ms
shorter runs, splitter_step takes each level from its own operating point, the fallback runs
in 100 us steps (the noise at tt, 1.62 V, 0 C read 1.7563 pA in 74 s against 1.7561 pA in 204
s), and no deck takes an operating point twice. A clean-clone ``.ci/run`` of 2b1ffdc then took
65 minutes and 200 CPU-minutes on a machine loaded by other jobs, still over the aim.
Later three transients were trimmed where no window is read. splitter_step starts each case
at its operating point with no lead-in (0.5 ms before), thd reads its ten periods from 20 ms
instead of 50 ms, and junctions allows steps of up to 200 us, because it reads only the last
point of each run. At that step the trapezoidal rule leaves the 100 ns output pole ringing by
about 0.03 pA from point to point, so the output current is read as the mean of the last two
points (-0.0058494 nA at rest at tt, against -0.0058497 nA with 50 us). The overshoots moved
by less than 0.0001 points at tt, fast and sf_low_cold, THD and residue by less than 0.00001
points at tt, slow and sf_low_cold, and the junction voltages by less than 10 uV at tt,
tt_high_hot and sf_low_cold. At large m the 20 ms start reads 0.7521% at m = 1000 at tt and
1.2580% at m = 500 at slow, against 0.7525% and 1.2576% with the 50 ms start. With the old and
new bench run side by side, splitter_step took 133 s against 149 s of CPU at sf_low_cold, thd
88 s against 107 s at tt (both modulation indices), and junctions 40 s against 60 s at tt_high_hot
and 37 s against 65 s at sf_low_cold.
One power-up shared by the three junction cases, paused with ngspice's ``stop`` and ``resume``,
read the rest current 1.7 pA away even with 50 us steps and was dropped.
The model bench now starts each block deck from a 10 ms power-up's state (2.5 against 3.4 minutes
at tt), the ac bench's samples share their corner's nominal operating point through build/settled
(about 10 s less each), and the tails bench's 100 ms fallback makes its 10 ms reruns rare (1.5
against 6 minutes at tt, 1.98 V, 70 C). The dividers then grew to 30/3 and 37.5/3, which adds
fingers to every simulation of the drawn integrator. The clean-clone ``.ci/run`` of 8a12879 took
44 minutes and 197 CPU-minutes, with a crossing run of three simulations on the same machine, so
CI is still over its aim of 60 CPU-minutes.

The two entries before it in the design failures then changed what every bench costs. With the
transient fallback shown to end in a latched state (step gain -212 at tt once Newton missed), every
bench that takes an operating point of the drawn integrator starts from a 30 ms power-up of its rest
circuit, kept per corner in build/settled, and Magic's parallel fingers are merged into m and mult
lines (3441 equations of the whole filter down to 1356). The model integrates its tones with LSODA,
which reads the THD of Radau to five digits at m = 10 to 1000 in a third of the time, and takes the
m = 10 and 30 tones once for both the THD rows and the dynamic range (92 s of fit a corner before).
A clean-clone ``.ci/run`` of commit 4befe58 with an empty HOME took 516 s of wall time and 2,878
CPU seconds with nothing else running, against 1,730 s and 9,273 CPU seconds for the same run of
93a8375 on the same machine just before, which shared it with single simulations for part of its
time. Every figure of the three configurations read within 0.01% of that run, but for
the startup settling times (4.58 against 4.83 ms at tt, 1.62 V, 0 C, a threshold crossing), the
model agreement at slow (0.435 against 0.442%), the supply shift (a fallback, since fixed) and the
mismatch row (40 of 40 samples against 39 of 40: with the fingers merged each group draws once).
The largest costs left are splitter_step (544 s over its 11 corners), thd (417 s over 22 runs), the
model bench (240 s over 3) and integrator_tails (348 s over 14).

The block benches then power up for 10 ms instead of 30 ms. Over the 11 corners of both
configurations integrator_tails, integrator_headroom, splitter_step and the X-node margin read the
same to five digits, with no fallback (``signoff sim`` of each bench at each corner). The clean-clone
``.ci/run`` of commit bcc860f took 489 s of wall time and 2,759 CPU seconds (46 CPU-minutes), which
on a 2-core machine comes to about 23 minutes.

The mode rows (the 40 Hz band, the power-down and the BW toggle) then added runs: the model bench
in the 40 Hz band at three corners, which prints only its corner there, the wake-up in both bands,
the toggle, and the 40 Hz runs of ac, thd, noise and startup, with their crossings. The clean-clone
``.ci/run`` of commit 3a97aa7 took 702 s of wall time and 4,270 CPU seconds (71 CPU-minutes), over
the 60 CPU-minute aim; a 2-core machine needs about 36 minutes.
The toggle bench then moved to 100 us steps and the layout primitives to a module of their own;
the clean-clone ``.ci/run`` of commit b39d6ed took 722 s and 4,344 CPU seconds (72 CPU-minutes).
