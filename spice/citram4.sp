* typed out by scripts/mknet.py; edit the script, not this file

.subckt citram4 VDD VDDA VSS ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 WL_RW_EN WL_W_EN REF_EN SENSE_EN SAE WRITE_EN REF_PRESET TRIMWL0 TRIMWL1 TRIMWL2 TRIMBL0 TRIMBL1 TRIMBL2 READY
* ROW-DRIVER CURRENT BIAS, ROW DECODER, V_BL GENERATOR, VDD DETECTOR
xwlbias pb VDD VSS wlbias
xrowdec ADDR0 ADDR1 ADDR2 ADDR3 WL_RW_EN WL_W_EN REF_EN READY TRIMWL0 TRIMWL1 TRIMWL2 wlrw_0 wlrw_1 wlrw_2 wlrw_3 wlrw_4 wlrw_5 wlrw_6 wlrw_7 wlrw_8 wlrw_9 wlrw_10 wlrw_11 wlrw_12 wlrw_13 wlrw_14 wlrw_15 wlw_0 wlw_1 wlw_2 wlw_3 wlw_4 wlw_5 wlw_6 wlw_7 wlw_8 wlw_9 wlw_10 wlw_11 wlw_12 wlw_13 wlw_14 wlw_15 ref_ pb VDD VSS rowdec
xvblgen TRIMBL0 TRIMBL1 TRIMBL2 write_en_g vbl_bias VDD VSS vblgen
xvddet VDD VSS REF_PRESET refset_ READY vddet
xwgate WRITE_EN READY write_en_g VDD VSS and2
xsgate SENSE_EN READY sense_en_g VDD VSS and2
* SHARED READ BIAS AND TIMING
xreadbias sense_en_g SAE write_en_g TRIMWL0 TRIMWL1 TRIMWL2 loff bst pre preb saed sbp sbn pb VDD VDDA VSS readbias
* ROW LINES ACROSS THE SLICES
rwlrw0_0 wlrw_0 wlrw0_0 0.38
cwlrw0_0 wlrw0_0 VSS 0.4f
rwlrw0_1 wlrw0_0 wlrw0_1 0.38
cwlrw0_1 wlrw0_1 VSS 0.4f
rwlrw0_2 wlrw0_1 wlrw0_2 0.38
cwlrw0_2 wlrw0_2 VSS 0.4f
rwlrw0_3 wlrw0_2 wlrw0_3 0.38
cwlrw0_3 wlrw0_3 VSS 0.4f
rwlrw0_4 wlrw0_3 wlrw0_4 0.38
cwlrw0_4 wlrw0_4 VSS 0.4f
rwlrw0_5 wlrw0_4 wlrw0_5 0.38
cwlrw0_5 wlrw0_5 VSS 0.4f
rwlrw0_6 wlrw0_5 wlrw0_6 0.38
cwlrw0_6 wlrw0_6 VSS 0.4f
rwlrw0_7 wlrw0_6 wlrw0_7 0.38
cwlrw0_7 wlrw0_7 VSS 0.4f
rwlrw0_8 wlrw0_7 wlrw0_8 0.38
cwlrw0_8 wlrw0_8 VSS 0.4f
rwlrw0_9 wlrw0_8 wlrw0_9 0.38
cwlrw0_9 wlrw0_9 VSS 0.4f
rwlrw0_10 wlrw0_9 wlrw0_10 0.38
cwlrw0_10 wlrw0_10 VSS 0.4f
rwlrw0_11 wlrw0_10 wlrw0_11 0.38
cwlrw0_11 wlrw0_11 VSS 0.4f
rwlrw0_12 wlrw0_11 wlrw0_12 0.38
cwlrw0_12 wlrw0_12 VSS 0.4f
rwlrw0_13 wlrw0_12 wlrw0_13 0.38
cwlrw0_13 wlrw0_13 VSS 0.4f
rwlrw0_14 wlrw0_13 wlrw0_14 0.38
cwlrw0_14 wlrw0_14 VSS 0.4f
rwlrw0_15 wlrw0_14 wlrw0_15 0.38
cwlrw0_15 wlrw0_15 VSS 0.4f
rwlrw1_0 wlrw_1 wlrw1_0 0.38
cwlrw1_0 wlrw1_0 VSS 0.4f
rwlrw1_1 wlrw1_0 wlrw1_1 0.38
cwlrw1_1 wlrw1_1 VSS 0.4f
rwlrw1_2 wlrw1_1 wlrw1_2 0.38
cwlrw1_2 wlrw1_2 VSS 0.4f
rwlrw1_3 wlrw1_2 wlrw1_3 0.38
cwlrw1_3 wlrw1_3 VSS 0.4f
rwlrw1_4 wlrw1_3 wlrw1_4 0.38
cwlrw1_4 wlrw1_4 VSS 0.4f
rwlrw1_5 wlrw1_4 wlrw1_5 0.38
cwlrw1_5 wlrw1_5 VSS 0.4f
rwlrw1_6 wlrw1_5 wlrw1_6 0.38
cwlrw1_6 wlrw1_6 VSS 0.4f
rwlrw1_7 wlrw1_6 wlrw1_7 0.38
cwlrw1_7 wlrw1_7 VSS 0.4f
rwlrw1_8 wlrw1_7 wlrw1_8 0.38
cwlrw1_8 wlrw1_8 VSS 0.4f
rwlrw1_9 wlrw1_8 wlrw1_9 0.38
cwlrw1_9 wlrw1_9 VSS 0.4f
rwlrw1_10 wlrw1_9 wlrw1_10 0.38
cwlrw1_10 wlrw1_10 VSS 0.4f
rwlrw1_11 wlrw1_10 wlrw1_11 0.38
cwlrw1_11 wlrw1_11 VSS 0.4f
rwlrw1_12 wlrw1_11 wlrw1_12 0.38
cwlrw1_12 wlrw1_12 VSS 0.4f
rwlrw1_13 wlrw1_12 wlrw1_13 0.38
cwlrw1_13 wlrw1_13 VSS 0.4f
rwlrw1_14 wlrw1_13 wlrw1_14 0.38
cwlrw1_14 wlrw1_14 VSS 0.4f
rwlrw1_15 wlrw1_14 wlrw1_15 0.38
cwlrw1_15 wlrw1_15 VSS 0.4f
rwlrw2_0 wlrw_2 wlrw2_0 0.38
cwlrw2_0 wlrw2_0 VSS 0.4f
rwlrw2_1 wlrw2_0 wlrw2_1 0.38
cwlrw2_1 wlrw2_1 VSS 0.4f
rwlrw2_2 wlrw2_1 wlrw2_2 0.38
cwlrw2_2 wlrw2_2 VSS 0.4f
rwlrw2_3 wlrw2_2 wlrw2_3 0.38
cwlrw2_3 wlrw2_3 VSS 0.4f
rwlrw2_4 wlrw2_3 wlrw2_4 0.38
cwlrw2_4 wlrw2_4 VSS 0.4f
rwlrw2_5 wlrw2_4 wlrw2_5 0.38
cwlrw2_5 wlrw2_5 VSS 0.4f
rwlrw2_6 wlrw2_5 wlrw2_6 0.38
cwlrw2_6 wlrw2_6 VSS 0.4f
rwlrw2_7 wlrw2_6 wlrw2_7 0.38
cwlrw2_7 wlrw2_7 VSS 0.4f
rwlrw2_8 wlrw2_7 wlrw2_8 0.38
cwlrw2_8 wlrw2_8 VSS 0.4f
rwlrw2_9 wlrw2_8 wlrw2_9 0.38
cwlrw2_9 wlrw2_9 VSS 0.4f
rwlrw2_10 wlrw2_9 wlrw2_10 0.38
cwlrw2_10 wlrw2_10 VSS 0.4f
rwlrw2_11 wlrw2_10 wlrw2_11 0.38
cwlrw2_11 wlrw2_11 VSS 0.4f
rwlrw2_12 wlrw2_11 wlrw2_12 0.38
cwlrw2_12 wlrw2_12 VSS 0.4f
rwlrw2_13 wlrw2_12 wlrw2_13 0.38
cwlrw2_13 wlrw2_13 VSS 0.4f
rwlrw2_14 wlrw2_13 wlrw2_14 0.38
cwlrw2_14 wlrw2_14 VSS 0.4f
rwlrw2_15 wlrw2_14 wlrw2_15 0.38
cwlrw2_15 wlrw2_15 VSS 0.4f
rwlrw3_0 wlrw_3 wlrw3_0 0.38
cwlrw3_0 wlrw3_0 VSS 0.4f
rwlrw3_1 wlrw3_0 wlrw3_1 0.38
cwlrw3_1 wlrw3_1 VSS 0.4f
rwlrw3_2 wlrw3_1 wlrw3_2 0.38
cwlrw3_2 wlrw3_2 VSS 0.4f
rwlrw3_3 wlrw3_2 wlrw3_3 0.38
cwlrw3_3 wlrw3_3 VSS 0.4f
rwlrw3_4 wlrw3_3 wlrw3_4 0.38
cwlrw3_4 wlrw3_4 VSS 0.4f
rwlrw3_5 wlrw3_4 wlrw3_5 0.38
cwlrw3_5 wlrw3_5 VSS 0.4f
rwlrw3_6 wlrw3_5 wlrw3_6 0.38
cwlrw3_6 wlrw3_6 VSS 0.4f
rwlrw3_7 wlrw3_6 wlrw3_7 0.38
cwlrw3_7 wlrw3_7 VSS 0.4f
rwlrw3_8 wlrw3_7 wlrw3_8 0.38
cwlrw3_8 wlrw3_8 VSS 0.4f
rwlrw3_9 wlrw3_8 wlrw3_9 0.38
cwlrw3_9 wlrw3_9 VSS 0.4f
rwlrw3_10 wlrw3_9 wlrw3_10 0.38
cwlrw3_10 wlrw3_10 VSS 0.4f
rwlrw3_11 wlrw3_10 wlrw3_11 0.38
cwlrw3_11 wlrw3_11 VSS 0.4f
rwlrw3_12 wlrw3_11 wlrw3_12 0.38
cwlrw3_12 wlrw3_12 VSS 0.4f
rwlrw3_13 wlrw3_12 wlrw3_13 0.38
cwlrw3_13 wlrw3_13 VSS 0.4f
rwlrw3_14 wlrw3_13 wlrw3_14 0.38
cwlrw3_14 wlrw3_14 VSS 0.4f
rwlrw3_15 wlrw3_14 wlrw3_15 0.38
cwlrw3_15 wlrw3_15 VSS 0.4f
rwlrw4_0 wlrw_4 wlrw4_0 0.38
cwlrw4_0 wlrw4_0 VSS 0.4f
rwlrw4_1 wlrw4_0 wlrw4_1 0.38
cwlrw4_1 wlrw4_1 VSS 0.4f
rwlrw4_2 wlrw4_1 wlrw4_2 0.38
cwlrw4_2 wlrw4_2 VSS 0.4f
rwlrw4_3 wlrw4_2 wlrw4_3 0.38
cwlrw4_3 wlrw4_3 VSS 0.4f
rwlrw4_4 wlrw4_3 wlrw4_4 0.38
cwlrw4_4 wlrw4_4 VSS 0.4f
rwlrw4_5 wlrw4_4 wlrw4_5 0.38
cwlrw4_5 wlrw4_5 VSS 0.4f
rwlrw4_6 wlrw4_5 wlrw4_6 0.38
cwlrw4_6 wlrw4_6 VSS 0.4f
rwlrw4_7 wlrw4_6 wlrw4_7 0.38
cwlrw4_7 wlrw4_7 VSS 0.4f
rwlrw4_8 wlrw4_7 wlrw4_8 0.38
cwlrw4_8 wlrw4_8 VSS 0.4f
rwlrw4_9 wlrw4_8 wlrw4_9 0.38
cwlrw4_9 wlrw4_9 VSS 0.4f
rwlrw4_10 wlrw4_9 wlrw4_10 0.38
cwlrw4_10 wlrw4_10 VSS 0.4f
rwlrw4_11 wlrw4_10 wlrw4_11 0.38
cwlrw4_11 wlrw4_11 VSS 0.4f
rwlrw4_12 wlrw4_11 wlrw4_12 0.38
cwlrw4_12 wlrw4_12 VSS 0.4f
rwlrw4_13 wlrw4_12 wlrw4_13 0.38
cwlrw4_13 wlrw4_13 VSS 0.4f
rwlrw4_14 wlrw4_13 wlrw4_14 0.38
cwlrw4_14 wlrw4_14 VSS 0.4f
rwlrw4_15 wlrw4_14 wlrw4_15 0.38
cwlrw4_15 wlrw4_15 VSS 0.4f
rwlrw5_0 wlrw_5 wlrw5_0 0.38
cwlrw5_0 wlrw5_0 VSS 0.4f
rwlrw5_1 wlrw5_0 wlrw5_1 0.38
cwlrw5_1 wlrw5_1 VSS 0.4f
rwlrw5_2 wlrw5_1 wlrw5_2 0.38
cwlrw5_2 wlrw5_2 VSS 0.4f
rwlrw5_3 wlrw5_2 wlrw5_3 0.38
cwlrw5_3 wlrw5_3 VSS 0.4f
rwlrw5_4 wlrw5_3 wlrw5_4 0.38
cwlrw5_4 wlrw5_4 VSS 0.4f
rwlrw5_5 wlrw5_4 wlrw5_5 0.38
cwlrw5_5 wlrw5_5 VSS 0.4f
rwlrw5_6 wlrw5_5 wlrw5_6 0.38
cwlrw5_6 wlrw5_6 VSS 0.4f
rwlrw5_7 wlrw5_6 wlrw5_7 0.38
cwlrw5_7 wlrw5_7 VSS 0.4f
rwlrw5_8 wlrw5_7 wlrw5_8 0.38
cwlrw5_8 wlrw5_8 VSS 0.4f
rwlrw5_9 wlrw5_8 wlrw5_9 0.38
cwlrw5_9 wlrw5_9 VSS 0.4f
rwlrw5_10 wlrw5_9 wlrw5_10 0.38
cwlrw5_10 wlrw5_10 VSS 0.4f
rwlrw5_11 wlrw5_10 wlrw5_11 0.38
cwlrw5_11 wlrw5_11 VSS 0.4f
rwlrw5_12 wlrw5_11 wlrw5_12 0.38
cwlrw5_12 wlrw5_12 VSS 0.4f
rwlrw5_13 wlrw5_12 wlrw5_13 0.38
cwlrw5_13 wlrw5_13 VSS 0.4f
rwlrw5_14 wlrw5_13 wlrw5_14 0.38
cwlrw5_14 wlrw5_14 VSS 0.4f
rwlrw5_15 wlrw5_14 wlrw5_15 0.38
cwlrw5_15 wlrw5_15 VSS 0.4f
rwlrw6_0 wlrw_6 wlrw6_0 0.38
cwlrw6_0 wlrw6_0 VSS 0.4f
rwlrw6_1 wlrw6_0 wlrw6_1 0.38
cwlrw6_1 wlrw6_1 VSS 0.4f
rwlrw6_2 wlrw6_1 wlrw6_2 0.38
cwlrw6_2 wlrw6_2 VSS 0.4f
rwlrw6_3 wlrw6_2 wlrw6_3 0.38
cwlrw6_3 wlrw6_3 VSS 0.4f
rwlrw6_4 wlrw6_3 wlrw6_4 0.38
cwlrw6_4 wlrw6_4 VSS 0.4f
rwlrw6_5 wlrw6_4 wlrw6_5 0.38
cwlrw6_5 wlrw6_5 VSS 0.4f
rwlrw6_6 wlrw6_5 wlrw6_6 0.38
cwlrw6_6 wlrw6_6 VSS 0.4f
rwlrw6_7 wlrw6_6 wlrw6_7 0.38
cwlrw6_7 wlrw6_7 VSS 0.4f
rwlrw6_8 wlrw6_7 wlrw6_8 0.38
cwlrw6_8 wlrw6_8 VSS 0.4f
rwlrw6_9 wlrw6_8 wlrw6_9 0.38
cwlrw6_9 wlrw6_9 VSS 0.4f
rwlrw6_10 wlrw6_9 wlrw6_10 0.38
cwlrw6_10 wlrw6_10 VSS 0.4f
rwlrw6_11 wlrw6_10 wlrw6_11 0.38
cwlrw6_11 wlrw6_11 VSS 0.4f
rwlrw6_12 wlrw6_11 wlrw6_12 0.38
cwlrw6_12 wlrw6_12 VSS 0.4f
rwlrw6_13 wlrw6_12 wlrw6_13 0.38
cwlrw6_13 wlrw6_13 VSS 0.4f
rwlrw6_14 wlrw6_13 wlrw6_14 0.38
cwlrw6_14 wlrw6_14 VSS 0.4f
rwlrw6_15 wlrw6_14 wlrw6_15 0.38
cwlrw6_15 wlrw6_15 VSS 0.4f
rwlrw7_0 wlrw_7 wlrw7_0 0.38
cwlrw7_0 wlrw7_0 VSS 0.4f
rwlrw7_1 wlrw7_0 wlrw7_1 0.38
cwlrw7_1 wlrw7_1 VSS 0.4f
rwlrw7_2 wlrw7_1 wlrw7_2 0.38
cwlrw7_2 wlrw7_2 VSS 0.4f
rwlrw7_3 wlrw7_2 wlrw7_3 0.38
cwlrw7_3 wlrw7_3 VSS 0.4f
rwlrw7_4 wlrw7_3 wlrw7_4 0.38
cwlrw7_4 wlrw7_4 VSS 0.4f
rwlrw7_5 wlrw7_4 wlrw7_5 0.38
cwlrw7_5 wlrw7_5 VSS 0.4f
rwlrw7_6 wlrw7_5 wlrw7_6 0.38
cwlrw7_6 wlrw7_6 VSS 0.4f
rwlrw7_7 wlrw7_6 wlrw7_7 0.38
cwlrw7_7 wlrw7_7 VSS 0.4f
rwlrw7_8 wlrw7_7 wlrw7_8 0.38
cwlrw7_8 wlrw7_8 VSS 0.4f
rwlrw7_9 wlrw7_8 wlrw7_9 0.38
cwlrw7_9 wlrw7_9 VSS 0.4f
rwlrw7_10 wlrw7_9 wlrw7_10 0.38
cwlrw7_10 wlrw7_10 VSS 0.4f
rwlrw7_11 wlrw7_10 wlrw7_11 0.38
cwlrw7_11 wlrw7_11 VSS 0.4f
rwlrw7_12 wlrw7_11 wlrw7_12 0.38
cwlrw7_12 wlrw7_12 VSS 0.4f
rwlrw7_13 wlrw7_12 wlrw7_13 0.38
cwlrw7_13 wlrw7_13 VSS 0.4f
rwlrw7_14 wlrw7_13 wlrw7_14 0.38
cwlrw7_14 wlrw7_14 VSS 0.4f
rwlrw7_15 wlrw7_14 wlrw7_15 0.38
cwlrw7_15 wlrw7_15 VSS 0.4f
rwlrw8_0 wlrw_8 wlrw8_0 0.38
cwlrw8_0 wlrw8_0 VSS 0.4f
rwlrw8_1 wlrw8_0 wlrw8_1 0.38
cwlrw8_1 wlrw8_1 VSS 0.4f
rwlrw8_2 wlrw8_1 wlrw8_2 0.38
cwlrw8_2 wlrw8_2 VSS 0.4f
rwlrw8_3 wlrw8_2 wlrw8_3 0.38
cwlrw8_3 wlrw8_3 VSS 0.4f
rwlrw8_4 wlrw8_3 wlrw8_4 0.38
cwlrw8_4 wlrw8_4 VSS 0.4f
rwlrw8_5 wlrw8_4 wlrw8_5 0.38
cwlrw8_5 wlrw8_5 VSS 0.4f
rwlrw8_6 wlrw8_5 wlrw8_6 0.38
cwlrw8_6 wlrw8_6 VSS 0.4f
rwlrw8_7 wlrw8_6 wlrw8_7 0.38
cwlrw8_7 wlrw8_7 VSS 0.4f
rwlrw8_8 wlrw8_7 wlrw8_8 0.38
cwlrw8_8 wlrw8_8 VSS 0.4f
rwlrw8_9 wlrw8_8 wlrw8_9 0.38
cwlrw8_9 wlrw8_9 VSS 0.4f
rwlrw8_10 wlrw8_9 wlrw8_10 0.38
cwlrw8_10 wlrw8_10 VSS 0.4f
rwlrw8_11 wlrw8_10 wlrw8_11 0.38
cwlrw8_11 wlrw8_11 VSS 0.4f
rwlrw8_12 wlrw8_11 wlrw8_12 0.38
cwlrw8_12 wlrw8_12 VSS 0.4f
rwlrw8_13 wlrw8_12 wlrw8_13 0.38
cwlrw8_13 wlrw8_13 VSS 0.4f
rwlrw8_14 wlrw8_13 wlrw8_14 0.38
cwlrw8_14 wlrw8_14 VSS 0.4f
rwlrw8_15 wlrw8_14 wlrw8_15 0.38
cwlrw8_15 wlrw8_15 VSS 0.4f
rwlrw9_0 wlrw_9 wlrw9_0 0.38
cwlrw9_0 wlrw9_0 VSS 0.4f
rwlrw9_1 wlrw9_0 wlrw9_1 0.38
cwlrw9_1 wlrw9_1 VSS 0.4f
rwlrw9_2 wlrw9_1 wlrw9_2 0.38
cwlrw9_2 wlrw9_2 VSS 0.4f
rwlrw9_3 wlrw9_2 wlrw9_3 0.38
cwlrw9_3 wlrw9_3 VSS 0.4f
rwlrw9_4 wlrw9_3 wlrw9_4 0.38
cwlrw9_4 wlrw9_4 VSS 0.4f
rwlrw9_5 wlrw9_4 wlrw9_5 0.38
cwlrw9_5 wlrw9_5 VSS 0.4f
rwlrw9_6 wlrw9_5 wlrw9_6 0.38
cwlrw9_6 wlrw9_6 VSS 0.4f
rwlrw9_7 wlrw9_6 wlrw9_7 0.38
cwlrw9_7 wlrw9_7 VSS 0.4f
rwlrw9_8 wlrw9_7 wlrw9_8 0.38
cwlrw9_8 wlrw9_8 VSS 0.4f
rwlrw9_9 wlrw9_8 wlrw9_9 0.38
cwlrw9_9 wlrw9_9 VSS 0.4f
rwlrw9_10 wlrw9_9 wlrw9_10 0.38
cwlrw9_10 wlrw9_10 VSS 0.4f
rwlrw9_11 wlrw9_10 wlrw9_11 0.38
cwlrw9_11 wlrw9_11 VSS 0.4f
rwlrw9_12 wlrw9_11 wlrw9_12 0.38
cwlrw9_12 wlrw9_12 VSS 0.4f
rwlrw9_13 wlrw9_12 wlrw9_13 0.38
cwlrw9_13 wlrw9_13 VSS 0.4f
rwlrw9_14 wlrw9_13 wlrw9_14 0.38
cwlrw9_14 wlrw9_14 VSS 0.4f
rwlrw9_15 wlrw9_14 wlrw9_15 0.38
cwlrw9_15 wlrw9_15 VSS 0.4f
rwlrw10_0 wlrw_10 wlrw10_0 0.38
cwlrw10_0 wlrw10_0 VSS 0.4f
rwlrw10_1 wlrw10_0 wlrw10_1 0.38
cwlrw10_1 wlrw10_1 VSS 0.4f
rwlrw10_2 wlrw10_1 wlrw10_2 0.38
cwlrw10_2 wlrw10_2 VSS 0.4f
rwlrw10_3 wlrw10_2 wlrw10_3 0.38
cwlrw10_3 wlrw10_3 VSS 0.4f
rwlrw10_4 wlrw10_3 wlrw10_4 0.38
cwlrw10_4 wlrw10_4 VSS 0.4f
rwlrw10_5 wlrw10_4 wlrw10_5 0.38
cwlrw10_5 wlrw10_5 VSS 0.4f
rwlrw10_6 wlrw10_5 wlrw10_6 0.38
cwlrw10_6 wlrw10_6 VSS 0.4f
rwlrw10_7 wlrw10_6 wlrw10_7 0.38
cwlrw10_7 wlrw10_7 VSS 0.4f
rwlrw10_8 wlrw10_7 wlrw10_8 0.38
cwlrw10_8 wlrw10_8 VSS 0.4f
rwlrw10_9 wlrw10_8 wlrw10_9 0.38
cwlrw10_9 wlrw10_9 VSS 0.4f
rwlrw10_10 wlrw10_9 wlrw10_10 0.38
cwlrw10_10 wlrw10_10 VSS 0.4f
rwlrw10_11 wlrw10_10 wlrw10_11 0.38
cwlrw10_11 wlrw10_11 VSS 0.4f
rwlrw10_12 wlrw10_11 wlrw10_12 0.38
cwlrw10_12 wlrw10_12 VSS 0.4f
rwlrw10_13 wlrw10_12 wlrw10_13 0.38
cwlrw10_13 wlrw10_13 VSS 0.4f
rwlrw10_14 wlrw10_13 wlrw10_14 0.38
cwlrw10_14 wlrw10_14 VSS 0.4f
rwlrw10_15 wlrw10_14 wlrw10_15 0.38
cwlrw10_15 wlrw10_15 VSS 0.4f
rwlrw11_0 wlrw_11 wlrw11_0 0.38
cwlrw11_0 wlrw11_0 VSS 0.4f
rwlrw11_1 wlrw11_0 wlrw11_1 0.38
cwlrw11_1 wlrw11_1 VSS 0.4f
rwlrw11_2 wlrw11_1 wlrw11_2 0.38
cwlrw11_2 wlrw11_2 VSS 0.4f
rwlrw11_3 wlrw11_2 wlrw11_3 0.38
cwlrw11_3 wlrw11_3 VSS 0.4f
rwlrw11_4 wlrw11_3 wlrw11_4 0.38
cwlrw11_4 wlrw11_4 VSS 0.4f
rwlrw11_5 wlrw11_4 wlrw11_5 0.38
cwlrw11_5 wlrw11_5 VSS 0.4f
rwlrw11_6 wlrw11_5 wlrw11_6 0.38
cwlrw11_6 wlrw11_6 VSS 0.4f
rwlrw11_7 wlrw11_6 wlrw11_7 0.38
cwlrw11_7 wlrw11_7 VSS 0.4f
rwlrw11_8 wlrw11_7 wlrw11_8 0.38
cwlrw11_8 wlrw11_8 VSS 0.4f
rwlrw11_9 wlrw11_8 wlrw11_9 0.38
cwlrw11_9 wlrw11_9 VSS 0.4f
rwlrw11_10 wlrw11_9 wlrw11_10 0.38
cwlrw11_10 wlrw11_10 VSS 0.4f
rwlrw11_11 wlrw11_10 wlrw11_11 0.38
cwlrw11_11 wlrw11_11 VSS 0.4f
rwlrw11_12 wlrw11_11 wlrw11_12 0.38
cwlrw11_12 wlrw11_12 VSS 0.4f
rwlrw11_13 wlrw11_12 wlrw11_13 0.38
cwlrw11_13 wlrw11_13 VSS 0.4f
rwlrw11_14 wlrw11_13 wlrw11_14 0.38
cwlrw11_14 wlrw11_14 VSS 0.4f
rwlrw11_15 wlrw11_14 wlrw11_15 0.38
cwlrw11_15 wlrw11_15 VSS 0.4f
rwlrw12_0 wlrw_12 wlrw12_0 0.38
cwlrw12_0 wlrw12_0 VSS 0.4f
rwlrw12_1 wlrw12_0 wlrw12_1 0.38
cwlrw12_1 wlrw12_1 VSS 0.4f
rwlrw12_2 wlrw12_1 wlrw12_2 0.38
cwlrw12_2 wlrw12_2 VSS 0.4f
rwlrw12_3 wlrw12_2 wlrw12_3 0.38
cwlrw12_3 wlrw12_3 VSS 0.4f
rwlrw12_4 wlrw12_3 wlrw12_4 0.38
cwlrw12_4 wlrw12_4 VSS 0.4f
rwlrw12_5 wlrw12_4 wlrw12_5 0.38
cwlrw12_5 wlrw12_5 VSS 0.4f
rwlrw12_6 wlrw12_5 wlrw12_6 0.38
cwlrw12_6 wlrw12_6 VSS 0.4f
rwlrw12_7 wlrw12_6 wlrw12_7 0.38
cwlrw12_7 wlrw12_7 VSS 0.4f
rwlrw12_8 wlrw12_7 wlrw12_8 0.38
cwlrw12_8 wlrw12_8 VSS 0.4f
rwlrw12_9 wlrw12_8 wlrw12_9 0.38
cwlrw12_9 wlrw12_9 VSS 0.4f
rwlrw12_10 wlrw12_9 wlrw12_10 0.38
cwlrw12_10 wlrw12_10 VSS 0.4f
rwlrw12_11 wlrw12_10 wlrw12_11 0.38
cwlrw12_11 wlrw12_11 VSS 0.4f
rwlrw12_12 wlrw12_11 wlrw12_12 0.38
cwlrw12_12 wlrw12_12 VSS 0.4f
rwlrw12_13 wlrw12_12 wlrw12_13 0.38
cwlrw12_13 wlrw12_13 VSS 0.4f
rwlrw12_14 wlrw12_13 wlrw12_14 0.38
cwlrw12_14 wlrw12_14 VSS 0.4f
rwlrw12_15 wlrw12_14 wlrw12_15 0.38
cwlrw12_15 wlrw12_15 VSS 0.4f
rwlrw13_0 wlrw_13 wlrw13_0 0.38
cwlrw13_0 wlrw13_0 VSS 0.4f
rwlrw13_1 wlrw13_0 wlrw13_1 0.38
cwlrw13_1 wlrw13_1 VSS 0.4f
rwlrw13_2 wlrw13_1 wlrw13_2 0.38
cwlrw13_2 wlrw13_2 VSS 0.4f
rwlrw13_3 wlrw13_2 wlrw13_3 0.38
cwlrw13_3 wlrw13_3 VSS 0.4f
rwlrw13_4 wlrw13_3 wlrw13_4 0.38
cwlrw13_4 wlrw13_4 VSS 0.4f
rwlrw13_5 wlrw13_4 wlrw13_5 0.38
cwlrw13_5 wlrw13_5 VSS 0.4f
rwlrw13_6 wlrw13_5 wlrw13_6 0.38
cwlrw13_6 wlrw13_6 VSS 0.4f
rwlrw13_7 wlrw13_6 wlrw13_7 0.38
cwlrw13_7 wlrw13_7 VSS 0.4f
rwlrw13_8 wlrw13_7 wlrw13_8 0.38
cwlrw13_8 wlrw13_8 VSS 0.4f
rwlrw13_9 wlrw13_8 wlrw13_9 0.38
cwlrw13_9 wlrw13_9 VSS 0.4f
rwlrw13_10 wlrw13_9 wlrw13_10 0.38
cwlrw13_10 wlrw13_10 VSS 0.4f
rwlrw13_11 wlrw13_10 wlrw13_11 0.38
cwlrw13_11 wlrw13_11 VSS 0.4f
rwlrw13_12 wlrw13_11 wlrw13_12 0.38
cwlrw13_12 wlrw13_12 VSS 0.4f
rwlrw13_13 wlrw13_12 wlrw13_13 0.38
cwlrw13_13 wlrw13_13 VSS 0.4f
rwlrw13_14 wlrw13_13 wlrw13_14 0.38
cwlrw13_14 wlrw13_14 VSS 0.4f
rwlrw13_15 wlrw13_14 wlrw13_15 0.38
cwlrw13_15 wlrw13_15 VSS 0.4f
rwlrw14_0 wlrw_14 wlrw14_0 0.38
cwlrw14_0 wlrw14_0 VSS 0.4f
rwlrw14_1 wlrw14_0 wlrw14_1 0.38
cwlrw14_1 wlrw14_1 VSS 0.4f
rwlrw14_2 wlrw14_1 wlrw14_2 0.38
cwlrw14_2 wlrw14_2 VSS 0.4f
rwlrw14_3 wlrw14_2 wlrw14_3 0.38
cwlrw14_3 wlrw14_3 VSS 0.4f
rwlrw14_4 wlrw14_3 wlrw14_4 0.38
cwlrw14_4 wlrw14_4 VSS 0.4f
rwlrw14_5 wlrw14_4 wlrw14_5 0.38
cwlrw14_5 wlrw14_5 VSS 0.4f
rwlrw14_6 wlrw14_5 wlrw14_6 0.38
cwlrw14_6 wlrw14_6 VSS 0.4f
rwlrw14_7 wlrw14_6 wlrw14_7 0.38
cwlrw14_7 wlrw14_7 VSS 0.4f
rwlrw14_8 wlrw14_7 wlrw14_8 0.38
cwlrw14_8 wlrw14_8 VSS 0.4f
rwlrw14_9 wlrw14_8 wlrw14_9 0.38
cwlrw14_9 wlrw14_9 VSS 0.4f
rwlrw14_10 wlrw14_9 wlrw14_10 0.38
cwlrw14_10 wlrw14_10 VSS 0.4f
rwlrw14_11 wlrw14_10 wlrw14_11 0.38
cwlrw14_11 wlrw14_11 VSS 0.4f
rwlrw14_12 wlrw14_11 wlrw14_12 0.38
cwlrw14_12 wlrw14_12 VSS 0.4f
rwlrw14_13 wlrw14_12 wlrw14_13 0.38
cwlrw14_13 wlrw14_13 VSS 0.4f
rwlrw14_14 wlrw14_13 wlrw14_14 0.38
cwlrw14_14 wlrw14_14 VSS 0.4f
rwlrw14_15 wlrw14_14 wlrw14_15 0.38
cwlrw14_15 wlrw14_15 VSS 0.4f
rwlrw15_0 wlrw_15 wlrw15_0 0.38
cwlrw15_0 wlrw15_0 VSS 0.4f
rwlrw15_1 wlrw15_0 wlrw15_1 0.38
cwlrw15_1 wlrw15_1 VSS 0.4f
rwlrw15_2 wlrw15_1 wlrw15_2 0.38
cwlrw15_2 wlrw15_2 VSS 0.4f
rwlrw15_3 wlrw15_2 wlrw15_3 0.38
cwlrw15_3 wlrw15_3 VSS 0.4f
rwlrw15_4 wlrw15_3 wlrw15_4 0.38
cwlrw15_4 wlrw15_4 VSS 0.4f
rwlrw15_5 wlrw15_4 wlrw15_5 0.38
cwlrw15_5 wlrw15_5 VSS 0.4f
rwlrw15_6 wlrw15_5 wlrw15_6 0.38
cwlrw15_6 wlrw15_6 VSS 0.4f
rwlrw15_7 wlrw15_6 wlrw15_7 0.38
cwlrw15_7 wlrw15_7 VSS 0.4f
rwlrw15_8 wlrw15_7 wlrw15_8 0.38
cwlrw15_8 wlrw15_8 VSS 0.4f
rwlrw15_9 wlrw15_8 wlrw15_9 0.38
cwlrw15_9 wlrw15_9 VSS 0.4f
rwlrw15_10 wlrw15_9 wlrw15_10 0.38
cwlrw15_10 wlrw15_10 VSS 0.4f
rwlrw15_11 wlrw15_10 wlrw15_11 0.38
cwlrw15_11 wlrw15_11 VSS 0.4f
rwlrw15_12 wlrw15_11 wlrw15_12 0.38
cwlrw15_12 wlrw15_12 VSS 0.4f
rwlrw15_13 wlrw15_12 wlrw15_13 0.38
cwlrw15_13 wlrw15_13 VSS 0.4f
rwlrw15_14 wlrw15_13 wlrw15_14 0.38
cwlrw15_14 wlrw15_14 VSS 0.4f
rwlrw15_15 wlrw15_14 wlrw15_15 0.38
cwlrw15_15 wlrw15_15 VSS 0.4f
rwlw0_0 wlw_0 wlw0_0 0.38
cwlw0_0 wlw0_0 VSS 0.4f
rwlw0_1 wlw0_0 wlw0_1 0.38
cwlw0_1 wlw0_1 VSS 0.4f
rwlw0_2 wlw0_1 wlw0_2 0.38
cwlw0_2 wlw0_2 VSS 0.4f
rwlw0_3 wlw0_2 wlw0_3 0.38
cwlw0_3 wlw0_3 VSS 0.4f
rwlw0_4 wlw0_3 wlw0_4 0.38
cwlw0_4 wlw0_4 VSS 0.4f
rwlw0_5 wlw0_4 wlw0_5 0.38
cwlw0_5 wlw0_5 VSS 0.4f
rwlw0_6 wlw0_5 wlw0_6 0.38
cwlw0_6 wlw0_6 VSS 0.4f
rwlw0_7 wlw0_6 wlw0_7 0.38
cwlw0_7 wlw0_7 VSS 0.4f
rwlw0_8 wlw0_7 wlw0_8 0.38
cwlw0_8 wlw0_8 VSS 0.4f
rwlw0_9 wlw0_8 wlw0_9 0.38
cwlw0_9 wlw0_9 VSS 0.4f
rwlw0_10 wlw0_9 wlw0_10 0.38
cwlw0_10 wlw0_10 VSS 0.4f
rwlw0_11 wlw0_10 wlw0_11 0.38
cwlw0_11 wlw0_11 VSS 0.4f
rwlw0_12 wlw0_11 wlw0_12 0.38
cwlw0_12 wlw0_12 VSS 0.4f
rwlw0_13 wlw0_12 wlw0_13 0.38
cwlw0_13 wlw0_13 VSS 0.4f
rwlw0_14 wlw0_13 wlw0_14 0.38
cwlw0_14 wlw0_14 VSS 0.4f
rwlw0_15 wlw0_14 wlw0_15 0.38
cwlw0_15 wlw0_15 VSS 0.4f
rwlw1_0 wlw_1 wlw1_0 0.38
cwlw1_0 wlw1_0 VSS 0.4f
rwlw1_1 wlw1_0 wlw1_1 0.38
cwlw1_1 wlw1_1 VSS 0.4f
rwlw1_2 wlw1_1 wlw1_2 0.38
cwlw1_2 wlw1_2 VSS 0.4f
rwlw1_3 wlw1_2 wlw1_3 0.38
cwlw1_3 wlw1_3 VSS 0.4f
rwlw1_4 wlw1_3 wlw1_4 0.38
cwlw1_4 wlw1_4 VSS 0.4f
rwlw1_5 wlw1_4 wlw1_5 0.38
cwlw1_5 wlw1_5 VSS 0.4f
rwlw1_6 wlw1_5 wlw1_6 0.38
cwlw1_6 wlw1_6 VSS 0.4f
rwlw1_7 wlw1_6 wlw1_7 0.38
cwlw1_7 wlw1_7 VSS 0.4f
rwlw1_8 wlw1_7 wlw1_8 0.38
cwlw1_8 wlw1_8 VSS 0.4f
rwlw1_9 wlw1_8 wlw1_9 0.38
cwlw1_9 wlw1_9 VSS 0.4f
rwlw1_10 wlw1_9 wlw1_10 0.38
cwlw1_10 wlw1_10 VSS 0.4f
rwlw1_11 wlw1_10 wlw1_11 0.38
cwlw1_11 wlw1_11 VSS 0.4f
rwlw1_12 wlw1_11 wlw1_12 0.38
cwlw1_12 wlw1_12 VSS 0.4f
rwlw1_13 wlw1_12 wlw1_13 0.38
cwlw1_13 wlw1_13 VSS 0.4f
rwlw1_14 wlw1_13 wlw1_14 0.38
cwlw1_14 wlw1_14 VSS 0.4f
rwlw1_15 wlw1_14 wlw1_15 0.38
cwlw1_15 wlw1_15 VSS 0.4f
rwlw2_0 wlw_2 wlw2_0 0.38
cwlw2_0 wlw2_0 VSS 0.4f
rwlw2_1 wlw2_0 wlw2_1 0.38
cwlw2_1 wlw2_1 VSS 0.4f
rwlw2_2 wlw2_1 wlw2_2 0.38
cwlw2_2 wlw2_2 VSS 0.4f
rwlw2_3 wlw2_2 wlw2_3 0.38
cwlw2_3 wlw2_3 VSS 0.4f
rwlw2_4 wlw2_3 wlw2_4 0.38
cwlw2_4 wlw2_4 VSS 0.4f
rwlw2_5 wlw2_4 wlw2_5 0.38
cwlw2_5 wlw2_5 VSS 0.4f
rwlw2_6 wlw2_5 wlw2_6 0.38
cwlw2_6 wlw2_6 VSS 0.4f
rwlw2_7 wlw2_6 wlw2_7 0.38
cwlw2_7 wlw2_7 VSS 0.4f
rwlw2_8 wlw2_7 wlw2_8 0.38
cwlw2_8 wlw2_8 VSS 0.4f
rwlw2_9 wlw2_8 wlw2_9 0.38
cwlw2_9 wlw2_9 VSS 0.4f
rwlw2_10 wlw2_9 wlw2_10 0.38
cwlw2_10 wlw2_10 VSS 0.4f
rwlw2_11 wlw2_10 wlw2_11 0.38
cwlw2_11 wlw2_11 VSS 0.4f
rwlw2_12 wlw2_11 wlw2_12 0.38
cwlw2_12 wlw2_12 VSS 0.4f
rwlw2_13 wlw2_12 wlw2_13 0.38
cwlw2_13 wlw2_13 VSS 0.4f
rwlw2_14 wlw2_13 wlw2_14 0.38
cwlw2_14 wlw2_14 VSS 0.4f
rwlw2_15 wlw2_14 wlw2_15 0.38
cwlw2_15 wlw2_15 VSS 0.4f
rwlw3_0 wlw_3 wlw3_0 0.38
cwlw3_0 wlw3_0 VSS 0.4f
rwlw3_1 wlw3_0 wlw3_1 0.38
cwlw3_1 wlw3_1 VSS 0.4f
rwlw3_2 wlw3_1 wlw3_2 0.38
cwlw3_2 wlw3_2 VSS 0.4f
rwlw3_3 wlw3_2 wlw3_3 0.38
cwlw3_3 wlw3_3 VSS 0.4f
rwlw3_4 wlw3_3 wlw3_4 0.38
cwlw3_4 wlw3_4 VSS 0.4f
rwlw3_5 wlw3_4 wlw3_5 0.38
cwlw3_5 wlw3_5 VSS 0.4f
rwlw3_6 wlw3_5 wlw3_6 0.38
cwlw3_6 wlw3_6 VSS 0.4f
rwlw3_7 wlw3_6 wlw3_7 0.38
cwlw3_7 wlw3_7 VSS 0.4f
rwlw3_8 wlw3_7 wlw3_8 0.38
cwlw3_8 wlw3_8 VSS 0.4f
rwlw3_9 wlw3_8 wlw3_9 0.38
cwlw3_9 wlw3_9 VSS 0.4f
rwlw3_10 wlw3_9 wlw3_10 0.38
cwlw3_10 wlw3_10 VSS 0.4f
rwlw3_11 wlw3_10 wlw3_11 0.38
cwlw3_11 wlw3_11 VSS 0.4f
rwlw3_12 wlw3_11 wlw3_12 0.38
cwlw3_12 wlw3_12 VSS 0.4f
rwlw3_13 wlw3_12 wlw3_13 0.38
cwlw3_13 wlw3_13 VSS 0.4f
rwlw3_14 wlw3_13 wlw3_14 0.38
cwlw3_14 wlw3_14 VSS 0.4f
rwlw3_15 wlw3_14 wlw3_15 0.38
cwlw3_15 wlw3_15 VSS 0.4f
rwlw4_0 wlw_4 wlw4_0 0.38
cwlw4_0 wlw4_0 VSS 0.4f
rwlw4_1 wlw4_0 wlw4_1 0.38
cwlw4_1 wlw4_1 VSS 0.4f
rwlw4_2 wlw4_1 wlw4_2 0.38
cwlw4_2 wlw4_2 VSS 0.4f
rwlw4_3 wlw4_2 wlw4_3 0.38
cwlw4_3 wlw4_3 VSS 0.4f
rwlw4_4 wlw4_3 wlw4_4 0.38
cwlw4_4 wlw4_4 VSS 0.4f
rwlw4_5 wlw4_4 wlw4_5 0.38
cwlw4_5 wlw4_5 VSS 0.4f
rwlw4_6 wlw4_5 wlw4_6 0.38
cwlw4_6 wlw4_6 VSS 0.4f
rwlw4_7 wlw4_6 wlw4_7 0.38
cwlw4_7 wlw4_7 VSS 0.4f
rwlw4_8 wlw4_7 wlw4_8 0.38
cwlw4_8 wlw4_8 VSS 0.4f
rwlw4_9 wlw4_8 wlw4_9 0.38
cwlw4_9 wlw4_9 VSS 0.4f
rwlw4_10 wlw4_9 wlw4_10 0.38
cwlw4_10 wlw4_10 VSS 0.4f
rwlw4_11 wlw4_10 wlw4_11 0.38
cwlw4_11 wlw4_11 VSS 0.4f
rwlw4_12 wlw4_11 wlw4_12 0.38
cwlw4_12 wlw4_12 VSS 0.4f
rwlw4_13 wlw4_12 wlw4_13 0.38
cwlw4_13 wlw4_13 VSS 0.4f
rwlw4_14 wlw4_13 wlw4_14 0.38
cwlw4_14 wlw4_14 VSS 0.4f
rwlw4_15 wlw4_14 wlw4_15 0.38
cwlw4_15 wlw4_15 VSS 0.4f
rwlw5_0 wlw_5 wlw5_0 0.38
cwlw5_0 wlw5_0 VSS 0.4f
rwlw5_1 wlw5_0 wlw5_1 0.38
cwlw5_1 wlw5_1 VSS 0.4f
rwlw5_2 wlw5_1 wlw5_2 0.38
cwlw5_2 wlw5_2 VSS 0.4f
rwlw5_3 wlw5_2 wlw5_3 0.38
cwlw5_3 wlw5_3 VSS 0.4f
rwlw5_4 wlw5_3 wlw5_4 0.38
cwlw5_4 wlw5_4 VSS 0.4f
rwlw5_5 wlw5_4 wlw5_5 0.38
cwlw5_5 wlw5_5 VSS 0.4f
rwlw5_6 wlw5_5 wlw5_6 0.38
cwlw5_6 wlw5_6 VSS 0.4f
rwlw5_7 wlw5_6 wlw5_7 0.38
cwlw5_7 wlw5_7 VSS 0.4f
rwlw5_8 wlw5_7 wlw5_8 0.38
cwlw5_8 wlw5_8 VSS 0.4f
rwlw5_9 wlw5_8 wlw5_9 0.38
cwlw5_9 wlw5_9 VSS 0.4f
rwlw5_10 wlw5_9 wlw5_10 0.38
cwlw5_10 wlw5_10 VSS 0.4f
rwlw5_11 wlw5_10 wlw5_11 0.38
cwlw5_11 wlw5_11 VSS 0.4f
rwlw5_12 wlw5_11 wlw5_12 0.38
cwlw5_12 wlw5_12 VSS 0.4f
rwlw5_13 wlw5_12 wlw5_13 0.38
cwlw5_13 wlw5_13 VSS 0.4f
rwlw5_14 wlw5_13 wlw5_14 0.38
cwlw5_14 wlw5_14 VSS 0.4f
rwlw5_15 wlw5_14 wlw5_15 0.38
cwlw5_15 wlw5_15 VSS 0.4f
rwlw6_0 wlw_6 wlw6_0 0.38
cwlw6_0 wlw6_0 VSS 0.4f
rwlw6_1 wlw6_0 wlw6_1 0.38
cwlw6_1 wlw6_1 VSS 0.4f
rwlw6_2 wlw6_1 wlw6_2 0.38
cwlw6_2 wlw6_2 VSS 0.4f
rwlw6_3 wlw6_2 wlw6_3 0.38
cwlw6_3 wlw6_3 VSS 0.4f
rwlw6_4 wlw6_3 wlw6_4 0.38
cwlw6_4 wlw6_4 VSS 0.4f
rwlw6_5 wlw6_4 wlw6_5 0.38
cwlw6_5 wlw6_5 VSS 0.4f
rwlw6_6 wlw6_5 wlw6_6 0.38
cwlw6_6 wlw6_6 VSS 0.4f
rwlw6_7 wlw6_6 wlw6_7 0.38
cwlw6_7 wlw6_7 VSS 0.4f
rwlw6_8 wlw6_7 wlw6_8 0.38
cwlw6_8 wlw6_8 VSS 0.4f
rwlw6_9 wlw6_8 wlw6_9 0.38
cwlw6_9 wlw6_9 VSS 0.4f
rwlw6_10 wlw6_9 wlw6_10 0.38
cwlw6_10 wlw6_10 VSS 0.4f
rwlw6_11 wlw6_10 wlw6_11 0.38
cwlw6_11 wlw6_11 VSS 0.4f
rwlw6_12 wlw6_11 wlw6_12 0.38
cwlw6_12 wlw6_12 VSS 0.4f
rwlw6_13 wlw6_12 wlw6_13 0.38
cwlw6_13 wlw6_13 VSS 0.4f
rwlw6_14 wlw6_13 wlw6_14 0.38
cwlw6_14 wlw6_14 VSS 0.4f
rwlw6_15 wlw6_14 wlw6_15 0.38
cwlw6_15 wlw6_15 VSS 0.4f
rwlw7_0 wlw_7 wlw7_0 0.38
cwlw7_0 wlw7_0 VSS 0.4f
rwlw7_1 wlw7_0 wlw7_1 0.38
cwlw7_1 wlw7_1 VSS 0.4f
rwlw7_2 wlw7_1 wlw7_2 0.38
cwlw7_2 wlw7_2 VSS 0.4f
rwlw7_3 wlw7_2 wlw7_3 0.38
cwlw7_3 wlw7_3 VSS 0.4f
rwlw7_4 wlw7_3 wlw7_4 0.38
cwlw7_4 wlw7_4 VSS 0.4f
rwlw7_5 wlw7_4 wlw7_5 0.38
cwlw7_5 wlw7_5 VSS 0.4f
rwlw7_6 wlw7_5 wlw7_6 0.38
cwlw7_6 wlw7_6 VSS 0.4f
rwlw7_7 wlw7_6 wlw7_7 0.38
cwlw7_7 wlw7_7 VSS 0.4f
rwlw7_8 wlw7_7 wlw7_8 0.38
cwlw7_8 wlw7_8 VSS 0.4f
rwlw7_9 wlw7_8 wlw7_9 0.38
cwlw7_9 wlw7_9 VSS 0.4f
rwlw7_10 wlw7_9 wlw7_10 0.38
cwlw7_10 wlw7_10 VSS 0.4f
rwlw7_11 wlw7_10 wlw7_11 0.38
cwlw7_11 wlw7_11 VSS 0.4f
rwlw7_12 wlw7_11 wlw7_12 0.38
cwlw7_12 wlw7_12 VSS 0.4f
rwlw7_13 wlw7_12 wlw7_13 0.38
cwlw7_13 wlw7_13 VSS 0.4f
rwlw7_14 wlw7_13 wlw7_14 0.38
cwlw7_14 wlw7_14 VSS 0.4f
rwlw7_15 wlw7_14 wlw7_15 0.38
cwlw7_15 wlw7_15 VSS 0.4f
rwlw8_0 wlw_8 wlw8_0 0.38
cwlw8_0 wlw8_0 VSS 0.4f
rwlw8_1 wlw8_0 wlw8_1 0.38
cwlw8_1 wlw8_1 VSS 0.4f
rwlw8_2 wlw8_1 wlw8_2 0.38
cwlw8_2 wlw8_2 VSS 0.4f
rwlw8_3 wlw8_2 wlw8_3 0.38
cwlw8_3 wlw8_3 VSS 0.4f
rwlw8_4 wlw8_3 wlw8_4 0.38
cwlw8_4 wlw8_4 VSS 0.4f
rwlw8_5 wlw8_4 wlw8_5 0.38
cwlw8_5 wlw8_5 VSS 0.4f
rwlw8_6 wlw8_5 wlw8_6 0.38
cwlw8_6 wlw8_6 VSS 0.4f
rwlw8_7 wlw8_6 wlw8_7 0.38
cwlw8_7 wlw8_7 VSS 0.4f
rwlw8_8 wlw8_7 wlw8_8 0.38
cwlw8_8 wlw8_8 VSS 0.4f
rwlw8_9 wlw8_8 wlw8_9 0.38
cwlw8_9 wlw8_9 VSS 0.4f
rwlw8_10 wlw8_9 wlw8_10 0.38
cwlw8_10 wlw8_10 VSS 0.4f
rwlw8_11 wlw8_10 wlw8_11 0.38
cwlw8_11 wlw8_11 VSS 0.4f
rwlw8_12 wlw8_11 wlw8_12 0.38
cwlw8_12 wlw8_12 VSS 0.4f
rwlw8_13 wlw8_12 wlw8_13 0.38
cwlw8_13 wlw8_13 VSS 0.4f
rwlw8_14 wlw8_13 wlw8_14 0.38
cwlw8_14 wlw8_14 VSS 0.4f
rwlw8_15 wlw8_14 wlw8_15 0.38
cwlw8_15 wlw8_15 VSS 0.4f
rwlw9_0 wlw_9 wlw9_0 0.38
cwlw9_0 wlw9_0 VSS 0.4f
rwlw9_1 wlw9_0 wlw9_1 0.38
cwlw9_1 wlw9_1 VSS 0.4f
rwlw9_2 wlw9_1 wlw9_2 0.38
cwlw9_2 wlw9_2 VSS 0.4f
rwlw9_3 wlw9_2 wlw9_3 0.38
cwlw9_3 wlw9_3 VSS 0.4f
rwlw9_4 wlw9_3 wlw9_4 0.38
cwlw9_4 wlw9_4 VSS 0.4f
rwlw9_5 wlw9_4 wlw9_5 0.38
cwlw9_5 wlw9_5 VSS 0.4f
rwlw9_6 wlw9_5 wlw9_6 0.38
cwlw9_6 wlw9_6 VSS 0.4f
rwlw9_7 wlw9_6 wlw9_7 0.38
cwlw9_7 wlw9_7 VSS 0.4f
rwlw9_8 wlw9_7 wlw9_8 0.38
cwlw9_8 wlw9_8 VSS 0.4f
rwlw9_9 wlw9_8 wlw9_9 0.38
cwlw9_9 wlw9_9 VSS 0.4f
rwlw9_10 wlw9_9 wlw9_10 0.38
cwlw9_10 wlw9_10 VSS 0.4f
rwlw9_11 wlw9_10 wlw9_11 0.38
cwlw9_11 wlw9_11 VSS 0.4f
rwlw9_12 wlw9_11 wlw9_12 0.38
cwlw9_12 wlw9_12 VSS 0.4f
rwlw9_13 wlw9_12 wlw9_13 0.38
cwlw9_13 wlw9_13 VSS 0.4f
rwlw9_14 wlw9_13 wlw9_14 0.38
cwlw9_14 wlw9_14 VSS 0.4f
rwlw9_15 wlw9_14 wlw9_15 0.38
cwlw9_15 wlw9_15 VSS 0.4f
rwlw10_0 wlw_10 wlw10_0 0.38
cwlw10_0 wlw10_0 VSS 0.4f
rwlw10_1 wlw10_0 wlw10_1 0.38
cwlw10_1 wlw10_1 VSS 0.4f
rwlw10_2 wlw10_1 wlw10_2 0.38
cwlw10_2 wlw10_2 VSS 0.4f
rwlw10_3 wlw10_2 wlw10_3 0.38
cwlw10_3 wlw10_3 VSS 0.4f
rwlw10_4 wlw10_3 wlw10_4 0.38
cwlw10_4 wlw10_4 VSS 0.4f
rwlw10_5 wlw10_4 wlw10_5 0.38
cwlw10_5 wlw10_5 VSS 0.4f
rwlw10_6 wlw10_5 wlw10_6 0.38
cwlw10_6 wlw10_6 VSS 0.4f
rwlw10_7 wlw10_6 wlw10_7 0.38
cwlw10_7 wlw10_7 VSS 0.4f
rwlw10_8 wlw10_7 wlw10_8 0.38
cwlw10_8 wlw10_8 VSS 0.4f
rwlw10_9 wlw10_8 wlw10_9 0.38
cwlw10_9 wlw10_9 VSS 0.4f
rwlw10_10 wlw10_9 wlw10_10 0.38
cwlw10_10 wlw10_10 VSS 0.4f
rwlw10_11 wlw10_10 wlw10_11 0.38
cwlw10_11 wlw10_11 VSS 0.4f
rwlw10_12 wlw10_11 wlw10_12 0.38
cwlw10_12 wlw10_12 VSS 0.4f
rwlw10_13 wlw10_12 wlw10_13 0.38
cwlw10_13 wlw10_13 VSS 0.4f
rwlw10_14 wlw10_13 wlw10_14 0.38
cwlw10_14 wlw10_14 VSS 0.4f
rwlw10_15 wlw10_14 wlw10_15 0.38
cwlw10_15 wlw10_15 VSS 0.4f
rwlw11_0 wlw_11 wlw11_0 0.38
cwlw11_0 wlw11_0 VSS 0.4f
rwlw11_1 wlw11_0 wlw11_1 0.38
cwlw11_1 wlw11_1 VSS 0.4f
rwlw11_2 wlw11_1 wlw11_2 0.38
cwlw11_2 wlw11_2 VSS 0.4f
rwlw11_3 wlw11_2 wlw11_3 0.38
cwlw11_3 wlw11_3 VSS 0.4f
rwlw11_4 wlw11_3 wlw11_4 0.38
cwlw11_4 wlw11_4 VSS 0.4f
rwlw11_5 wlw11_4 wlw11_5 0.38
cwlw11_5 wlw11_5 VSS 0.4f
rwlw11_6 wlw11_5 wlw11_6 0.38
cwlw11_6 wlw11_6 VSS 0.4f
rwlw11_7 wlw11_6 wlw11_7 0.38
cwlw11_7 wlw11_7 VSS 0.4f
rwlw11_8 wlw11_7 wlw11_8 0.38
cwlw11_8 wlw11_8 VSS 0.4f
rwlw11_9 wlw11_8 wlw11_9 0.38
cwlw11_9 wlw11_9 VSS 0.4f
rwlw11_10 wlw11_9 wlw11_10 0.38
cwlw11_10 wlw11_10 VSS 0.4f
rwlw11_11 wlw11_10 wlw11_11 0.38
cwlw11_11 wlw11_11 VSS 0.4f
rwlw11_12 wlw11_11 wlw11_12 0.38
cwlw11_12 wlw11_12 VSS 0.4f
rwlw11_13 wlw11_12 wlw11_13 0.38
cwlw11_13 wlw11_13 VSS 0.4f
rwlw11_14 wlw11_13 wlw11_14 0.38
cwlw11_14 wlw11_14 VSS 0.4f
rwlw11_15 wlw11_14 wlw11_15 0.38
cwlw11_15 wlw11_15 VSS 0.4f
rwlw12_0 wlw_12 wlw12_0 0.38
cwlw12_0 wlw12_0 VSS 0.4f
rwlw12_1 wlw12_0 wlw12_1 0.38
cwlw12_1 wlw12_1 VSS 0.4f
rwlw12_2 wlw12_1 wlw12_2 0.38
cwlw12_2 wlw12_2 VSS 0.4f
rwlw12_3 wlw12_2 wlw12_3 0.38
cwlw12_3 wlw12_3 VSS 0.4f
rwlw12_4 wlw12_3 wlw12_4 0.38
cwlw12_4 wlw12_4 VSS 0.4f
rwlw12_5 wlw12_4 wlw12_5 0.38
cwlw12_5 wlw12_5 VSS 0.4f
rwlw12_6 wlw12_5 wlw12_6 0.38
cwlw12_6 wlw12_6 VSS 0.4f
rwlw12_7 wlw12_6 wlw12_7 0.38
cwlw12_7 wlw12_7 VSS 0.4f
rwlw12_8 wlw12_7 wlw12_8 0.38
cwlw12_8 wlw12_8 VSS 0.4f
rwlw12_9 wlw12_8 wlw12_9 0.38
cwlw12_9 wlw12_9 VSS 0.4f
rwlw12_10 wlw12_9 wlw12_10 0.38
cwlw12_10 wlw12_10 VSS 0.4f
rwlw12_11 wlw12_10 wlw12_11 0.38
cwlw12_11 wlw12_11 VSS 0.4f
rwlw12_12 wlw12_11 wlw12_12 0.38
cwlw12_12 wlw12_12 VSS 0.4f
rwlw12_13 wlw12_12 wlw12_13 0.38
cwlw12_13 wlw12_13 VSS 0.4f
rwlw12_14 wlw12_13 wlw12_14 0.38
cwlw12_14 wlw12_14 VSS 0.4f
rwlw12_15 wlw12_14 wlw12_15 0.38
cwlw12_15 wlw12_15 VSS 0.4f
rwlw13_0 wlw_13 wlw13_0 0.38
cwlw13_0 wlw13_0 VSS 0.4f
rwlw13_1 wlw13_0 wlw13_1 0.38
cwlw13_1 wlw13_1 VSS 0.4f
rwlw13_2 wlw13_1 wlw13_2 0.38
cwlw13_2 wlw13_2 VSS 0.4f
rwlw13_3 wlw13_2 wlw13_3 0.38
cwlw13_3 wlw13_3 VSS 0.4f
rwlw13_4 wlw13_3 wlw13_4 0.38
cwlw13_4 wlw13_4 VSS 0.4f
rwlw13_5 wlw13_4 wlw13_5 0.38
cwlw13_5 wlw13_5 VSS 0.4f
rwlw13_6 wlw13_5 wlw13_6 0.38
cwlw13_6 wlw13_6 VSS 0.4f
rwlw13_7 wlw13_6 wlw13_7 0.38
cwlw13_7 wlw13_7 VSS 0.4f
rwlw13_8 wlw13_7 wlw13_8 0.38
cwlw13_8 wlw13_8 VSS 0.4f
rwlw13_9 wlw13_8 wlw13_9 0.38
cwlw13_9 wlw13_9 VSS 0.4f
rwlw13_10 wlw13_9 wlw13_10 0.38
cwlw13_10 wlw13_10 VSS 0.4f
rwlw13_11 wlw13_10 wlw13_11 0.38
cwlw13_11 wlw13_11 VSS 0.4f
rwlw13_12 wlw13_11 wlw13_12 0.38
cwlw13_12 wlw13_12 VSS 0.4f
rwlw13_13 wlw13_12 wlw13_13 0.38
cwlw13_13 wlw13_13 VSS 0.4f
rwlw13_14 wlw13_13 wlw13_14 0.38
cwlw13_14 wlw13_14 VSS 0.4f
rwlw13_15 wlw13_14 wlw13_15 0.38
cwlw13_15 wlw13_15 VSS 0.4f
rwlw14_0 wlw_14 wlw14_0 0.38
cwlw14_0 wlw14_0 VSS 0.4f
rwlw14_1 wlw14_0 wlw14_1 0.38
cwlw14_1 wlw14_1 VSS 0.4f
rwlw14_2 wlw14_1 wlw14_2 0.38
cwlw14_2 wlw14_2 VSS 0.4f
rwlw14_3 wlw14_2 wlw14_3 0.38
cwlw14_3 wlw14_3 VSS 0.4f
rwlw14_4 wlw14_3 wlw14_4 0.38
cwlw14_4 wlw14_4 VSS 0.4f
rwlw14_5 wlw14_4 wlw14_5 0.38
cwlw14_5 wlw14_5 VSS 0.4f
rwlw14_6 wlw14_5 wlw14_6 0.38
cwlw14_6 wlw14_6 VSS 0.4f
rwlw14_7 wlw14_6 wlw14_7 0.38
cwlw14_7 wlw14_7 VSS 0.4f
rwlw14_8 wlw14_7 wlw14_8 0.38
cwlw14_8 wlw14_8 VSS 0.4f
rwlw14_9 wlw14_8 wlw14_9 0.38
cwlw14_9 wlw14_9 VSS 0.4f
rwlw14_10 wlw14_9 wlw14_10 0.38
cwlw14_10 wlw14_10 VSS 0.4f
rwlw14_11 wlw14_10 wlw14_11 0.38
cwlw14_11 wlw14_11 VSS 0.4f
rwlw14_12 wlw14_11 wlw14_12 0.38
cwlw14_12 wlw14_12 VSS 0.4f
rwlw14_13 wlw14_12 wlw14_13 0.38
cwlw14_13 wlw14_13 VSS 0.4f
rwlw14_14 wlw14_13 wlw14_14 0.38
cwlw14_14 wlw14_14 VSS 0.4f
rwlw14_15 wlw14_14 wlw14_15 0.38
cwlw14_15 wlw14_15 VSS 0.4f
rwlw15_0 wlw_15 wlw15_0 0.38
cwlw15_0 wlw15_0 VSS 0.4f
rwlw15_1 wlw15_0 wlw15_1 0.38
cwlw15_1 wlw15_1 VSS 0.4f
rwlw15_2 wlw15_1 wlw15_2 0.38
cwlw15_2 wlw15_2 VSS 0.4f
rwlw15_3 wlw15_2 wlw15_3 0.38
cwlw15_3 wlw15_3 VSS 0.4f
rwlw15_4 wlw15_3 wlw15_4 0.38
cwlw15_4 wlw15_4 VSS 0.4f
rwlw15_5 wlw15_4 wlw15_5 0.38
cwlw15_5 wlw15_5 VSS 0.4f
rwlw15_6 wlw15_5 wlw15_6 0.38
cwlw15_6 wlw15_6 VSS 0.4f
rwlw15_7 wlw15_6 wlw15_7 0.38
cwlw15_7 wlw15_7 VSS 0.4f
rwlw15_8 wlw15_7 wlw15_8 0.38
cwlw15_8 wlw15_8 VSS 0.4f
rwlw15_9 wlw15_8 wlw15_9 0.38
cwlw15_9 wlw15_9 VSS 0.4f
rwlw15_10 wlw15_9 wlw15_10 0.38
cwlw15_10 wlw15_10 VSS 0.4f
rwlw15_11 wlw15_10 wlw15_11 0.38
cwlw15_11 wlw15_11 VSS 0.4f
rwlw15_12 wlw15_11 wlw15_12 0.38
cwlw15_12 wlw15_12 VSS 0.4f
rwlw15_13 wlw15_12 wlw15_13 0.38
cwlw15_13 wlw15_13 VSS 0.4f
rwlw15_14 wlw15_13 wlw15_14 0.38
cwlw15_14 wlw15_14 VSS 0.4f
rwlw15_15 wlw15_14 wlw15_15 0.38
cwlw15_15 wlw15_15 VSS 0.4f
rref_c0 ref_ ref_c0 0.38
cref_c0 ref_c0 VSS 0.4f
rref_c1 ref_c0 ref_c1 0.38
cref_c1 ref_c1 VSS 0.4f
rref_c2 ref_c1 ref_c2 0.38
cref_c2 ref_c2 VSS 0.4f
rref_c3 ref_c2 ref_c3 0.38
cref_c3 ref_c3 VSS 0.4f
rref_c4 ref_c3 ref_c4 0.38
cref_c4 ref_c4 VSS 0.4f
rref_c5 ref_c4 ref_c5 0.38
cref_c5 ref_c5 VSS 0.4f
rref_c6 ref_c5 ref_c6 0.38
cref_c6 ref_c6 VSS 0.4f
rref_c7 ref_c6 ref_c7 0.38
cref_c7 ref_c7 VSS 0.4f
rref_c8 ref_c7 ref_c8 0.38
cref_c8 ref_c8 VSS 0.4f
rref_c9 ref_c8 ref_c9 0.38
cref_c9 ref_c9 VSS 0.4f
rref_c10 ref_c9 ref_c10 0.38
cref_c10 ref_c10 VSS 0.4f
rref_c11 ref_c10 ref_c11 0.38
cref_c11 ref_c11 VSS 0.4f
rref_c12 ref_c11 ref_c12 0.38
cref_c12 ref_c12 VSS 0.4f
rref_c13 ref_c12 ref_c13 0.38
cref_c13 ref_c13 VSS 0.4f
rref_c14 ref_c13 ref_c14 0.38
cref_c14 ref_c14 VSS 0.4f
rref_c15 ref_c14 ref_c15 0.38
cref_c15 ref_c15 VSS 0.4f
rrefset_c0 refset_ refset_c0 0.38
crefset_c0 refset_c0 VSS 0.4f
rrefset_c1 refset_c0 refset_c1 0.38
crefset_c1 refset_c1 VSS 0.4f
rrefset_c2 refset_c1 refset_c2 0.38
crefset_c2 refset_c2 VSS 0.4f
rrefset_c3 refset_c2 refset_c3 0.38
crefset_c3 refset_c3 VSS 0.4f
rrefset_c4 refset_c3 refset_c4 0.38
crefset_c4 refset_c4 VSS 0.4f
rrefset_c5 refset_c4 refset_c5 0.38
crefset_c5 refset_c5 VSS 0.4f
rrefset_c6 refset_c5 refset_c6 0.38
crefset_c6 refset_c6 VSS 0.4f
rrefset_c7 refset_c6 refset_c7 0.38
crefset_c7 refset_c7 VSS 0.4f
rrefset_c8 refset_c7 refset_c8 0.38
crefset_c8 refset_c8 VSS 0.4f
rrefset_c9 refset_c8 refset_c9 0.38
crefset_c9 refset_c9 VSS 0.4f
rrefset_c10 refset_c9 refset_c10 0.38
crefset_c10 refset_c10 VSS 0.4f
rrefset_c11 refset_c10 refset_c11 0.38
crefset_c11 refset_c11 VSS 0.4f
rrefset_c12 refset_c11 refset_c12 0.38
crefset_c12 refset_c12 VSS 0.4f
rrefset_c13 refset_c12 refset_c13 0.38
crefset_c13 refset_c13 VSS 0.4f
rrefset_c14 refset_c13 refset_c14 0.38
crefset_c14 refset_c14 VSS 0.4f
rrefset_c15 refset_c14 refset_c15 0.38
crefset_c15 refset_c15 VSS 0.4f
* COLUMN SLICES AND WRITE DRIVERS
xslice0 bl0 blb0 wlrw0_0 wlrw1_0 wlrw2_0 wlrw3_0 wlrw4_0 wlrw5_0 wlrw6_0 wlrw7_0 wlrw8_0 wlrw9_0 wlrw10_0 wlrw11_0 wlrw12_0 wlrw13_0 wlrw14_0 wlrw15_0 wlw0_0 wlw1_0 wlw2_0 wlw3_0 wlw4_0 wlw5_0 wlw6_0 wlw7_0 wlw8_0 wlw9_0 wlw10_0 wlw11_0 wlw12_0 wlw13_0 wlw14_0 wlw15_0 ref_c0 refset_c0 sense_en_g loff bst pre preb saed sbp sbn DOUT0 VDD VDDA VSS slice
xwdrv0 DIN0 write_en_g vbl_bias bl0 blb0 VDD VDDA VSS wdrv
xslice1 bl1 blb1 wlrw0_1 wlrw1_1 wlrw2_1 wlrw3_1 wlrw4_1 wlrw5_1 wlrw6_1 wlrw7_1 wlrw8_1 wlrw9_1 wlrw10_1 wlrw11_1 wlrw12_1 wlrw13_1 wlrw14_1 wlrw15_1 wlw0_1 wlw1_1 wlw2_1 wlw3_1 wlw4_1 wlw5_1 wlw6_1 wlw7_1 wlw8_1 wlw9_1 wlw10_1 wlw11_1 wlw12_1 wlw13_1 wlw14_1 wlw15_1 ref_c1 refset_c1 sense_en_g loff bst pre preb saed sbp sbn DOUT1 VDD VDDA VSS slice
xwdrv1 DIN1 write_en_g vbl_bias bl1 blb1 VDD VDDA VSS wdrv
xslice2 bl2 blb2 wlrw0_2 wlrw1_2 wlrw2_2 wlrw3_2 wlrw4_2 wlrw5_2 wlrw6_2 wlrw7_2 wlrw8_2 wlrw9_2 wlrw10_2 wlrw11_2 wlrw12_2 wlrw13_2 wlrw14_2 wlrw15_2 wlw0_2 wlw1_2 wlw2_2 wlw3_2 wlw4_2 wlw5_2 wlw6_2 wlw7_2 wlw8_2 wlw9_2 wlw10_2 wlw11_2 wlw12_2 wlw13_2 wlw14_2 wlw15_2 ref_c2 refset_c2 sense_en_g loff bst pre preb saed sbp sbn DOUT2 VDD VDDA VSS slice
xwdrv2 DIN2 write_en_g vbl_bias bl2 blb2 VDD VDDA VSS wdrv
xslice3 bl3 blb3 wlrw0_3 wlrw1_3 wlrw2_3 wlrw3_3 wlrw4_3 wlrw5_3 wlrw6_3 wlrw7_3 wlrw8_3 wlrw9_3 wlrw10_3 wlrw11_3 wlrw12_3 wlrw13_3 wlrw14_3 wlrw15_3 wlw0_3 wlw1_3 wlw2_3 wlw3_3 wlw4_3 wlw5_3 wlw6_3 wlw7_3 wlw8_3 wlw9_3 wlw10_3 wlw11_3 wlw12_3 wlw13_3 wlw14_3 wlw15_3 ref_c3 refset_c3 sense_en_g loff bst pre preb saed sbp sbn DOUT3 VDD VDDA VSS slice
xwdrv3 DIN3 write_en_g vbl_bias bl3 blb3 VDD VDDA VSS wdrv
xslice4 bl4 blb4 wlrw0_4 wlrw1_4 wlrw2_4 wlrw3_4 wlrw4_4 wlrw5_4 wlrw6_4 wlrw7_4 wlrw8_4 wlrw9_4 wlrw10_4 wlrw11_4 wlrw12_4 wlrw13_4 wlrw14_4 wlrw15_4 wlw0_4 wlw1_4 wlw2_4 wlw3_4 wlw4_4 wlw5_4 wlw6_4 wlw7_4 wlw8_4 wlw9_4 wlw10_4 wlw11_4 wlw12_4 wlw13_4 wlw14_4 wlw15_4 ref_c4 refset_c4 sense_en_g loff bst pre preb saed sbp sbn DOUT4 VDD VDDA VSS slice
xwdrv4 DIN4 write_en_g vbl_bias bl4 blb4 VDD VDDA VSS wdrv
xslice5 bl5 blb5 wlrw0_5 wlrw1_5 wlrw2_5 wlrw3_5 wlrw4_5 wlrw5_5 wlrw6_5 wlrw7_5 wlrw8_5 wlrw9_5 wlrw10_5 wlrw11_5 wlrw12_5 wlrw13_5 wlrw14_5 wlrw15_5 wlw0_5 wlw1_5 wlw2_5 wlw3_5 wlw4_5 wlw5_5 wlw6_5 wlw7_5 wlw8_5 wlw9_5 wlw10_5 wlw11_5 wlw12_5 wlw13_5 wlw14_5 wlw15_5 ref_c5 refset_c5 sense_en_g loff bst pre preb saed sbp sbn DOUT5 VDD VDDA VSS slice
xwdrv5 DIN5 write_en_g vbl_bias bl5 blb5 VDD VDDA VSS wdrv
xslice6 bl6 blb6 wlrw0_6 wlrw1_6 wlrw2_6 wlrw3_6 wlrw4_6 wlrw5_6 wlrw6_6 wlrw7_6 wlrw8_6 wlrw9_6 wlrw10_6 wlrw11_6 wlrw12_6 wlrw13_6 wlrw14_6 wlrw15_6 wlw0_6 wlw1_6 wlw2_6 wlw3_6 wlw4_6 wlw5_6 wlw6_6 wlw7_6 wlw8_6 wlw9_6 wlw10_6 wlw11_6 wlw12_6 wlw13_6 wlw14_6 wlw15_6 ref_c6 refset_c6 sense_en_g loff bst pre preb saed sbp sbn DOUT6 VDD VDDA VSS slice
xwdrv6 DIN6 write_en_g vbl_bias bl6 blb6 VDD VDDA VSS wdrv
xslice7 bl7 blb7 wlrw0_7 wlrw1_7 wlrw2_7 wlrw3_7 wlrw4_7 wlrw5_7 wlrw6_7 wlrw7_7 wlrw8_7 wlrw9_7 wlrw10_7 wlrw11_7 wlrw12_7 wlrw13_7 wlrw14_7 wlrw15_7 wlw0_7 wlw1_7 wlw2_7 wlw3_7 wlw4_7 wlw5_7 wlw6_7 wlw7_7 wlw8_7 wlw9_7 wlw10_7 wlw11_7 wlw12_7 wlw13_7 wlw14_7 wlw15_7 ref_c7 refset_c7 sense_en_g loff bst pre preb saed sbp sbn DOUT7 VDD VDDA VSS slice
xwdrv7 DIN7 write_en_g vbl_bias bl7 blb7 VDD VDDA VSS wdrv
xslice8 bl8 blb8 wlrw0_8 wlrw1_8 wlrw2_8 wlrw3_8 wlrw4_8 wlrw5_8 wlrw6_8 wlrw7_8 wlrw8_8 wlrw9_8 wlrw10_8 wlrw11_8 wlrw12_8 wlrw13_8 wlrw14_8 wlrw15_8 wlw0_8 wlw1_8 wlw2_8 wlw3_8 wlw4_8 wlw5_8 wlw6_8 wlw7_8 wlw8_8 wlw9_8 wlw10_8 wlw11_8 wlw12_8 wlw13_8 wlw14_8 wlw15_8 ref_c8 refset_c8 sense_en_g loff bst pre preb saed sbp sbn DOUT8 VDD VDDA VSS slice
xwdrv8 DIN8 write_en_g vbl_bias bl8 blb8 VDD VDDA VSS wdrv
xslice9 bl9 blb9 wlrw0_9 wlrw1_9 wlrw2_9 wlrw3_9 wlrw4_9 wlrw5_9 wlrw6_9 wlrw7_9 wlrw8_9 wlrw9_9 wlrw10_9 wlrw11_9 wlrw12_9 wlrw13_9 wlrw14_9 wlrw15_9 wlw0_9 wlw1_9 wlw2_9 wlw3_9 wlw4_9 wlw5_9 wlw6_9 wlw7_9 wlw8_9 wlw9_9 wlw10_9 wlw11_9 wlw12_9 wlw13_9 wlw14_9 wlw15_9 ref_c9 refset_c9 sense_en_g loff bst pre preb saed sbp sbn DOUT9 VDD VDDA VSS slice
xwdrv9 DIN9 write_en_g vbl_bias bl9 blb9 VDD VDDA VSS wdrv
xslice10 bl10 blb10 wlrw0_10 wlrw1_10 wlrw2_10 wlrw3_10 wlrw4_10 wlrw5_10 wlrw6_10 wlrw7_10 wlrw8_10 wlrw9_10 wlrw10_10 wlrw11_10 wlrw12_10 wlrw13_10 wlrw14_10 wlrw15_10 wlw0_10 wlw1_10 wlw2_10 wlw3_10 wlw4_10 wlw5_10 wlw6_10 wlw7_10 wlw8_10 wlw9_10 wlw10_10 wlw11_10 wlw12_10 wlw13_10 wlw14_10 wlw15_10 ref_c10 refset_c10 sense_en_g loff bst pre preb saed sbp sbn DOUT10 VDD VDDA VSS slice
xwdrv10 DIN10 write_en_g vbl_bias bl10 blb10 VDD VDDA VSS wdrv
xslice11 bl11 blb11 wlrw0_11 wlrw1_11 wlrw2_11 wlrw3_11 wlrw4_11 wlrw5_11 wlrw6_11 wlrw7_11 wlrw8_11 wlrw9_11 wlrw10_11 wlrw11_11 wlrw12_11 wlrw13_11 wlrw14_11 wlrw15_11 wlw0_11 wlw1_11 wlw2_11 wlw3_11 wlw4_11 wlw5_11 wlw6_11 wlw7_11 wlw8_11 wlw9_11 wlw10_11 wlw11_11 wlw12_11 wlw13_11 wlw14_11 wlw15_11 ref_c11 refset_c11 sense_en_g loff bst pre preb saed sbp sbn DOUT11 VDD VDDA VSS slice
xwdrv11 DIN11 write_en_g vbl_bias bl11 blb11 VDD VDDA VSS wdrv
xslice12 bl12 blb12 wlrw0_12 wlrw1_12 wlrw2_12 wlrw3_12 wlrw4_12 wlrw5_12 wlrw6_12 wlrw7_12 wlrw8_12 wlrw9_12 wlrw10_12 wlrw11_12 wlrw12_12 wlrw13_12 wlrw14_12 wlrw15_12 wlw0_12 wlw1_12 wlw2_12 wlw3_12 wlw4_12 wlw5_12 wlw6_12 wlw7_12 wlw8_12 wlw9_12 wlw10_12 wlw11_12 wlw12_12 wlw13_12 wlw14_12 wlw15_12 ref_c12 refset_c12 sense_en_g loff bst pre preb saed sbp sbn DOUT12 VDD VDDA VSS slice
xwdrv12 DIN12 write_en_g vbl_bias bl12 blb12 VDD VDDA VSS wdrv
xslice13 bl13 blb13 wlrw0_13 wlrw1_13 wlrw2_13 wlrw3_13 wlrw4_13 wlrw5_13 wlrw6_13 wlrw7_13 wlrw8_13 wlrw9_13 wlrw10_13 wlrw11_13 wlrw12_13 wlrw13_13 wlrw14_13 wlrw15_13 wlw0_13 wlw1_13 wlw2_13 wlw3_13 wlw4_13 wlw5_13 wlw6_13 wlw7_13 wlw8_13 wlw9_13 wlw10_13 wlw11_13 wlw12_13 wlw13_13 wlw14_13 wlw15_13 ref_c13 refset_c13 sense_en_g loff bst pre preb saed sbp sbn DOUT13 VDD VDDA VSS slice
xwdrv13 DIN13 write_en_g vbl_bias bl13 blb13 VDD VDDA VSS wdrv
xslice14 bl14 blb14 wlrw0_14 wlrw1_14 wlrw2_14 wlrw3_14 wlrw4_14 wlrw5_14 wlrw6_14 wlrw7_14 wlrw8_14 wlrw9_14 wlrw10_14 wlrw11_14 wlrw12_14 wlrw13_14 wlrw14_14 wlrw15_14 wlw0_14 wlw1_14 wlw2_14 wlw3_14 wlw4_14 wlw5_14 wlw6_14 wlw7_14 wlw8_14 wlw9_14 wlw10_14 wlw11_14 wlw12_14 wlw13_14 wlw14_14 wlw15_14 ref_c14 refset_c14 sense_en_g loff bst pre preb saed sbp sbn DOUT14 VDD VDDA VSS slice
xwdrv14 DIN14 write_en_g vbl_bias bl14 blb14 VDD VDDA VSS wdrv
xslice15 bl15 blb15 wlrw0_15 wlrw1_15 wlrw2_15 wlrw3_15 wlrw4_15 wlrw5_15 wlrw6_15 wlrw7_15 wlrw8_15 wlrw9_15 wlrw10_15 wlrw11_15 wlrw12_15 wlrw13_15 wlrw14_15 wlrw15_15 wlw0_15 wlw1_15 wlw2_15 wlw3_15 wlw4_15 wlw5_15 wlw6_15 wlw7_15 wlw8_15 wlw9_15 wlw10_15 wlw11_15 wlw12_15 wlw13_15 wlw14_15 wlw15_15 ref_c15 refset_c15 sense_en_g loff bst pre preb saed sbp sbn DOUT15 VDD VDDA VSS slice
xwdrv15 DIN15 write_en_g vbl_bias bl15 blb15 VDD VDDA VSS wdrv
.ends citram4
