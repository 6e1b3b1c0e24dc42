retry runner stand-in
.include circuits/dryref.sp
* prints a stall message at the step limits in {stall}, fails outright at {broken}, and
* otherwise prints the step limit it ran with
vsource a 0 1
rload a 0 1k
.control
set max_step = 10n
tran 1n 100n 0 $max_step
let used = $max_step
let level = v(a)[length(v(a)) - 1]
STALL
echo "used_s = $&used"
echo "level_v = $&level"
.endc
.end
