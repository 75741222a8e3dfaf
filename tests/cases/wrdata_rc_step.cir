wrdata case: RC step
V1 a 0 PWL(0 0 100p 0 110p 0.7)
R1 a b 1k
C1 b 0 100f
.control
tran 5p 500p
wrdata wrdata_rc_step.txt v(a) v(b)
.endc
.end
