Known answers for the detector offset bench's trip level

.csparam supply = 1.08
.csparam release = 0.5e-9
.csparam stop = 30.5e-9

* dml at 10 mV/ns from 0.5 ns is at 0.102 V at 10.7 ns, where strobeb falls
Vdml dml 0 pwl(0 0 0.5n 0 30.5n 0.3)
Vstrobe strobeb 0 pwl(0 {strobe_start} {strobe_at - 10p} {strobe_start} {strobe_at + 10p} {strobe_end})
Rdml dml 0 1k
Rstrobe strobeb 0 1k
