.subckt orplex_cp a b
R1 a b 1k
.ends orplex_cp
