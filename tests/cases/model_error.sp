* Model bench case: a deck that names a cell it does not have

V1 a 0 1
R1 a b 1k
XU1 a b absent_cell

.control
op
wrdata model_error.txt v(a) v(b)
.endc
.end
