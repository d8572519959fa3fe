Resistor and MIM capacitor values at the corner, for the leakage budget

v1 a 0 dc 1 ac 1
xr1 a 0 0 sky130_fd_pr__res_high_po_2p85 l=68.98
v2 b 0 dc 0 ac 1
xc1 b 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
set num_threads=1
op
let rohm = -1/i(v1)
print rohm
ac lin 1 1meg 1meg
let cpf = imag(-i(v2))/(2*3.14159265e6)*1e12
print cpf
.endc
.end
