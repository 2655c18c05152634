* tile whose cells name a subcircuit that is never defined
.subckt tcam_tile BL0 BLB0 SL0 SLB0 BL1 BLB1 SL1 SLB1 WLX0 WLY0 ML0 WLX1 WLY1 ML1 VDD VSS
Xc0_0 BL0 BLB0 SL0 SLB0 WLX0 WLY0 ML0 VDD VSS tcam_nocell
Xc0_1 BL1 BLB1 SL1 SLB1 WLX0 WLY0 ML0 VDD VSS tcam_nocell
Xc1_0 BL0 BLB0 SL0 SLB0 WLX1 WLY1 ML1 VDD VSS tcam_nocell
Xc1_1 BL1 BLB1 SL1 SLB1 WLX1 WLY1 ML1 VDD VSS tcam_nocell
.ends tcam_tile
.end
