Lomrin comparator strobed on a slow differential ramp up and back down
.param span=3m period=40n strobes=60

* supplies
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* held sample on the ADC capacitors, fed through 1 kohm
* The difference ramps from -span to +span over the first half and back over
* the second, one strobe every period, so adjacent strobes see inputs
* 2*span/strobes apart.
vdiff diff 0 pwl(0 {-span} {strobes*period} {span} {2*strobes*period} {-span})
esourcep sourcep vcm diff 0 0.5
esourcen sourcen vcm diff 0 -0.5
rsourcep sourcep outp 1k
rsourcen sourcen outn 1k
cloadp outp 0 1.03p
cloadn outn 0 1.03p

* strobe clock with 0.5 ns edges, rising at 10 ns into each period
vck ck 0 pulse(0 {vdd} 10n 0.5n 0.5n {period/2-0.5n} {period})

xcomp outp outn ck q qb vdd 0 comparator
cq q 0 5f
cqb qb 0 5f

.option klu
.save v(q) v(ck) v(diff)
.tran 0.1n {2*strobes*period+10n} 0 2n
.control
set num_threads=1
run
wrdata comparator.dat v(q) v(ck) v(diff)
.endc
.end
