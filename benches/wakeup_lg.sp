* Dapwing wake-up in low gain
.param hg_level=0 lin_level=0
.include benches/wakeup.spice
