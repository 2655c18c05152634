* stand-in core of known capacitors, dummy line 1 % above the match line

* STORAGE NODES
* The bench sets x, xb, y and yb of every cell with .ic, so each cell of the
* stand-in holds those nodes on resistors to VSS.
.subckt line_caps_storage VSS
Rx x VSS 1meg
Rxb xb VSS 1meg
Ry y VSS 1meg
Ryb yb VSS 1meg
.ends line_caps_storage

.subckt tcam_core BL0 BLB0 SL0 SLB0 BL1 BLB1 SL1 SLB1 BL2 BLB2 SL2 SLB2 BL3 BLB3 SL3 SLB3 BL4 BLB4 SL4 SLB4 BL5 BLB5 SL5 SLB5 BL6 BLB6 SL6 SLB6 BL7 BLB7 SL7 SLB7 BL8 BLB8 SL8 SLB8 BL9 BLB9 SL9 SLB9 BL10 BLB10 SL10 SLB10 BL11 BLB11 SL11 SLB11 BL12 BLB12 SL12 SLB12 BL13 BLB13 SL13 SLB13 BL14 BLB14 SL14 SLB14 BL15 BLB15 SL15 SLB15 WLX0 WLY0 ML0 WLX1 WLY1 ML1 WLX2 WLY2 ML2 WLX3 WLY3 ML3 WLX4 WLY4 ML4 WLX5 WLY5 ML5 WLX6 WLY6 ML6 WLX7 WLY7 ML7 WLX8 WLY8 ML8 WLX9 WLY9 ML9 WLX10 WLY10 ML10 WLX11 WLY11 ML11 WLX12 WLY12 ML12 WLX13 WLY13 ML13 WLX14 WLY14 ML14 WLX15 WLY15 ML15 DML VDD VSS
* LINE CAPACITANCES
Csl0 SL0 VSS 10f
Csl0_slb0 SL0 SLB0 2f
Cml0 ML0 VSS 30f
Cdml DML VSS 30.3f

