* three fingers of one nfet, the middle one drawn the other way round, and a fourth on its own gate
.subckt fingers d g h s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.58 pd=5.16 as=0.29
+ ps=2.58 w=1 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.15
X3 d h s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.15
C0 d s 1.5f
.ends fingers
