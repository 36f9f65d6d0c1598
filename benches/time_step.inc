* Largest time step of the benches' transients, as a fraction of the period
* that a code's own estimate gives. The frequency benches read at step_div,
* the start-up benches at step_div_start and the convergence row again at
* step_div_fine (doc/ringosc.rst, section Time step). With the default
* reltol of 1e-3 a frequency moved by up to 0.06 % from one step to another,
* so the frequency readings run at 1e-4. The starts, read against a 1 % band,
* keep 1e-3, which costs about a fifth less.
set reltol_read = 1e-4
set reltol_start = 1e-3
option reltol=$reltol_read
setplot const
let step_div = 250
let step_div_start = 250
let step_div_fine = 1000
