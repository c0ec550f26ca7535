* Every output repeats its data input sixteen 6 ns slots later, which is what a memory returns to the
* pattern's reading slots. The lines are ideal and matched, so the gain of 2 restores the level.
.subckt rf16x16 A0 A1 A2 A3 EN WE PRE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDH VDDL VSS
ed0 drive0 VSS D0 VSS 2
rs0 drive0 line0 50
tl0 line0 VSS far0 VSS z0=50 td=96n
rl0 far0 VSS 50
eq0 Q0 VSS far0 VSS 1
ed1 drive1 VSS D1 VSS 2
rs1 drive1 line1 50
tl1 line1 VSS far1 VSS z0=50 td=96n
rl1 far1 VSS 50
eq1 Q1 VSS far1 VSS 1
ed2 drive2 VSS D2 VSS 2
rs2 drive2 line2 50
tl2 line2 VSS far2 VSS z0=50 td=96n
rl2 far2 VSS 50
eq2 Q2 VSS far2 VSS 1
ed3 drive3 VSS D3 VSS 2
rs3 drive3 line3 50
tl3 line3 VSS far3 VSS z0=50 td=96n
rl3 far3 VSS 50
eq3 Q3 VSS far3 VSS 1
ed4 drive4 VSS D4 VSS 2
rs4 drive4 line4 50
tl4 line4 VSS far4 VSS z0=50 td=96n
rl4 far4 VSS 50
eq4 Q4 VSS far4 VSS 1
ed5 drive5 VSS D5 VSS 2
rs5 drive5 line5 50
tl5 line5 VSS far5 VSS z0=50 td=96n
rl5 far5 VSS 50
eq5 Q5 VSS far5 VSS 1
ed6 drive6 VSS D6 VSS 2
rs6 drive6 line6 50
tl6 line6 VSS far6 VSS z0=50 td=96n
rl6 far6 VSS 50
eq6 Q6 VSS far6 VSS 1
ed7 drive7 VSS D7 VSS 2
rs7 drive7 line7 50
tl7 line7 VSS far7 VSS z0=50 td=96n
rl7 far7 VSS 50
eq7 Q7 VSS far7 VSS 1
ed8 drive8 VSS D8 VSS 2
rs8 drive8 line8 50
tl8 line8 VSS far8 VSS z0=50 td=96n
rl8 far8 VSS 50
eq8 Q8 VSS far8 VSS 1
ed9 drive9 VSS D9 VSS 2
rs9 drive9 line9 50
tl9 line9 VSS far9 VSS z0=50 td=96n
rl9 far9 VSS 50
eq9 Q9 VSS far9 VSS 1
ed10 drive10 VSS D10 VSS 2
rs10 drive10 line10 50
tl10 line10 VSS far10 VSS z0=50 td=96n
rl10 far10 VSS 50
eq10 Q10 VSS far10 VSS 1
ed11 drive11 VSS D11 VSS 2
rs11 drive11 line11 50
tl11 line11 VSS far11 VSS z0=50 td=96n
rl11 far11 VSS 50
eq11 Q11 VSS far11 VSS 1
ed12 drive12 VSS D12 VSS 2
rs12 drive12 line12 50
tl12 line12 VSS far12 VSS z0=50 td=96n
rl12 far12 VSS 50
eq12 Q12 VSS far12 VSS 1
ed13 drive13 VSS D13 VSS 2
rs13 drive13 line13 50
tl13 line13 VSS far13 VSS z0=50 td=96n
rl13 far13 VSS 50
eq13 Q13 VSS far13 VSS 1
ed14 drive14 VSS D14 VSS 2
rs14 drive14 line14 50
tl14 line14 VSS far14 VSS z0=50 td=96n
rl14 far14 VSS 50
eq14 Q14 VSS far14 VSS 1
ed15 drive15 VSS D15 VSS 2
rs15 drive15 line15 50
tl15 line15 VSS far15 VSS z0=50 td=96n
rl15 far15 VSS 50
eq15 Q15 VSS far15 VSS 1
.ends
