* trim search of the control block, as the logic runs it
.control
set num_threads=1
option itl1=500

* search, MSB first, trial bit kept while cmp is low
let code = 0
let weight = 128
while weight >= 1
  let trial = code + weight
  alterparam code = $&trial
  reset
  op
  if v(cmp) < v(vdd)/2
    let code = trial
  end
  let weight = weight/2
end
echo "control_code = $&code"
.endc
