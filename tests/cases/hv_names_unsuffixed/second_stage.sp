* Block test cell without the suffix

.subckt second_stage A B
RAB A B 1k
.ends second_stage
