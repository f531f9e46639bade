* No array here
.subckt other A B
R0 A B 1
.ends other
