* Dapwing wake-up in high gain
.param hg_level=1
.include benches/wakeup.spice
