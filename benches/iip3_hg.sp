* Dapwing two-tone intermodulation in high gain
.param hg_level=1 lin_level=0 pin_top=-40
.include benches/iip3.spice
