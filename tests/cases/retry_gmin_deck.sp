gmin runner stand-in
.include circuits/dryref.sp
* the bistable node of retry_seed_deck.sp: x rests at -1 V or at +1 V, and the kick current
* pushes it to +1 V during the seeding transient only. the deck takes -1 V for an operating point
* that failed, unless its gmin_used is 1e-13 or more
bx 0 x i = 1m*tanh(20*(v(x) - 0.5))
rx x 0 1k
ik 0 x dc 0 pwl(0 0 10n 5m 30n 5m 40n 0)
NODESET
.control
set max_step = 10n
set gmin_used = 1e-15
let conductance = $gmin_used
op
let level = v(x)
if level lt 0 and conductance lt 1e-13
  echo "error: the operating point did not converge"
  quit 1
end
echo "level_v = $&level"
.endc
.end
