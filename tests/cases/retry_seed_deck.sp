seeded runner stand-in
.include circuits/dryref.sp
* a bistable node: x rests at -1 V or at +1 V. the kick current pushes it to +1 V during the
* seeding transient only; the deck takes -1 V for an operating point that failed
bx 0 x i = 1m*tanh(20*(v(x) - 0.5))
rx x 0 1k
ik 0 x dc 0 pwl(0 0 10n 5m 30n 5m 40n 0)
NODESET
.control
* read by the runner without -seed only
set max_step = 10n
op
let level = v(x)
if level lt 0
  echo "error: the operating point did not converge"
  quit 1
end
QUIT
echo "level_v = $&level"
.endc
.end
