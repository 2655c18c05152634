* core whose cells name a subcircuit that is never defined
.subckt tcam_core BL0 BLB0 SL0 SLB0 BL1 BLB1 SL1 SLB1 BL2 BLB2 SL2 SLB2 BL3 BLB3 SL3 SLB3 BL4 BLB4 SL4 SLB4 BL5 BLB5 SL5 SLB5 BL6 BLB6 SL6 SLB6 BL7 BLB7 SL7 SLB7 BL8 BLB8 SL8 SLB8 BL9 BLB9 SL9 SLB9 BL10 BLB10 SL10 SLB10 BL11 BLB11 SL11 SLB11 BL12 BLB12 SL12 SLB12 BL13 BLB13 SL13 SLB13 BL14 BLB14 SL14 SLB14 BL15 BLB15 SL15 SLB15 WLX0 WLY0 ML0 WLX1 WLY1 ML1 WLX2 WLY2 ML2 WLX3 WLY3 ML3 WLX4 WLY4 ML4 WLX5 WLY5 ML5 WLX6 WLY6 ML6 WLX7 WLY7 ML7 WLX8 WLY8 ML8 WLX9 WLY9 ML9 WLX10 WLY10 ML10 WLX11 WLY11 ML11 WLX12 WLY12 ML12 WLX13 WLY13 ML13 WLX14 WLY14 ML14 WLX15 WLY15 ML15 DML VDD VSS
Xc0_0 BL0 BLB0 SL0 SLB0 WLX0 WLY0 ML0 VDD VSS tcam_nocell
.ends tcam_core
.end
