Mismatch samples lost their operating point
===========================================

This is the full record behind the entry of the same name in the design failures (Benches section).
Figures are from ``signoff sim signoff/pohsi.toml BENCH --corner C`` on the netlists of the time,
unless the text says otherwise.

The first 200-sample run at slow on the drawn integrator gave no corner in 190 of 200 samples.
Cause: Newton's operating point fails in about 95% of the mismatch samples, and ngspice's
transient fallback, 10 us long by default, left an unsettled state whose response never fell by
3 dB. Attempt with a 30 ms fallback (``optran``): the 40-sample row in CI read 38 of 40, but 8 of
the first 111 samples of a 200-sample run at slow still read unphysical figures (no corner, or 1
to 65 Hz with up to +32 dB). The fallback steps every source on at once and settles far more
slowly than a power-up: sample 18, powered up from the start-up bench's 100 us ramp, holds its
final state from 10 ms on, while its 30 ms fallback read 14 Hz. Fix: the ac and step benches set
a 100 ms fallback. Under it samples 18, 29, 45, 69, 80 and 99 read 114 to 156 Hz, samples that
had settled within 30 ms read the same as before, and 300 ms reads the same as 100 ms (to
0.001 Hz in samples 18 and 49). Sample 49 reads 107.4 Hz and stays a miss. Ramping the supplies
inside the fallback (``optran``'s last field at 100 us, 30 ms long) read -137 dB, but only in a
rerun without ``signoff sim``'s ``.spiceinit`` (see below), so that reading says nothing of the
filter; it was not pursued. Sample 59 then stalled inside the 100 ms fallback (time step too
small, then no numbers) until ``signoff sim``'s 30-minute time-out, which stopped ``make
mismatch``. A 40 ms power-up transient ahead of the operating point did not help (the operating
point does not start from it, and gains read -3 to -9 dB), nor did a 1 us fallback step or a
60 ms fallback (neither finished in 10 minutes). 500 Newton iterations in place of 100 and 100
source steps (``itl1``, ``srcsteps``) let sample 59 finish (120.4 Hz), but samples 6, 39 and 40,
sound before, then failed the same way, so that was reverted. The benches keep the 100 ms
fallback, and ``make mismatch`` counts a sample whose simulation fails or is cut by the time
limit as a miss and names it (``tools/mismatch.py``). Reruns of a sample's deck outside ``signoff
sim`` must take its ``.spiceinit`` (``SPICE_USERINIT_DIR``): without its ``ngbehavior=hsa`` the
kit's models read differently and the samples gave other figures. The step bench had met the same
fault at tt, 1.62 V, 0 C after the output stage changed (settled step gain 1.79). The junction
bench refuses any fallback, so its three cases start from zero with the supply on (``uic``) and
settle in 40 ms transients, which read 0 mV at every corner and crossing.
