* alpha, extracted
.subckt alpha p q g
C0 p g 1.2e-14
C1 q g 3e-15
.ends
