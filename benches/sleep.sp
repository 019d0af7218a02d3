* Dapwing held bias over a 10 ms sleep, gmin 1e-15 S
.param hg_level=1
* The default gmin of 1e-12 S moves the held nodes by up to 60 mV over 10 ms at ff_hot, and
* 1e-13 S still by 6 mV, because the hold switches and the mirror side they leak into carry
* picoamperes. At 1e-15 S a further tenfold cut moves them by under 0.1 mV.
.options gmin=1e-15
.include benches/sleep.spice
