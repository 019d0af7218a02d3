* Dapwing wake-up in the linear range (LIN and HG high)
.param hg_level=1 lin_level=1
.include benches/wakeup.spice
