* Reduced hierarchy for the 1.8 V stress generator tests
.subckt top a b c
x1 a n1 b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsub n1 c sub
.ends top
.subckt sub p q
x2 p q 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
x3 q inner 0 0
+ sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends sub
