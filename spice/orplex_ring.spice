.subckt orplex_ring a b
R1 a b 1k
.ends orplex_ring
