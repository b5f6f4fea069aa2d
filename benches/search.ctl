* trim search of the control block, as the logic runs it
* Each trial sets the code sources by alter, so the circuit is not set up again between trials.
* The trials solve with KLU, about twice as fast here as the default solver. The release's reset brings the
* default back, which the noise analysis needs.
.control
set num_threads=1
option klu

let vddv = @vdd[pwl][1]
let code = 0
let weight = 128
while weight >= 1
  let trial = code + weight
  let place = 1
  foreach source vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
    let level = vddv*(floor(trial/place) - 2*floor(trial/(2*place)))
    alter $source dc = $&level
    let place = 2*place
  end
  op
  if v(cmp) < v(vdd)/2
    let code = trial
  end
  let weight = weight/2
end

* The sources stay at the final code, the cal state that a release solves first, and the code parameter
* carries it through later resets.
let place = 1
foreach source vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
  let level = vddv*(floor(code/place) - 2*floor(code/(2*place)))
  alter $source dc = $&level
  let place = 2*place
end
alterparam code = $&code
echo "control_code = $&code"
.endc
