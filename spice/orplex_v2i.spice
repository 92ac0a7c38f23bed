.subckt orplex_v2i a b
R1 a b 1k
.ends orplex_v2i
