Known answers for the detector trip bench's measurements

.csparam supply = 1.08
.csparam detector_level = 0.1
.csparam release = 0.5e-9
.csparam race_span = 2e-9
.csparam line_current = 20e-6
.csparam extracted = 40e-15

* 25 fF charged by 20 uA reaches 0.3 V 375 ps after 0.1 ns
Icopy 0 copy pulse(0 20u 0.1n 1p 1p 10n 20n)
Ccopy copy 0 25f
Rcopy copy 0 1G
Cadded dml 0 0

* release at 0.5 ns, dml at 0.5 V/ns from 0.6 ns crosses 0.1 V at 0.8 ns, strobeb falls at strobe_at
Vpre pre 0 pwl(0 1.08 0.49n 1.08 0.51n 0)
Vdml dml 0 pwl(0 0 0.6n 0 2.6n 1.0)
Vstrobe strobeb 0 pwl(0 {strobe_start} {strobe_at - 10p} {strobe_start} {strobe_at + 10p} {strobe_end})
