* ex_pair, extracted by Magic
.subckt ex_pair da db ga gb sa sb vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X1 sa ga da vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X2 sb gb db vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X3 sb gb db vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4 sa ga da vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X5 sa ga da vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X6 sb gb db vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X7 sb gb db vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X8 sa ga da vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X9 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw0 da ga 0.412e-15
Cw1 da vss 1.93e-15
Cw2 db gb 0.398e-15
Cw3 db vss 1.97e-15
Cw4 ga gb 0.0215e-15
Cw5 ga vss 2.61e-15
Cw6 ga sa 0.227e-15
Cw7 gb vss 2.66e-15
Cw8 gb sb 0.231e-15
Cw9 sa vss 3.05e-15
Cw10 sb vss 3.11e-15
Cw11 da sb 0.0132e-15
Cw12 loose vss 0.05e-15
Rfloat0 loose 0 1e15
.ends ex_pair
