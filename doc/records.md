# Model records

`make records` wrote this page on 2026-12-23. It fits the channel model at each corner with the model bench (`signoff sim signoff/channel.toml model`), then runs the model alone in ngspice.

## Fitted parameters

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_db, dB | 59.52 | 59.51 | 59.51 |
| f_low, Hz | 0.06192 | 0.0167 | 5.17 |
| f_lna, kHz | 72.26 | 75.9 | 65.99 |
| f_pga, kHz | 30.9 | 28.88 | 32.32 |
| vos, uV | 6.52e-05 | -0.2887 | 1.007e-06 |
| en_white, nV/rtHz | 24.6 | 22.56 | 27.98 |
| f_corner, Hz | 1175 | 1314 | 1008 |
| swing, V | 1.029 | 1.174 | 0.791 |

## Distortion

A 1 kHz tone drives the model's differential input, and the THD takes the second to fifth harmonics over the last 10 ms of a 12 ms transient. The soft limit is a tanh at the PGA's differential output swing, taken from the pga bench. A tanh bends well before its limit, so below about half the swing these figures overstate the distortion of the transistor PGA, which this page does not simulate.

| Input, mVpp | tt output, Vpp | tt THD, % | ss_cold output, Vpp | ss_cold THD, % | ff_hot output, Vpp | ff_hot THD, % |
|---|---|---|---|---|---|---|
| 0.1 | 0.0945 | 0.0176 | 0.0944 | 0.0135 | 0.0944 | 0.0284 |
| 0.2 | 0.189 | 0.0702 | 0.189 | 0.0539 | 0.188 | 0.117 |
| 0.5 | 0.465 | 0.434 | 0.466 | 0.334 | 0.459 | 0.726 |
| 1 | 0.884 | 1.67 | 0.897 | 1.3 | 0.847 | 2.73 |
| 1.5 | 1.23 | 3.54 | 1.27 | 2.79 | 1.13 | 5.59 |
| 2 | 1.49 | 5.83 | 1.57 | 4.66 | 1.32 | 8.85 |
| 3 | 1.81 | 10.9 | 1.96 | 9 | 1.5 | 15.3 |
| 5 | 2.02 | 19.9 | 2.26 | 17.4 | 1.57 | 24.8 |

![THD against input amplitude](model_thd.png)

## Noise record

OSDI noise is silent in a transient run, so a seeded record of 262144 samples at 10 us with the fitted white floor and 1/f corner drives the model's input. The table gives the Welch density of the output (16384-sample Hann segments) over the model's `.noise` output density, as a power ratio in each band, and the output noise from 20 Hz to 10 kHz by both.

| Corner | 20 to 100 Hz, dB | 100 to 1000 Hz, dB | 1000 to 10000 Hz, dB | Record, uVrms | .noise, uVrms |
|---|---|---|---|---|---|
| tt | +0.31 | -0.11 | -0.17 | 2963.8 | 2998.0 |
| ss_cold | +0.31 | -0.11 | -0.17 | 2780.7 | 2811.2 |
| ff_hot | +0.30 | -0.11 | -0.17 | 3261.7 | 3302.0 |

![Output noise density at tt, record against .noise](model_noise.png)
