Known source for the frequency measurement
* a pulse of period PERIOD with 1 ns edges into a resistor
V1 s 0 pulse(0 1 10n 1n 1n {PERIOD/2-1n} {PERIOD})
R1 s 0 1k
.control
set freq_node = s
set freq_vth = 0.5
set freq_settle = 0.5u
save v(s)
tran STEP STOP 0 STEP
.include MEAS
echo "freq_mhz = $&freq_mhz"
echo "freq_step = $&freq_step"
echo "freq_a_mhz = $&freq_a_mhz"
echo "freq_b_mhz = $&freq_b_mhz"
.endc
.end
