# Corner crossings

Written by `make crossings` on 2026-12-24. Command: `signoff sim runs/crossings.toml sparam noise standby power kick model --corner ss_cold_rclow,ff_hot_lowvdd_rchigh,ff_cold_rchigh,tt_rclow,tt_rchigh --samples 0`, which
exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, high gain, 50 ohm ports | at least 14 | 18.812 | dB | ss_cold_rclow | 18.812 | 26.761 | met |
| S21 high gain less S21 low gain, at 2.44 GHz | at least 8, at most 14 | 9.8265 | dB | ff_cold_rchigh | 9.8265 | 11.322 | met |
| noise figure at 2.44 GHz, high gain, from .noise, source at 290 K | at most 4.5 | 3.4823 | dB | ff_hot_lowvdd_rchigh | 1.9503 | 3.4823 | met |
| largest S11 over 2.40 to 2.48 GHz, high gain | at most -8 | -14.944 | dB | ss_cold_rclow | -18.744 | -14.944 | met |
| largest S11 over 2.40 to 2.48 GHz, low gain | at most -8 | -15.07 | dB | ss_cold_rclow | -24.918 | -15.07 | met |
| delivered supply current with enable low and the reference input off, after a wake, the larger over both gain-pin levels | at most 2 | 0.093962 | uA | ff_hot_lowvdd_rchigh | 0.04133 | 0.093962 | met |
| smallest Rollet K over 0.1 to 10 GHz, high gain | at least 1 | 2.8658 |  | ff_cold_rchigh | 2.8658 | 6.4042 | met |
| smallest Rollet K over 0.1 to 10 GHz, low gain | at least 1 | 8.8886 |  | ff_cold_rchigh | 8.8886 | 21.653 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, high gain | at most 1 | 0.99276 |  | ff_hot_lowvdd_rchigh | 0.99038 | 0.99276 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, low gain | at most 1 | 0.99276 |  | ff_hot_lowvdd_rchigh | 0.99038 | 0.99276 | met |
| largest \|model S21 - transistor S21\| at 2.44 GHz over both gain ranges; the model is fitted from this corner's block runs | at most 0.5 | 0.099893 | dB | tt_rclow | 0.031126 | 0.099893 | met |
| noise figure at 2.44 GHz, high gain, typical | at most 3.5 | 3.4823 | dB | ff_hot_lowvdd_rchigh | 1.9503 | 3.4823 | met (stretch) |
| low-gain input third-order intercept, from the model | at least -10 | -23.613 | dBm | ff_cold_rchigh | -23.613 | -19.383 | missed (stretch) |
| smallest fall of the RF ringing envelope at D1, D2 and D3 over the 300 ns after a current step into RFIN, in all four states of HG and LIN, no tone | at least 20 | 56.267 | dB | ff_cold_rchigh | 56.267 | 56.674 | met |
| model noise figure in high gain less the transistors' from the same noise run, either sign, every locked corner | at most 0.05 | 0.021896 | dB | ff_cold_rchigh | 0.016996 | 0.021896 | met |
| largest S22 from 2.40 to 2.48 GHz, high gain, 50 ohm ports | at most -10 | -8.9364 | dB | ff_cold_rchigh | -16.794 | -8.9364 | missed |
| largest S22 from 2.40 to 2.48 GHz, low gain, 50 ohm ports | at most -10 | -11.176 | dB | tt_rclow | -13.123 | -11.176 | met |
| input third-order intercept per tone in the linear range, LIN and HG high, from the model | at least -10 | -6.8032 | dBm | ff_cold_rchigh | -6.8032 | -3.1556 | met |
| S21 at 2.44 GHz in the linear range, LIN and HG high, 50 ohm ports | at least -3, at most 12 | -0.57472 | dB | tt_rclow | -0.57472 | 8.1912 | met |
| largest S11 from 2.40 to 2.48 GHz in the linear range | at most -8 | -14.095 | dB | ss_cold_rclow | -23.77 | -14.095 | met |
| smallest Rollet K from 0.1 to 10 GHz in the linear range | at least 1.5 | 21.72 |  | ff_cold_rchigh | 21.72 | 50.869 | met |
| smallest Rollet K from 0.1 to 10 GHz in the lowest state, LIN high and HG low | at least 1.5 | 77.785 |  | tt_rclow | 77.785 | 125.44 | met |
| supply power awake in the linear range, reference included | at most 12 | 10.581 | mW | ff_cold_rchigh | 6.6537 | 10.581 | met |
