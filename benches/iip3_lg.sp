* Dapwing two-tone intermodulation in low gain
.param hg_level=0 lin_level=0 pin_top=-45
.include benches/iip3.spice
