# Low-frequency distortion, attempt 3: the gate-side well on the chain's midpoint

The change, in `spice/pga.spice`: the gate-side pseudo-resistor of each feedback path has its well, and its well diode, on the midpoint between the two pseudo-resistors instead of on the output, so that each half of the chain carries half of the swing across its junctions.

```
XRP2 midp gp midp pseudo_res
XRN2 midn gn midn pseudo_res
XDWP2 vss midp sky130_fd_pr__model__parasitic__diode_pd2nw area=24 perim=20
XDWN2 vss midn sky130_fd_pr__model__parasitic__diode_pd2nw area=24 perim=20
```

Runs on 2026-12-24, on the PGA alone at 60 dB as in the pga bench:

| Run | Figure |
|---|---|
| 30 Hz copy of the pga bench, ff_hot, 23 mV peak in | THD 5.4%, 0.412 V differential peak out |
| `signoff sim signoff/channel.toml pga --corner tt,ss_cold,ff_hot` | released gate offset -9.2 mV at ff_hot, -9.3 mV at tt and ss_cold at 70 C and 1.6 V (row limit 3 mV), and a failed released solve at ss_cold |

The midpoint's well leaks to the substrate, and that current can only flow through the first half of the chain, which moves the midpoint and the gate that hangs on it. Half of the swing still biases a junction forward by over 0.1 V at the peaks, so the distortion falls only by a third.
