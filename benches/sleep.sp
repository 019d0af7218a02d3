* Dapwing held bias over a 10 ms sleep, gmin a tenth of the default
.param hg_level=1
* The hold switches leak picoamperes, so the default gmin of 1e-12 S per junction would
* move the held nodes by a millivolt or two over 10 ms.
.options gmin=1e-13
.include benches/sleep.spice
