* Dapwing two-tone stimulus, shared by both gain ranges
.include benches/board.spice

* per-tone available power, backoff dB below the range's top level
* signoff sweeps only a parameter that a deck uses alone in braces, hence the alias drop
.param backoff=0
.param drop={backoff}
.param pin_dbm={pin_top - drop}
.param tone_amplitude={2 * sqrt(2 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}

* EN is high from the start because the DC point with EN high is the awake bias (the hold gates
* are closed), so the wake is not simulated. The post script refuses a run whose operating
* point did not converge, because ngspice would quietly start from a transient one instead.
vsupply supply 0 {vdd}
ven en_in 0 {vdd}
vhg hg_in 0 {hg_level*vdd}
vlin lin_in 0 0
viref_on iref_on 0 1
xdut rfin rfout en hg iref vdd 0 lin dapwing_lna

* two equal tones from 50 ohm
vtone1 emf tone 0 sin(0 {tone_amplitude} 2.440g)
vtone2 tone 0 0 sin(0 {tone_amplitude} 2.441g)
rsource emf rfin 50

* mixer input
rmixer rfout 0 50
cmixer rfout 0 0.15p

* Two 1 us beat periods after 0.2 us of settling, so the post script can compare the two.
* A 20 ps step limit keeps every step at the limit. Halving it (signoff sim --at tmax=10p, tt,
* high gain, -50 dBm, extracted leaves) moved the IM3 read by 0.65 dB. Steps set by the error
* control instead follow the beat envelope and put spurs on the IM3 bins (reltol=1e-5 alone
* read 18 dB more IM3 at -55 dBm), so reltol is left at its default.
.param tmax=20p
.tran 5p 2.2u 0.19u {tmax}
.control
save v(emf) v(rfout)
run
write iip3.raw v(emf) v(rfout)
.endc
.end
