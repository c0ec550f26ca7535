* column netlist cut off after the precharge, its subcircuit header lost
xmpre1
+ BL PCHB VDDH VDDH 
+ sky130_fd_pr__pfet_01v8
+ w='0.55' l='0.15' nf='1' mult='1' m='1' 
xmpre2
+ BLB PCHB VDDH VDDH 
+ sky130_fd_pr__pfet_01v8
+ w='0.55' l='0.15' nf='1' mult='1' m='1' 
.ENDS
