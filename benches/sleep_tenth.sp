* Dapwing held bias over a 10 ms sleep, gmin a hundredth of the default
.param hg_level=1
.options gmin=1e-14
.include benches/sleep.spice
