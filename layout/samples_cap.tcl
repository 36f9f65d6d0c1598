# MIM capacitor samples: the smallest legal unit, the ring's node
# capacitor and the relaxation oscillator's timing pair

potarc::cap_array -name cap_min -dir $::dir -w 1.14 -l 1.145
potarc::cap_array -name cap_node -dir $::dir -w 5.0 -l 5.0
potarc::cap_array -name cap_1p -dir $::dir -w 6.4 -l 6.4 -rows 4 -columns 4 -groups 2
