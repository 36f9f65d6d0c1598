Kit rppd at the size of R1 with 1 V across, at -40, 27 and 125 C
V1 a 0 1
XR1 a 0 0 rppd w=0.5u l={sz_r1_l * 1u} m=1 b=0
.control
foreach point -40 27 125
  set temp = $point
  op
  let r1_ohm = -1 / i(v1)
  echo "r1_ohm = $&r1_ohm"
end
.endc
.end
