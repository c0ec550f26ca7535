* Every word line copies its own global waveform node, which the test drives with a PWL source.
.global wave0 wave1 wave2 wave3 wave4 wave5 wave6 wave7 wave8 wave9 wave10 wave11 wave12 wave13 wave14 wave15

.subckt rowdec A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDH VDDL VSS
ewl0 WL0 VSS wave0 0 1
ewl1 WL1 VSS wave1 0 1
ewl2 WL2 VSS wave2 0 1
ewl3 WL3 VSS wave3 0 1
ewl4 WL4 VSS wave4 0 1
ewl5 WL5 VSS wave5 0 1
ewl6 WL6 VSS wave6 0 1
ewl7 WL7 VSS wave7 0 1
ewl8 WL8 VSS wave8 0 1
ewl9 WL9 VSS wave9 0 1
ewl10 WL10 VSS wave10 0 1
ewl11 WL11 VSS wave11 0 1
ewl12 WL12 VSS wave12 0 1
ewl13 WL13 VSS wave13 0 1
ewl14 WL14 VSS wave14 0 1
ewl15 WL15 VSS wave15 0 1
.ends
