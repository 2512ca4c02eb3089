v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RH_DICE_DFFR_X1: DICE master-slave D flip-flop, rising edge with asynchronous active-low reset (RESET_B = 0 -> Q = 0)} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 0 -60 0 0 {name=p2 lab=D}
C {devices/ipin.sym} 0 -40 0 0 {name=p3 lab=RESET_B}
C {devices/iopin.sym} 140 -80 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 140 -60 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} 140 -40 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} 140 -20 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} 280 -80 0 0 {name=p8 lab=Q}
T {INV CLK -> CKN} 60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 160 0 0 {name=MPCKN L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 80 160 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 190 2 0 {name=l2 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 120 130 2 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 160 2 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MNCKN L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 320 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 290 2 0 {name=l6 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 120 350 2 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 320 2 0 {name=l8 sig_type=std_logic lab=VNB}
T {INV CKN -> CKP} 260 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 160 0 0 {name=MPCKP L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 160 0 0 {name=l9 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 320 190 2 0 {name=l10 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 320 130 2 0 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 160 2 0 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MNCKP L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 320 0 0 {name=l13 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 320 290 2 0 {name=l14 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 320 350 2 0 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 320 320 2 0 {name=l16 sig_type=std_logic lab=VNB}
T {NAND2(D, RESET_B) -> DN (RESET_B = 0 forces DN = 1;
series n: D at DN, RESET_B at VGND)} 460 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 160 0 0 {name=MPDNA L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 160 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 190 2 0 {name=l18 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 520 130 2 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 160 2 0 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 160 0 0 {name=MPDNB L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 160 0 0 {name=l21 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 660 190 2 0 {name=l22 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 660 130 2 0 {name=l23 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 660 160 2 0 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MNDNA L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 320 0 0 {name=l25 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 290 2 0 {name=l26 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 520 350 2 0 {name=l27 sig_type=std_logic lab=NDS}
C {devices/lab_pin.sym} 520 320 2 0 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 0 {name=MNDNB L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 0 {name=l29 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 660 290 2 0 {name=l30 sig_type=std_logic lab=NDS}
C {devices/lab_pin.sym} 660 350 2 0 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 660 320 2 0 {name=l32 sig_type=std_logic lab=VNB}
T {NAND2(D, RESET_B) -> DI (RESET_B = 0 forces DI = 1;
series n: D at DI, RESET_B at VGND)} 780 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 160 0 0 {name=MPDIA L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 800 160 0 0 {name=l33 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 840 190 2 0 {name=l34 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 840 130 2 0 {name=l35 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 840 160 2 0 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 160 0 0 {name=MPDIB L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 940 160 0 0 {name=l37 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 980 190 2 0 {name=l38 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 980 130 2 0 {name=l39 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 980 160 2 0 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 0 {name=MNDIA L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 320 0 0 {name=l41 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 840 290 2 0 {name=l42 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 840 350 2 0 {name=l43 sig_type=std_logic lab=NIS}
C {devices/lab_pin.sym} 840 320 2 0 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=MNDIB L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 320 0 0 {name=l45 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 980 290 2 0 {name=l46 sig_type=std_logic lab=NIS}
C {devices/lab_pin.sym} 980 350 2 0 {name=l47 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 980 320 2 0 {name=l48 sig_type=std_logic lab=VNB}
T {INV DI -> DB} 1100 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1140 160 0 0 {name=MPDB L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l49 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 1160 190 2 0 {name=l50 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1160 130 2 0 {name=l51 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1160 160 2 0 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=MNDB L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l53 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 1160 290 2 0 {name=l54 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1160 350 2 0 {name=l55 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1160 320 2 0 {name=l56 sig_type=std_logic lab=VNB}
T {INV RESET_B -> RN} 1300 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1340 160 0 0 {name=MPRN L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 160 0 0 {name=l57 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 1360 190 2 0 {name=l58 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1360 130 2 0 {name=l59 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1360 160 2 0 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 0 0 {name=MNRN L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l61 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 1360 290 2 0 {name=l62 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1360 350 2 0 {name=l63 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1360 320 2 0 {name=l64 sig_type=std_logic lab=VNB}
T {master access nfets (W 0.52): on while CLK = 0} 1540 -40 0 0 0.25 0.25 {}
T {ACC DN <-> M1 (n CKN)} 1540 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 320 0 0 {name=MNAM1 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 320 0 0 {name=l65 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1600 290 2 0 {name=l66 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1600 350 2 0 {name=l67 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1600 320 2 0 {name=l68 sig_type=std_logic lab=VNB}
T {ACC DN <-> M3 (n CKN)} 1740 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 320 0 0 {name=MNAM3 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 320 0 0 {name=l69 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1800 290 2 0 {name=l70 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1800 350 2 0 {name=l71 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1800 320 2 0 {name=l72 sig_type=std_logic lab=VNB}
T {ACC DB <-> M2 (n CKN)} 1940 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 320 0 0 {name=MNAM2 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 320 0 0 {name=l73 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 2000 290 2 0 {name=l74 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2000 350 2 0 {name=l75 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2000 320 2 0 {name=l76 sig_type=std_logic lab=VNB}
T {ACC DB <-> M4 (n CKN)} 2140 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 320 0 0 {name=MNAM4 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 320 0 0 {name=l77 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 2200 290 2 0 {name=l78 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 2200 350 2 0 {name=l79 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2200 320 2 0 {name=l80 sig_type=std_logic lab=VNB}
T {master DICE M1..M4} 2440 -30 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 160 0 0 {name=MPM1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 160 0 0 {name=l81 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 2520 190 2 0 {name=l82 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2520 130 2 0 {name=l83 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2520 160 2 0 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 320 0 0 {name=l85 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2520 290 2 0 {name=l86 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2520 350 2 0 {name=l87 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2520 320 2 0 {name=l88 sig_type=std_logic lab=VNB}
T {node M1: p gate M4, n gate M2} 2440 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2920 160 0 0 {name=MPM2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2900 160 0 0 {name=l89 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2940 190 2 0 {name=l90 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2940 130 2 0 {name=l91 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2940 160 2 0 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2920 320 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 320 0 0 {name=l93 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 2940 290 2 0 {name=l94 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2940 350 2 0 {name=l95 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2940 320 2 0 {name=l96 sig_type=std_logic lab=VNB}
T {node M2: p gate M1, n gate M3} 2860 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2920 600 0 0 {name=MPM3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2900 600 0 0 {name=l97 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2940 630 2 0 {name=l98 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 2940 570 2 0 {name=l99 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2940 600 2 0 {name=l100 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2920 760 0 0 {name=MNM3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 760 0 0 {name=l101 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 2940 730 2 0 {name=l102 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 2940 790 2 0 {name=l103 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2940 760 2 0 {name=l104 sig_type=std_logic lab=VNB}
T {node M3: p gate M2, n gate M4} 2860 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 600 0 0 {name=MPM4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l105 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 2520 630 2 0 {name=l106 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 2520 570 2 0 {name=l107 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2520 600 2 0 {name=l108 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2500 760 0 0 {name=MNM4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 760 0 0 {name=l109 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2520 730 2 0 {name=l110 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 2520 790 2 0 {name=l111 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2520 760 2 0 {name=l112 sig_type=std_logic lab=VNB}
T {node M4: p gate M3, n gate M1} 2440 500 0 0 0.25 0.25 {}
L 4 2670 400 2790 400 {}
L 4 2790 400 2790 520 {}
L 4 2790 520 2670 520 {}
L 4 2670 520 2670 400 {}
T {M1} 2650 380 0 0 0.25 0.25 {}
T {M2} 2794 380 0 0 0.25 0.25 {}
T {M3} 2794 522 0 0 0.25 0.25 {}
T {M4} 2650 522 0 0 0.25 0.25 {}
T {ring M1 -> M2 -> M3 -> M4 -> M1: each node drives the pfet of the next\nand the nfet of the previous node. Stable: M1 = M3 = a, M2 = M4 = !a.\nSensitive pairs (a joint upset flips the cell): (M1, M3) and (M2, M4).\nWrites: nfet access devices on all four nodes; M1, M3 from DN and M2, M4 from DB\n(opposite levels, the low side wins and the ring pulls the other two up).} 2440 820 0 0 0.22 0.22 {}
T {INV M2 -> SN} 3200 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3240 160 0 0 {name=MPSN L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 160 0 0 {name=l113 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 3260 190 2 0 {name=l114 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 3260 130 2 0 {name=l115 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3260 160 2 0 {name=l116 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3240 320 0 0 {name=MNSN L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 320 0 0 {name=l117 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 3260 290 2 0 {name=l118 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 3260 350 2 0 {name=l119 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3260 320 2 0 {name=l120 sig_type=std_logic lab=VNB}
T {INV M1 -> SB} 3400 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3440 160 0 0 {name=MPSB L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 160 0 0 {name=l121 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 3460 190 2 0 {name=l122 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 3460 130 2 0 {name=l123 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3460 160 2 0 {name=l124 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3440 320 0 0 {name=MNSB L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 320 0 0 {name=l125 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 3460 290 2 0 {name=l126 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 3460 350 2 0 {name=l127 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3460 320 2 0 {name=l128 sig_type=std_logic lab=VNB}
T {slave access nfets (W 0.52): on while CLK = 1} 3640 -40 0 0 0.25 0.25 {}
T {ACC SN <-> S1 (n CKP)} 3640 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3680 320 0 0 {name=MNAS1 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 320 0 0 {name=l129 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 3700 290 2 0 {name=l130 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 3700 350 2 0 {name=l131 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 3700 320 2 0 {name=l132 sig_type=std_logic lab=VNB}
T {ACC SN <-> S3 (n CKP)} 3840 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 320 0 0 {name=MNAS3 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 320 0 0 {name=l133 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 3900 290 2 0 {name=l134 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 3900 350 2 0 {name=l135 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 3900 320 2 0 {name=l136 sig_type=std_logic lab=VNB}
T {ACC SB <-> S2 (n CKP)} 4040 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 320 0 0 {name=MNAS2 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4060 320 0 0 {name=l137 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 4100 290 2 0 {name=l138 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 4100 350 2 0 {name=l139 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 4100 320 2 0 {name=l140 sig_type=std_logic lab=VNB}
T {ACC SB <-> S4 (n CKP)} 4240 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4280 320 0 0 {name=MNAS4 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4260 320 0 0 {name=l141 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 4300 290 2 0 {name=l142 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 4300 350 2 0 {name=l143 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 4300 320 2 0 {name=l144 sig_type=std_logic lab=VNB}
T {slave DICE S1..S4} 4540 -30 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 160 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 160 0 0 {name=l145 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 4620 190 2 0 {name=l146 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 4620 130 2 0 {name=l147 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 4620 160 2 0 {name=l148 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 4600 320 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4580 320 0 0 {name=l149 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 4620 290 2 0 {name=l150 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 4620 350 2 0 {name=l151 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4620 320 2 0 {name=l152 sig_type=std_logic lab=VNB}
T {node S1: p gate S4, n gate S2} 4540 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5020 160 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 5000 160 0 0 {name=l153 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 5040 190 2 0 {name=l154 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 5040 130 2 0 {name=l155 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 5040 160 2 0 {name=l156 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 5020 320 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5000 320 0 0 {name=l157 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 5040 290 2 0 {name=l158 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 5040 350 2 0 {name=l159 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 5040 320 2 0 {name=l160 sig_type=std_logic lab=VNB}
T {node S2: p gate S1, n gate S3} 4960 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5020 600 0 0 {name=MPS3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 5000 600 0 0 {name=l161 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 5040 630 2 0 {name=l162 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 5040 570 2 0 {name=l163 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 5040 600 2 0 {name=l164 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 5020 760 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5000 760 0 0 {name=l165 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 5040 730 2 0 {name=l166 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 5040 790 2 0 {name=l167 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 5040 760 2 0 {name=l168 sig_type=std_logic lab=VNB}
T {node S3: p gate S2, n gate S4} 4960 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 600 0 0 {name=MPS4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 600 0 0 {name=l169 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 4620 630 2 0 {name=l170 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 4620 570 2 0 {name=l171 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 4620 600 2 0 {name=l172 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 4600 760 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4580 760 0 0 {name=l173 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 4620 730 2 0 {name=l174 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 4620 790 2 0 {name=l175 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4620 760 2 0 {name=l176 sig_type=std_logic lab=VNB}
T {node S4: p gate S3, n gate S1} 4540 500 0 0 0.25 0.25 {}
L 4 4770 400 4890 400 {}
L 4 4890 400 4890 520 {}
L 4 4890 520 4770 520 {}
L 4 4770 520 4770 400 {}
T {S1} 4750 380 0 0 0.25 0.25 {}
T {S2} 4894 380 0 0 0.25 0.25 {}
T {S3} 4894 522 0 0 0.25 0.25 {}
T {S4} 4750 522 0 0 0.25 0.25 {}
T {ring S1 -> S2 -> S3 -> S4 -> S1: each node drives the pfet of the next\nand the nfet of the previous node. Stable: S1 = S3 = a, S2 = S4 = !a.\nSensitive pairs (a joint upset flips the cell): (S1, S3) and (S2, S4).\nWrites: nfet access devices on all four nodes; S1, S3 from SN = !M2 and S2, S4 from SB = !M1\n(opposite levels, the low side wins and the ring pulls the other two up).} 4540 820 0 0 0.22 0.22 {}
T {INV S1 -> Q} 5300 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5340 160 0 0 {name=MPQO L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 5320 160 0 0 {name=l177 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 5360 190 2 0 {name=l178 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 5360 130 2 0 {name=l179 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 5360 160 2 0 {name=l180 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 5340 320 0 0 {name=MNQO L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 320 0 0 {name=l181 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 5360 290 2 0 {name=l182 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 5360 350 2 0 {name=l183 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 5360 320 2 0 {name=l184 sig_type=std_logic lab=VNB}
T {asynchronous reset: RESET_B = 0 pulls M1, M3, S1, S3 up (p 0.42) and (RN = 1) M2, M4, S2, S4 down (n 0.42);\nDN = DI = 1 (NAND2), so DB = 0 and the access rails agree -> Q = 0} 2440 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 1100 0 0 {name=MPRM1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l185 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 2520 1130 2 0 {name=l186 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2520 1070 2 0 {name=l187 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2520 1100 2 0 {name=l188 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2660 1100 0 0 {name=MPRM3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2640 1100 0 0 {name=l189 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 2680 1130 2 0 {name=l190 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 2680 1070 2 0 {name=l191 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2680 1100 2 0 {name=l192 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2820 1100 0 0 {name=MPRS1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2800 1100 0 0 {name=l193 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 2840 1130 2 0 {name=l194 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2840 1070 2 0 {name=l195 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2840 1100 2 0 {name=l196 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2980 1100 0 0 {name=MPRS3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2960 1100 0 0 {name=l197 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 3000 1130 2 0 {name=l198 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 3000 1070 2 0 {name=l199 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3000 1100 2 0 {name=l200 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1100 0 0 {name=MNRM2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1100 0 0 {name=l201 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 3160 1070 2 0 {name=l202 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 3160 1130 2 0 {name=l203 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3160 1100 2 0 {name=l204 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1100 0 0 {name=MNRM4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1100 0 0 {name=l205 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 3320 1070 2 0 {name=l206 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 3320 1130 2 0 {name=l207 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3320 1100 2 0 {name=l208 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3460 1100 0 0 {name=MNRS2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3440 1100 0 0 {name=l209 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 3480 1070 2 0 {name=l210 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 3480 1130 2 0 {name=l211 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3480 1100 2 0 {name=l212 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3620 1100 0 0 {name=MNRS4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1100 0 0 {name=l213 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 3640 1070 2 0 {name=l214 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 3640 1130 2 0 {name=l215 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3640 1100 2 0 {name=l216 sig_type=std_logic lab=VNB}
T {D -> DN, DB -> M1..M4 (CLK = 0); SN = !M2, SB = !M1 -> S1..S4 (CLK = 1); Q = !S1 ; DN/DI from NAND2 with RESET_B} 0 -160 0 0 0.3 0.3 {}
