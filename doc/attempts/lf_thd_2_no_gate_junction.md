# Low-frequency distortion, attempt 2: no junction on the gate node

A bound rather than a design: the junction areas on each PGA gate node are set to zero, which no drawing can reach. The gate-side device of the second pseudo-resistor has no source area, and the shorting switch no drain area. Every junction elsewhere is as drawn, with the wells and switch bodies on the output.

```
XP4 k2 b b well sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 as=0 ad=0.348 ps=0 pd=2.98    (gate-side pseudo-resistor only)
XSWP gp pshort outn outn sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0 ps=1.42 pd=0
XSWN gn pshort outp outp sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0 ps=1.42 pd=0
```

Run on 2026-12-24, 30 Hz copy of the pga bench at ff_hot, 60 dB, 23 mV peak in:

| Figure | With the junctions | Without them |
|---|---|---|
| THD at 30 Hz | 8.3% (0.340 V out) | 3.4% (0.436 V out) |
| Lower corner | 4.24 Hz | 0.55 Hz |

The gate's own junctions carry most of the feedback current at 70 C, but even without them the distortion stays above 1%. The device next to the gate still sees the whole swing, because the inner nodes of the pseudo-resistor sit on the output through their own junctions to the well. A smaller diffusion on the gate node would land between the two columns.
