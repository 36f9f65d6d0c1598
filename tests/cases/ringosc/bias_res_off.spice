* Stub bias cell with EN low: gates at set distances from their rails
.subckt bias_res VDD VSS EN IOUT
VCN CN VSS {stub_off_cn}
VCP VDD CP {stub_off_cp}
VFD VDD FD {stub_off_fd}
Ileak VDD VSS {stub_off_leak}
.ends
