* Dapwing wake-up in high gain
.param hg_level=1 lin_level=0
.include benches/wakeup.spice
