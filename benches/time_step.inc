* Largest time step of the benches' transients, as a fraction of the period
* that a code's own estimate gives. The frequency benches read at step_div,
* the start-up benches at step_div_start and the convergence row again at
* step_div_fine (doc/ringosc.rst, section Time step). With the default
* reltol of 1e-3 a reading moved by up to 0.06 % from one step to another,
* so the transients run at 1e-4.
setplot const
option reltol=1e-4
let step_div = 250
let step_div_start = 250
let step_div_fine = 1000
