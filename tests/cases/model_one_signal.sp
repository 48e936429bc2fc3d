* Model bench case: a deck that writes one signal where two are read

V1 a 0 PWL(0 0 1u 1)
R1 a b 1k
C1 b 0 1p

.control
tran 10n 1u
wrdata model_one_signal.txt v(b)
.endc
.end
