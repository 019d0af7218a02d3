* Two tones from 50 ohm through a memoryless cubic, IIP3 of -10 dBm at the matched input
* a1 = 10 and a3 = -1333.33 give A_IIP3 = sqrt(4/3 * a1 / |a3|) = 0.1 V at rfin, or -10 dBm in 50 ohm.
.param emf_amplitude=0.005
vtone1 emf tone 0 sin(0 {emf_amplitude} 2.440g)
vtone2 tone 0 0 sin(0 {emf_amplitude} 2.441g)
rsource emf rfin 50
rinput rfin 0 50
bcubic rfout 0 v = 10 * v(rfin) - 1333.3333333333333 * v(rfin) * v(rfin) * v(rfin)
rload rfout 0 50
.options num_threads=1 reltol=1e-7 vntol=1e-12 abstol=1e-15
.control
save v(emf) v(rfout)
tran 5p 2.2u 0.19u 40p
write twotone_1.raw v(emf) v(rfout)
alterparam emf_amplitude=0.01
reset
tran 5p 2.2u 0.19u 40p
write twotone_2.raw v(emf) v(rfout)
alterparam emf_amplitude=0.02
reset
tran 5p 2.2u 0.19u 40p
write twotone_3.raw v(emf) v(rfout)
.endc
.end
