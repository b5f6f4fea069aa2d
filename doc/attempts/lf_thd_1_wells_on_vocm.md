# Low-frequency distortion, attempt 1: feedback wells and switch bodies on vocm

The change, in `spice/pga.spice`: the wells of all four feedback pseudo-resistors and their well diodes move from the output to vocm, and so do the bodies of the two shorting switches, whose p-wells carry diode_pw2dn to vdd. The gate node then faces only vocm through its junctions, and vocm carries no signal.

```
XRP1 outn midp vocm pseudo_res
XRP2 midp gp vocm pseudo_res
XRN1 outp midn vocm pseudo_res
XRN2 midn gn vocm pseudo_res
XSWP gp pshort outn vocm sky130_fd_pr__nfet_01v8 w=0.42 l=4 ...
XSWN gn pshort outp vocm sky130_fd_pr__nfet_01v8 w=0.42 l=4 ...
```

Runs on 2026-12-24, each on the PGA alone at 60 dB, driven through 470 kohm and loaded by 2 pF as in the pga bench:

| Run | Figure |
|---|---|
| 30 Hz copy of the pga bench, ff_hot, 23 mV peak in | THD 0.12%, 0.455 V differential peak out |
| the same | lower corner 1.1 mHz, against 4.24 Hz with the wells on the outputs |
| `signoff sim signoff/channel.toml pga --corner tt --at temp=70 --samples 3` | released gate offsets -369 to +372 mV (side p) and -329 to +342 mV (side n), gain 23.7 to 25.1 dB, noise up to 57.8 uVrms |

The distortion is gone, but so is the amplifier's DC feedback. At 70 C the zero-bias junctions on each gate conduct about 2e-12 S, while what is left between the gate and its own output conducts about a thousandth of that, as the lower corner of 1.1 mHz shows. Each gate is then held at vocm, and the amplifier's own offset reaches the outputs multiplied by a thousand. The nominal runs hide it, since they have no offset.
