* Model bench case: a deck that runs and writes no data

V1 a 0 1
R1 a 0 1k

.control
op
print v(a)
.endc
.end
