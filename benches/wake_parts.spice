* Dapwing wake-up parts shared by the wake decks: the IP, the gated tone and the mixer input
* Each deck drives HG and LIN itself (hg_in and lin_in), because one deck changes them in sleep
.include benches/board.spice
.param tone_amplitude=6.3246m

xdut rfin rfout en hg iref vdd 0 lin dapwing_lna

* -40 dBm tone from 50 ohm, on while v(tone_gate) is 1
btone emf 0 v = {tone_amplitude} * sin(2*3.141592653589793*2.44e9*time) * v(tone_gate)
rsource emf rfin 50

* mixer input
rmixer rfout 0 50
cmixer rfout 0 0.15p
