.subckt orplex_pfd a b
R1 a b 1k
.ends orplex_pfd
