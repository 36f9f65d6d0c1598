Stepped source for the frequency measurement
* a sine of the phase integral of f, 9 MHz until ts and then
* 10 MHz less 1 MHz times exp(-(time - ts) / tau)
.param f1=9e6 f2=10e6 ts=1u tau=0.6u
B1 s 0 V = 0.5 + 0.5 * sin(2 * 3.141592653589793 * (time < ts ? f1 * time : f1 * ts + f2 * (time - ts) - (f2 - f1) * tau * (1 - exp(-(time - ts) / tau))))
R1 s 0 1k
.control
set freq_node = s
set freq_vth = 0.5
set freq_settle = SETTLE
save v(s)
tran STEP STOP 0 STEP
.include MEAS
echo "freq_mhz = $&freq_mhz"
echo "freq_step = $&freq_step"
echo "freq_a_mhz = $&freq_a_mhz"
echo "freq_b_mhz = $&freq_b_mhz"
.endc
.end
