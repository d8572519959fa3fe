bank switch on resistance

vdd vdd 0 {vdd}
vss vss 0 0

* enables from kit buffers
vhigh high 0 {vdd}
xen high vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xenb vss vss vss vdd vdd enb sky130_fd_sc_hd__buf_2

* one switch unit of cestra_lattice, bodies on the capacitor side
vsig sig 0 0.9
vtest plate sig 1m
xn plate en sig plate sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp plate enb sig plate sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* two squares give the corner's mim area density and edge growth
vsmall small 0 dc 0.9 ac 1
xsmall small vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vlarge large 0 dc 0.9 ac 1
xlarge large vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
set num_threads=1
dc vsig 0.60 1.20 0.01
let ron = 1m / (-i(vtest))
wrdata ron.txt ron
ac lin 1 1meg 1meg
let csmall = imag(i(vsmall)) / (-2 * pi * 1meg)
let clarge = imag(i(vlarge)) / (-2 * pi * 1meg)
wrdata mim.txt csmall clarge
.endc
.end
