magic
tech sky130A
magscale 1 2
timestamp 0
use RH_TAP RH_TAP_0 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 0 0 1 0
box 0 0 192 666
use RH_INV_X4 RH_INV_X4_1 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 192 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_2 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 672 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_3 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 1152 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_4 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 1632 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_5 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 2112 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_6 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 2592 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_7 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 3072 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_8 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 3552 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_9 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 4032 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_10 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 4512 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_11 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 4992 0 1 0
box 0 0 480 666
use RH_INV_X1 RH_INV_X1_12 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 5472 0 1 0
box 0 0 288 666
use RH_TAP RH_TAP_13 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 5760 0 1 0
box 0 0 192 666
use RH_INV_X4 RH_INV_X4_14 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 5952 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_15 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 6432 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_16 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 6912 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_17 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 7392 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_18 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 7872 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_19 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 8352 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_20 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 8832 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_21 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 9312 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_22 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 9792 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_23 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 10272 0 1 0
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_24 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 10752 0 1 0
box 0 0 480 666
use RH_INV_X1 RH_INV_X1_25 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 11232 0 1 0
box 0 0 288 666
use RH_TAP RH_TAP_26 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 11520 0 1 0
box 0 0 192 666
use RH_TAP RH_TAP_27 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 0 0 -1 1332
box 0 0 192 666
use RH_INV_X4 RH_INV_X4_28 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 192 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_29 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 672 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_30 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 1152 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_31 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 1632 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_32 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 2112 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_33 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 2592 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_34 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 3072 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_35 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 3552 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_36 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 4032 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_37 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 4512 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_38 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 4992 0 -1 1332
box 0 0 480 666
use RH_INV_X1 RH_INV_X1_39 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 5472 0 -1 1332
box 0 0 288 666
use RH_TAP RH_TAP_40 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 5760 0 -1 1332
box 0 0 192 666
use RH_INV_X4 RH_INV_X4_41 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 5952 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_42 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 6432 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_43 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 6912 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_44 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 7392 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_45 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 7872 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_46 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 8352 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_47 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 8832 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_48 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 9312 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_49 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 9792 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_50 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 10272 0 -1 1332
box 0 0 480 666
use RH_INV_X4 RH_INV_X4_51 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 10752 0 -1 1332
box 0 0 480 666
use RH_INV_X1 RH_INV_X1_52 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 11232 0 -1 1332
box 0 0 288 666
use RH_TAP RH_TAP_53 ../ARLEQ_RH_SKY130A
timestamp 0
transform 1 0 11520 0 -1 1332
box 0 0 192 666
<< end >>
