* typed out by scripts/mknet.py; edit the script, not this file

.subckt slice BL BLB WLRW0 WLRW1 WLRW2 WLRW3 WLRW4 WLRW5 WLRW6 WLRW7 WLRW8 WLRW9 WLRW10 WLRW11 WLRW12 WLRW13 WLRW14 WLRW15 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15 REF REFSET SENSE_EN LOFF BST PRE PREB SAED SBP SBN DOUT VDD VDDA VSS
* BIT LINES, ONE SEGMENT A CELL; ROW 0 SITS NEXT TO THE SENSE AMPLIFIERS
rbl0 BL bl0 2.3
rblb0 BLB blb0 2.3
cbl0 bl0 VSS 0.3f
cblb0 blb0 VSS 0.3f
rbl1 bl0 bl1 2.3
rblb1 blb0 blb1 2.3
cbl1 bl1 VSS 0.3f
cblb1 blb1 VSS 0.3f
rbl2 bl1 bl2 2.3
rblb2 blb1 blb2 2.3
cbl2 bl2 VSS 0.3f
cblb2 blb2 VSS 0.3f
rbl3 bl2 bl3 2.3
rblb3 blb2 blb3 2.3
cbl3 bl3 VSS 0.3f
cblb3 blb3 VSS 0.3f
rbl4 bl3 bl4 2.3
rblb4 blb3 blb4 2.3
cbl4 bl4 VSS 0.3f
cblb4 blb4 VSS 0.3f
rbl5 bl4 bl5 2.3
rblb5 blb4 blb5 2.3
cbl5 bl5 VSS 0.3f
cblb5 blb5 VSS 0.3f
rbl6 bl5 bl6 2.3
rblb6 blb5 blb6 2.3
cbl6 bl6 VSS 0.3f
cblb6 blb6 VSS 0.3f
rbl7 bl6 bl7 2.3
rblb7 blb6 blb7 2.3
cbl7 bl7 VSS 0.3f
cblb7 blb7 VSS 0.3f
rbl8 bl7 bl8 2.3
rblb8 blb7 blb8 2.3
cbl8 bl8 VSS 0.3f
cblb8 blb8 VSS 0.3f
rbl9 bl8 bl9 2.3
rblb9 blb8 blb9 2.3
cbl9 bl9 VSS 0.3f
cblb9 blb9 VSS 0.3f
rbl10 bl9 bl10 2.3
rblb10 blb9 blb10 2.3
cbl10 bl10 VSS 0.3f
cblb10 blb10 VSS 0.3f
rbl11 bl10 bl11 2.3
rblb11 blb10 blb11 2.3
cbl11 bl11 VSS 0.3f
cblb11 blb11 VSS 0.3f
rbl12 bl11 bl12 2.3
rblb12 blb11 blb12 2.3
cbl12 bl12 VSS 0.3f
cblb12 blb12 VSS 0.3f
rbl13 bl12 bl13 2.3
rblb13 blb12 blb13 2.3
cbl13 bl13 VSS 0.3f
cblb13 blb13 VSS 0.3f
rbl14 bl13 bl14 2.3
rblb14 blb13 blb14 2.3
cbl14 bl14 VSS 0.3f
cblb14 blb14 VSS 0.3f
rbl15 bl14 bl15 2.3
rblb15 blb14 blb15 2.3
cbl15 bl15 VSS 0.3f
cblb15 blb15 VSS 0.3f
rbl16 bl15 bl16 2.3
rblb16 blb15 blb16 2.3
cbl16 bl16 VSS 0.3f
cblb16 blb16 VSS 0.3f
* CELLS
xcell0 bl0 blb0 WLRW0 WLW0 VDDA VSS cell4t
xcell1 bl1 blb1 WLRW1 WLW1 VDDA VSS cell4t
xcell2 bl2 blb2 WLRW2 WLW2 VDDA VSS cell4t
xcell3 bl3 blb3 WLRW3 WLW3 VDDA VSS cell4t
xcell4 bl4 blb4 WLRW4 WLW4 VDDA VSS cell4t
xcell5 bl5 blb5 WLRW5 WLW5 VDDA VSS cell4t
xcell6 bl6 blb6 WLRW6 WLW6 VDDA VSS cell4t
xcell7 bl7 blb7 WLRW7 WLW7 VDDA VSS cell4t
xcell8 bl8 blb8 WLRW8 WLW8 VDDA VSS cell4t
xcell9 bl9 blb9 WLRW9 WLW9 VDDA VSS cell4t
xcell10 bl10 blb10 WLRW10 WLW10 VDDA VSS cell4t
xcell11 bl11 blb11 WLRW11 WLW11 VDDA VSS cell4t
xcell12 bl12 blb12 WLRW12 WLW12 VDDA VSS cell4t
xcell13 bl13 blb13 WLRW13 WLW13 VDDA VSS cell4t
xcell14 bl14 blb14 WLRW14 WLW14 VDDA VSS cell4t
xcell15 bl15 blb15 WLRW15 WLW15 VDDA VSS cell4t
* REFERENCE CELL AT THE FAR END
xref bl16 blb16 REF REFSET VDDA VSS refcell
* READ PATH
xbias BL BLB XL XR XL XR SBP SBN SENSE_EN LOFF BST VDDA VSS blbias
xcsa XL XR CSO CSOB PRE PREB VDD VDDA VSS csa
xvsa CSO CSOB SAED DOUT VDD VSS vsa
.ends slice
