* Dapwing held bias over a 10 ms sleep, default gmin
.param hg_level=1
.include benches/sleep.spice
