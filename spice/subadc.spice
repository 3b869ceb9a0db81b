* Sub-ADC of one 1.5-bit stage

.subckt subadc inp inn rhi rlo strobe pa pab up mid down qh ql vddd vss

* threshold at +Vref/4
xhigh inp inn rhi rlo strobe qh qhb vddd vss comparator scale=1

* threshold at -Vref/4
xlow inp inn rlo rhi strobe ql qlb vddd vss comparator scale=1

* The decoder takes the complements from the SR latches and from the clock generator.
xdecoder qh qhb ql qlb pa pab up mid down vddd vss decoder

.ends subadc
