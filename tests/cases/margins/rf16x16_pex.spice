* rf16x16 cut down to its bit lines, in the form of Magic's extraction
.subckt rf16x16 A0 A1 A2 A3 EN WE PRE D0 D1 Q0 Q1 VDDH VDDL VSS
X0 xrow0_xxcell1_q wl0 bl1 VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.25
X1 blb1 wl0 xrow0_xxcell1_qb VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.07035 ps=0.755 w=0.42 l=0.25
X2 bl1 xperiphery_pchb VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.1512 pd=1.56 as=0.1512 ps=1.56 w=0.55 l=0.15
Cw0 bl0 VSS 5.5e-15
Cw1 blb0 VSS 4.9e-15
Cw2 bl0 blb0 1.19e-15
Cw3 bl1 VSS 5.5e-15
Cw4 blb1 VSS 4.9e-15
Cw5 bl1 blb1 1.19e-15
Cw6 bl2 VSS 5.5e-15
Cw7 blb2 VSS 4.9e-15
Cw8 bl2 blb2 1.19e-15
Cw9 bl3 VSS 5.5e-15
Cw10 blb3 VSS 4.9e-15
Cw11 bl3 blb3 1.19e-15
Cw12 bl4 VSS 5.5e-15
Cw13 blb4 VSS 4.9e-15
Cw14 bl4 blb4 1.19e-15
Cw15 bl5 VSS 5.5e-15
Cw16 blb5 VSS 4.9e-15
Cw17 bl5 blb5 1.19e-15
Cw18 bl6 VSS 5.5e-15
Cw19 blb6 VSS 4.9e-15
Cw20 bl6 blb6 1.19e-15
Cw21 bl7 VSS 5.5e-15
Cw22 blb7 VSS 4.9e-15
Cw23 bl7 blb7 1.19e-15
Cw24 bl8 VSS 5.5e-15
Cw25 blb8 VSS 4.9e-15
Cw26 bl8 blb8 1.19e-15
Cw27 bl9 VSS 5.5e-15
Cw28 blb9 VSS 4.9e-15
Cw29 bl9 blb9 1.19e-15
Cw30 bl10 VSS 5.5e-15
Cw31 blb10 VSS 4.9e-15
Cw32 bl10 blb10 1.19e-15
Cw33 bl11 VSS 5.5e-15
Cw34 blb11 VSS 4.9e-15
Cw35 bl11 blb11 1.19e-15
Cw36 bl12 VSS 5.5e-15
Cw37 blb12 VSS 4.9e-15
Cw38 bl12 blb12 1.19e-15
Cw39 bl13 VSS 5.5e-15
Cw40 blb13 VSS 4.9e-15
Cw41 bl13 blb13 1.19e-15
Cw42 bl14 VSS 5.5e-15
Cw43 blb14 VSS 4.9e-15
Cw44 bl14 blb14 1.19e-15
Cw45 bl15 VSS 5.5e-15
Cw46 blb15 VSS 4.9e-15
Cw47 bl15 blb15 1.19e-15
Cw48 VDDH bl1 1.30915e-15
Cw49 bl0 bl1 2.333e-17
Cw50 bl1 bl2 2.333e-17
Cw51 bl1 wl0 1.0833e-16
Cw52 bl1 wl1 1.0329e-16
Cw53 bl1 xperiphery_xcol1_db 6.9986e-16
Cw54 bl1 xrow0_xxcell1_q 5.165e-17
Cw55 VSS blb15
+ 8.5e-16
.ends
