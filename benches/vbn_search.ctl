* vbn search for 3.0 uA per side, switches closed
.control
set num_threads=1
save all
set lo = 0.25
set hi = 0.65
let k = 0
while k < 16
  let mid = ($lo + $hi)/2
  alter vbn dc = $&mid
  op
  let iside = -i(vdd)/2
  if iside > 3e-6
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  let k = k + 1
end
let vbnset = ($lo + $hi)/2
echo "lna_vbn_v = $&vbnset"
alter vbn dc = $&vbnset
.endc
