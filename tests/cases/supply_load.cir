* Supply current: 1.98 V across 1.98 Mohm for 0 to 5 us, then across 660 kohm, and the reverse order
.param rfirst=1.98e6 rsecond=660e3
vsupply supply 0 dc 1.98
vfirst first 0 pwl(0 1 5u 1 5.001u 0)
vsecond second 0 pwl(0 0 5u 0 5.001u 1)
sfirst supply nfirst first 0 switch
ssecond supply nsecond second 0 switch
rfirst nfirst 0 {rfirst}
rsecond nsecond 0 {rsecond}
.model switch sw vt=0.5 vh=0 ron=1 roff=1e15
.options num_threads=1
.control
tran 50n 10u
write supply_low_first.raw i(vsupply) v(supply)
alterparam rfirst=660e3
alterparam rsecond=1.98e6
reset
tran 50n 10u
write supply_high_first.raw i(vsupply) v(supply)
.endc
.end
