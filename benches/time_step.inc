* Largest time step of the benches' transients, as a fraction of the period
* that a code's own estimate gives. The frequency benches read at step_div,
* the start-up benches at step_div_start and the convergence row again at
* step_div_fine (doc/ringosc.rst, section Time step).
setplot const
let step_div = 250
let step_div_start = 250
let step_div_fine = 1000
