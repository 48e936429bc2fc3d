* Block test cell with the suffix, in capitals

.SUBCKT Stage_HV A B
RAB A B 1k
.ENDS Stage_HV
