* beta, extracted
.subckt beta m n g
C0 m g 6e-15
C1 n g 1e-15
.ends
