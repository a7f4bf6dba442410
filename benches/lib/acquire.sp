* OUTREF acquisition aid for the eye benches: bench machinery, no part of the product.
* OUTREF takes about 3 time constants (4.5 us at tt) to follow OUT's mean to a new AGC state.
* The eye benches skip that wait. The aid averages OUT over one whole PRBS7 period (PERIOD)
* that ends 20 ns before RELEASE, then pulls OUTREF onto that mean through 1 kOhm for those
* 20 ns and lets go over 1 ns at RELEASE. The mean over a whole period is exact for a periodic
* pattern, so OUTREF is left where its own acquisition would bring it. It draws no current
* from OUT. The acquisition itself is measured by the outref_acq bench.
.subckt outref_aid OUT OUTREF params: release=1u period=204.1538n
* OUT averaged over the window: a gated integrator into 1 F, which then holds
bmean 0 mean i = v(OUT) / {period} * max(0, min(1, (time - {release} + 20n + {period}) / 1n + 0.5))
+ * max(0, min(1, ({release} - 20n - time) / 1n + 0.5))
cmean mean 0 1
rmean mean 0 1e15
* the pull, from the end of the window to RELEASE
baid 0 OUTREF i = (v(mean) - v(OUTREF)) / 1k * max(0, min(1, (time - {release} + 20n) / 1n))
+ * max(0, min(1, ({release} - time) / 1n))
.ends outref_aid
