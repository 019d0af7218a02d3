* Dapwing two-tone intermodulation in the linear range
.param hg_level=1 lin_level=1 pin_top=-22
.include benches/iip3.spice
