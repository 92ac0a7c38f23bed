.subckt orplex_lf a b
R1 a b 1k
.ends orplex_lf
