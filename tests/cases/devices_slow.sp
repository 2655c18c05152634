Device table check, a run that outlasts its time-out

Vin in 0 sin(0 1 1g)
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1
tran 0.01p 1u
echo "slow = 1"
.endc

.end
