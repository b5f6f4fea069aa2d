# Model records

`make records` wrote this page on 2026-12-23. It fits the channel model at each corner with the model bench (`signoff sim signoff/channel.toml model`), then runs the model alone in ngspice.

## Fitted parameters

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_db, dB | 59.51 | 59.51 | 59.51 |
| f_low, Hz | 0.06187 | 0.01668 | 5.167 |
| f_lna, kHz | 110.3 | 105.8 | 110.2 |
| f_pga, kHz | 24.11 | 22.22 | 25.72 |
| vos, uV | 6.525e-05 | -0.2889 | 1.008e-06 |
| en_white, nV/rtHz | 24.6 | 22.56 | 27.98 |
| f_corner, Hz | 1175 | 1314 | 1008 |
| swing, V | 1.029 | 1.173 | 0.7911 |

## Distortion

A 1 kHz tone drives the model's differential input, and the THD takes the second to fifth harmonics over the last 10 ms of a 12 ms transient. The soft limit is a tanh at the PGA's differential output swing, taken from the pga bench. A tanh bends well before its limit, so below about half the swing these figures overstate the distortion of the transistor PGA, which this page does not simulate.

| Input, mVpp | tt output, Vpp | tt THD, % | ss_cold output, Vpp | ss_cold THD, % | ff_hot output, Vpp | ff_hot THD, % |
|---|---|---|---|---|---|---|
| 0.1 | 0.0944 | 0.0175 | 0.0943 | 0.0135 | 0.0943 | 0.0284 |
| 0.2 | 0.188 | 0.0701 | 0.188 | 0.0538 | 0.188 | 0.117 |
| 0.5 | 0.464 | 0.433 | 0.466 | 0.333 | 0.459 | 0.725 |
| 1 | 0.883 | 1.67 | 0.896 | 1.3 | 0.846 | 2.73 |
| 1.5 | 1.23 | 3.54 | 1.27 | 2.78 | 1.13 | 5.58 |
| 2 | 1.49 | 5.82 | 1.56 | 4.65 | 1.32 | 8.84 |
| 3 | 1.81 | 10.9 | 1.96 | 8.98 | 1.5 | 15.3 |
| 5 | 2.02 | 19.9 | 2.26 | 17.4 | 1.57 | 24.8 |

![THD against input amplitude](model_thd.png)

## Noise record

OSDI noise is silent in a transient run, so a seeded record of 262144 samples at 10 us with the fitted white floor and 1/f corner drives the model's input. The table gives the Welch density of the output (16384-sample Hann segments) over the model's `.noise` output density, as a power ratio in each band, and the output noise from 20 Hz to 10 kHz by both.

| Corner | 20 to 100 Hz, dB | 100 to 1000 Hz, dB | 1000 to 10000 Hz, dB | Record, uVrms | .noise, uVrms |
|---|---|---|---|---|---|
| tt | +0.30 | -0.11 | -0.17 | 2945.0 | 2979.1 |
| ss_cold | +0.30 | -0.11 | -0.17 | 2759.2 | 2789.2 |
| ff_hot | +0.30 | -0.11 | -0.17 | 3245.5 | 3286.1 |

![Output noise density at tt, record against .noise](model_noise.png)
