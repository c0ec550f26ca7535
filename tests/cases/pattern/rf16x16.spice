* Every output copies its own global waveform node, which the test drives with a PWL source.
.global qwave0 qwave1 qwave2 qwave3 qwave4 qwave5 qwave6 qwave7 qwave8 qwave9 qwave10 qwave11 qwave12 qwave13 qwave14 qwave15

.subckt rf16x16 A0 A1 A2 A3 EN WE PRE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDH VDDL VSS
eq0 Q0 VSS qwave0 0 1
eq1 Q1 VSS qwave1 0 1
eq2 Q2 VSS qwave2 0 1
eq3 Q3 VSS qwave3 0 1
eq4 Q4 VSS qwave4 0 1
eq5 Q5 VSS qwave5 0 1
eq6 Q6 VSS qwave6 0 1
eq7 Q7 VSS qwave7 0 1
eq8 Q8 VSS qwave8 0 1
eq9 Q9 VSS qwave9 0 1
eq10 Q10 VSS qwave10 0 1
eq11 Q11 VSS qwave11 0 1
eq12 Q12 VSS qwave12 0 1
eq13 Q13 VSS qwave13 0 1
eq14 Q14 VSS qwave14 0 1
eq15 Q15 VSS qwave15 0 1
.ends
