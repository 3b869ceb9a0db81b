* Sub-ADC of one 1.5-bit stage

.subckt subadc inp inn rhi rlo strobe pa up mid down qh ql vddd vss

* threshold at +Vref/4
xhigh inp inn rhi rlo strobe qh qh_b vddd vss comparator scale=1

* threshold at -Vref/4
xlow inp inn rlo rhi strobe ql ql_b vddd vss comparator scale=1

xdecoder qh ql pa up mid down vddd vss decoder

.ends subadc
