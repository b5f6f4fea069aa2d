* crosstalk at 1 kHz both ways, released: the idle channel's output referred to its own input,
* over the other channel's input
* alter moves the ac drive without a reset, so the released solve stands.
.control
alter vina acmag=1
alter vinb acmag=0
ac lin 1 1k 1k
let a_gain_1k = mag(v(outpa) - v(outna))
let b_idle_1k = mag(v(outpb) - v(outnb))
set a_gain_1k = "$&a_gain_1k"
set b_idle_1k = "$&b_idle_1k"
alter vina acmag=0
alter vinb acmag=1
ac lin 1 1k 1k
let b_gain_1k = mag(v(outpb) - v(outnb))
let a_idle_1k = mag(v(outpa) - v(outna))
let crosstalk_a_to_b_db = db($b_idle_1k/b_gain_1k)
let crosstalk_b_to_a_db = db(a_idle_1k/$a_gain_1k)
echo "crosstalk_a_to_b_db = $&crosstalk_a_to_b_db"
echo "crosstalk_b_to_a_db = $&crosstalk_b_to_a_db"
.endc
