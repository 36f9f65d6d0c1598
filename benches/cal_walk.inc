* The code nearest 10.0 MHz at 27 C and 3.3 V, where a chip is trimmed:
* included at the top of the drift and line decks' .control blocks, with
* walk_duty set in the constants plot. The supply is changed with alterparam
* and reset, so that VDD, VDDC and the ring's initial levels all follow it;
* reset also restores the corner's temperature. Gives pick, as code_walk.inc.
alterparam vdd = 3.3
reset
option temp = 27
set label = cal
setplot const
echo "cal temp $temp"
let is_want = vector(32) * 0 + 1
.include $ROOT/benches/trim_sweep.inc
setplot const
let walk_idd = 0
.include $ROOT/benches/code_walk.inc
