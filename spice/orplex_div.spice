.subckt orplex_div a b
R1 a b 1k
.ends orplex_div
