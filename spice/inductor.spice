.subckt lumped_inductor a b l=1n fq=1g

* series loss for q = 10 at fq
L1 a mid {l}
R1 mid b {2*3.141592653589793*fq*l/10}

.ends lumped_inductor