* STORAGE CELLS
Xc0_0 VSS line_caps_storage
Xc0_1 VSS line_caps_storage
Xc0_2 VSS line_caps_storage
Xc0_3 VSS line_caps_storage
Xc0_4 VSS line_caps_storage
Xc0_5 VSS line_caps_storage
Xc0_6 VSS line_caps_storage
Xc0_7 VSS line_caps_storage
Xc0_8 VSS line_caps_storage
Xc0_9 VSS line_caps_storage
Xc0_10 VSS line_caps_storage
Xc0_11 VSS line_caps_storage
Xc0_12 VSS line_caps_storage
Xc0_13 VSS line_caps_storage
Xc0_14 VSS line_caps_storage
Xc0_15 VSS line_caps_storage
Xc1_0 VSS line_caps_storage
Xc1_1 VSS line_caps_storage
Xc1_2 VSS line_caps_storage
Xc1_3 VSS line_caps_storage
Xc1_4 VSS line_caps_storage
Xc1_5 VSS line_caps_storage
Xc1_6 VSS line_caps_storage
Xc1_7 VSS line_caps_storage
Xc1_8 VSS line_caps_storage
Xc1_9 VSS line_caps_storage
Xc1_10 VSS line_caps_storage
Xc1_11 VSS line_caps_storage
Xc1_12 VSS line_caps_storage
Xc1_13 VSS line_caps_storage
Xc1_14 VSS line_caps_storage
Xc1_15 VSS line_caps_storage
Xc2_0 VSS line_caps_storage
Xc2_1 VSS line_caps_storage
Xc2_2 VSS line_caps_storage
Xc2_3 VSS line_caps_storage
Xc2_4 VSS line_caps_storage
Xc2_5 VSS line_caps_storage
Xc2_6 VSS line_caps_storage
Xc2_7 VSS line_caps_storage
Xc2_8 VSS line_caps_storage
Xc2_9 VSS line_caps_storage
Xc2_10 VSS line_caps_storage
Xc2_11 VSS line_caps_storage
Xc2_12 VSS line_caps_storage
Xc2_13 VSS line_caps_storage
Xc2_14 VSS line_caps_storage
Xc2_15 VSS line_caps_storage
Xc3_0 VSS line_caps_storage
Xc3_1 VSS line_caps_storage
Xc3_2 VSS line_caps_storage
Xc3_3 VSS line_caps_storage
Xc3_4 VSS line_caps_storage
Xc3_5 VSS line_caps_storage
Xc3_6 VSS line_caps_storage
Xc3_7 VSS line_caps_storage
Xc3_8 VSS line_caps_storage
Xc3_9 VSS line_caps_storage
Xc3_10 VSS line_caps_storage
Xc3_11 VSS line_caps_storage
Xc3_12 VSS line_caps_storage
Xc3_13 VSS line_caps_storage
Xc3_14 VSS line_caps_storage
Xc3_15 VSS line_caps_storage
Xc4_0 VSS line_caps_storage
Xc4_1 VSS line_caps_storage
Xc4_2 VSS line_caps_storage
Xc4_3 VSS line_caps_storage
Xc4_4 VSS line_caps_storage
Xc4_5 VSS line_caps_storage
Xc4_6 VSS line_caps_storage
Xc4_7 VSS line_caps_storage
Xc4_8 VSS line_caps_storage
Xc4_9 VSS line_caps_storage
Xc4_10 VSS line_caps_storage
Xc4_11 VSS line_caps_storage
Xc4_12 VSS line_caps_storage
Xc4_13 VSS line_caps_storage
Xc4_14 VSS line_caps_storage
Xc4_15 VSS line_caps_storage
Xc5_0 VSS line_caps_storage
Xc5_1 VSS line_caps_storage
Xc5_2 VSS line_caps_storage
Xc5_3 VSS line_caps_storage
Xc5_4 VSS line_caps_storage
Xc5_5 VSS line_caps_storage
Xc5_6 VSS line_caps_storage
Xc5_7 VSS line_caps_storage
Xc5_8 VSS line_caps_storage
Xc5_9 VSS line_caps_storage
Xc5_10 VSS line_caps_storage
Xc5_11 VSS line_caps_storage
Xc5_12 VSS line_caps_storage
Xc5_13 VSS line_caps_storage
Xc5_14 VSS line_caps_storage
Xc5_15 VSS line_caps_storage
Xc6_0 VSS line_caps_storage
Xc6_1 VSS line_caps_storage
Xc6_2 VSS line_caps_storage
Xc6_3 VSS line_caps_storage
Xc6_4 VSS line_caps_storage
Xc6_5 VSS line_caps_storage
Xc6_6 VSS line_caps_storage
Xc6_7 VSS line_caps_storage
Xc6_8 VSS line_caps_storage
Xc6_9 VSS line_caps_storage
Xc6_10 VSS line_caps_storage
Xc6_11 VSS line_caps_storage
Xc6_12 VSS line_caps_storage
Xc6_13 VSS line_caps_storage
Xc6_14 VSS line_caps_storage
Xc6_15 VSS line_caps_storage
Xc7_0 VSS line_caps_storage
Xc7_1 VSS line_caps_storage
Xc7_2 VSS line_caps_storage
Xc7_3 VSS line_caps_storage
Xc7_4 VSS line_caps_storage
Xc7_5 VSS line_caps_storage
Xc7_6 VSS line_caps_storage
Xc7_7 VSS line_caps_storage
Xc7_8 VSS line_caps_storage
Xc7_9 VSS line_caps_storage
Xc7_10 VSS line_caps_storage
Xc7_11 VSS line_caps_storage
Xc7_12 VSS line_caps_storage
Xc7_13 VSS line_caps_storage
Xc7_14 VSS line_caps_storage
Xc7_15 VSS line_caps_storage
Xc8_0 VSS line_caps_storage
Xc8_1 VSS line_caps_storage
Xc8_2 VSS line_caps_storage
Xc8_3 VSS line_caps_storage
Xc8_4 VSS line_caps_storage
Xc8_5 VSS line_caps_storage
Xc8_6 VSS line_caps_storage
Xc8_7 VSS line_caps_storage
Xc8_8 VSS line_caps_storage
Xc8_9 VSS line_caps_storage
Xc8_10 VSS line_caps_storage
Xc8_11 VSS line_caps_storage
Xc8_12 VSS line_caps_storage
Xc8_13 VSS line_caps_storage
Xc8_14 VSS line_caps_storage
Xc8_15 VSS line_caps_storage
Xc9_0 VSS line_caps_storage
Xc9_1 VSS line_caps_storage
Xc9_2 VSS line_caps_storage
Xc9_3 VSS line_caps_storage
Xc9_4 VSS line_caps_storage
Xc9_5 VSS line_caps_storage
Xc9_6 VSS line_caps_storage
Xc9_7 VSS line_caps_storage
Xc9_8 VSS line_caps_storage
Xc9_9 VSS line_caps_storage
Xc9_10 VSS line_caps_storage
Xc9_11 VSS line_caps_storage
Xc9_12 VSS line_caps_storage
Xc9_13 VSS line_caps_storage
Xc9_14 VSS line_caps_storage
Xc9_15 VSS line_caps_storage
Xc10_0 VSS line_caps_storage
Xc10_1 VSS line_caps_storage
Xc10_2 VSS line_caps_storage
Xc10_3 VSS line_caps_storage
Xc10_4 VSS line_caps_storage
Xc10_5 VSS line_caps_storage
Xc10_6 VSS line_caps_storage
Xc10_7 VSS line_caps_storage
Xc10_8 VSS line_caps_storage
Xc10_9 VSS line_caps_storage
Xc10_10 VSS line_caps_storage
Xc10_11 VSS line_caps_storage
Xc10_12 VSS line_caps_storage
Xc10_13 VSS line_caps_storage
Xc10_14 VSS line_caps_storage
Xc10_15 VSS line_caps_storage
Xc11_0 VSS line_caps_storage
Xc11_1 VSS line_caps_storage
Xc11_2 VSS line_caps_storage
Xc11_3 VSS line_caps_storage
Xc11_4 VSS line_caps_storage
Xc11_5 VSS line_caps_storage
Xc11_6 VSS line_caps_storage
Xc11_7 VSS line_caps_storage
Xc11_8 VSS line_caps_storage
Xc11_9 VSS line_caps_storage
Xc11_10 VSS line_caps_storage
Xc11_11 VSS line_caps_storage
Xc11_12 VSS line_caps_storage
Xc11_13 VSS line_caps_storage
Xc11_14 VSS line_caps_storage
Xc11_15 VSS line_caps_storage
Xc12_0 VSS line_caps_storage
Xc12_1 VSS line_caps_storage
Xc12_2 VSS line_caps_storage
Xc12_3 VSS line_caps_storage
Xc12_4 VSS line_caps_storage
Xc12_5 VSS line_caps_storage
Xc12_6 VSS line_caps_storage
Xc12_7 VSS line_caps_storage
Xc12_8 VSS line_caps_storage
Xc12_9 VSS line_caps_storage
Xc12_10 VSS line_caps_storage
Xc12_11 VSS line_caps_storage
Xc12_12 VSS line_caps_storage
Xc12_13 VSS line_caps_storage
Xc12_14 VSS line_caps_storage
Xc12_15 VSS line_caps_storage
Xc13_0 VSS line_caps_storage
Xc13_1 VSS line_caps_storage
Xc13_2 VSS line_caps_storage
Xc13_3 VSS line_caps_storage
Xc13_4 VSS line_caps_storage
Xc13_5 VSS line_caps_storage
Xc13_6 VSS line_caps_storage
Xc13_7 VSS line_caps_storage
Xc13_8 VSS line_caps_storage
Xc13_9 VSS line_caps_storage
Xc13_10 VSS line_caps_storage
Xc13_11 VSS line_caps_storage
Xc13_12 VSS line_caps_storage
Xc13_13 VSS line_caps_storage
Xc13_14 VSS line_caps_storage
Xc13_15 VSS line_caps_storage
Xc14_0 VSS line_caps_storage
Xc14_1 VSS line_caps_storage
Xc14_2 VSS line_caps_storage
Xc14_3 VSS line_caps_storage
Xc14_4 VSS line_caps_storage
Xc14_5 VSS line_caps_storage
Xc14_6 VSS line_caps_storage
Xc14_7 VSS line_caps_storage
Xc14_8 VSS line_caps_storage
Xc14_9 VSS line_caps_storage
Xc14_10 VSS line_caps_storage
Xc14_11 VSS line_caps_storage
Xc14_12 VSS line_caps_storage
Xc14_13 VSS line_caps_storage
Xc14_14 VSS line_caps_storage
Xc14_15 VSS line_caps_storage
Xc15_0 VSS line_caps_storage
Xc15_1 VSS line_caps_storage
Xc15_2 VSS line_caps_storage
Xc15_3 VSS line_caps_storage
Xc15_4 VSS line_caps_storage
Xc15_5 VSS line_caps_storage
Xc15_6 VSS line_caps_storage
Xc15_7 VSS line_caps_storage
Xc15_8 VSS line_caps_storage
Xc15_9 VSS line_caps_storage
Xc15_10 VSS line_caps_storage
Xc15_11 VSS line_caps_storage
Xc15_12 VSS line_caps_storage
Xc15_13 VSS line_caps_storage
Xc15_14 VSS line_caps_storage
Xc15_15 VSS line_caps_storage
.ends tcam_core
.end
