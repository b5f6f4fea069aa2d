* drive of the small-signal benches, channel and dual: static code, cal, short and gain word
.param code=128 calhigh=1 trelease=1 tsettle=2 wsettle=10u tstep=3 dvdd=0

* The released gates hang on up to 1e15 ohm, and Newton solves at 1e-18 S of gmin fail at 0 C, in the cal state too.
* Every junction on a released node sits on its driven end, so 1e-14 S of gmin only parallels the pseudo-resistors
* there: it moves no released gate, and it raises the lower corner where they exceed 1e13 ohm, at 27 C and below.
.option gmin=1e-14
* Every op goes straight to gmin stepping. A direct Newton solve of this circuit rarely converges, and its
* failed attempt cost up to itl1 steps of each op before the fall-back.
.option noopiter

* supply and reference
* A transient bench may step the supply by dvdd at tstep, over 10 us.
Vdd vdd 0 pwl(0 {vdd} {tstep} {vdd} {tstep+10u} {vdd+dvdd})
Vss vss 0 0
* The reference keeps its compliance, as in the transient harness, so stepping cannot push iref past vdd.
Biref vdd irefsense i = {iref}*(1 - exp(-max(v(vdd, irefsense), 0)/0.05))
Virefsense irefsense iref 0

* trim code and cal, set by alterparam during the search
Vd0 d0 0 {vdd*(code-2*floor(code/2))}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vd6 d6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vd7 d7 0 {vdd*floor(code/128)}
* cal and short stay at their level unless a transient bench brings trelease forward
* short rises again from tsettle for wsettle, as the logic drives it for fast settle.
Vcal cal 0 pwl(0 {vdd*calhigh} {trelease} {vdd*calhigh} {trelease+20n} 0)
Vshort short 0 pwl(0 {vdd*calhigh} {trelease} {vdd*calhigh} {trelease+20n} 0 {tsettle} 0 {tsettle+20n} {vdd}
+ {tsettle+wsettle} {vdd} {tsettle+wsettle+20n} 0)

* gain word, the step as a number from 0 (42 dB) to 3 (60 dB)
Vgain0 gain0 0 {vdd*(gain_step-2*floor(gain_step/2))}
Vgain1 gain1 0 {vdd*floor(gain_step/2)}

