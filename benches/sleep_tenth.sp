* Dapwing held bias over a 10 ms sleep, gmin 1e-16 S, a tenth of the sleep bench's
.param hg_level=1
.options gmin=1e-16
.include benches/sleep.spice
