clinicfront dual power bench: supply power after the control-block search and release
.option num_threads=1
* KLU solves this circuit about twice as fast as the default solver, and this deck runs no noise analysis.
.option klu
.include benches/dual_static.inc
.include benches/search.ctl
.include benches/dual_release.ctl

.control
* the released operating point, which dual_release prints beside the cal state's supply
let power_uw = supply_ua*v(vdd)
echo "power_uw = $&power_uw"
.endc
.end
