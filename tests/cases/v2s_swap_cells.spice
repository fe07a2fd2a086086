* Cell library whose pin order is reversed against the alphabet
.subckt swap_nand B A VGND VNB VPB VPWR Y
.ends
.subckt v2s__conb_1 VGND VNB VPB VPWR HI LO
.ends
