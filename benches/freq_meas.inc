* Frequency over whole periods: included inside a .control block after a tran.
* Set freq_node, freq_vth (V) and freq_settle (s) first. Gives freq_mhz,
* freq_t1 and freq_t2 (the first and last rising crossing after settling),
* freq_a_mhz and freq_b_mhz (the first and second ten periods of the window)
* and freq_step, the largest time step between t1 and t2.
meas tran freq_t1 when v($freq_node)=$freq_vth rise=1 td=$freq_settle
meas tran freq_t11 when v($freq_node)=$freq_vth rise=11 td=$freq_settle
meas tran freq_t2 when v($freq_node)=$freq_vth rise=21 td=$freq_settle
let freq_mhz = 20/(freq_t2 - freq_t1)/1e6
let freq_a_mhz = 10/(freq_t11 - freq_t1)/1e6
let freq_b_mhz = 10/(freq_t2 - freq_t11)/1e6

* largest step inside the window, from the stored time points
let freq_time = time
let freq_count = length(freq_time)
let freq_dt = freq_time[1,freq_count-1] - freq_time[0,freq_count-2]
let freq_in = (freq_time[1,freq_count-1] ge freq_t1) * (freq_time[0,freq_count-2] le freq_t2)
let freq_step = vecmax(freq_dt * freq_in)
