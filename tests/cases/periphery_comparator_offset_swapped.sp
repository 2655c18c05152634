Behavioural comparator with an offset of +12 mV and MATCH high below V_ref, through the offset bench's search

.param supply = 1.08
.param vref = 0.15
.param span = 96m coarse = 8m fine = 0.5m overlap = 2m
.param first = 1n period = 1.6n low = 1n edge = 30p
.csparam supply = {supply}
.csparam reference = {vref}
.csparam span = {span}
.csparam coarse = {coarse}
.csparam fine = {fine}
.csparam overlap = {overlap}
.csparam first = {first}
.csparam period = {period}
.csparam low = {low}
.csparam edge = {edge}

Vvdd vdd 0 {supply}
Vvref vref 0 {vref}
Vml ml 0 pwl(0 {vref})
Vstrobe strobeb 0 pulse({supply} 0 {first} {edge} {edge} {low - edge} {period})
Bcomparator match 0 V = {supply}*(0.5 - 0.5*tanh((v(ml) - v(vref) - 12m)/0.02m))
Cmatch match 0 2f
