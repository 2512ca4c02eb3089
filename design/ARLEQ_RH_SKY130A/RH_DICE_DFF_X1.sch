v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RH_DICE_DFF_X1: DICE master-slave D flip-flop, rising edge} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 0 -60 0 0 {name=p2 lab=D}
C {devices/iopin.sym} 140 -80 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 140 -60 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 140 -40 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 140 -20 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 280 -80 0 0 {name=p7 lab=Q}
T {INV CLK -> CKN} 60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 160 0 0 {name=MPC1 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 80 160 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 190 2 0 {name=l2 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 120 130 2 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 160 2 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 320 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 290 2 0 {name=l6 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 120 350 2 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 320 2 0 {name=l8 sig_type=std_logic lab=VNB}
T {INV CKN -> CKP} 260 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 160 0 0 {name=MPC2 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 160 0 0 {name=l9 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 320 190 2 0 {name=l10 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 320 130 2 0 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 160 2 0 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 320 0 0 {name=l13 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 320 290 2 0 {name=l14 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 320 350 2 0 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 320 320 2 0 {name=l16 sig_type=std_logic lab=VNB}
T {INV D -> DN} 460 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 160 0 0 {name=MPDI L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 160 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 190 2 0 {name=l18 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 520 130 2 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 160 2 0 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MNDI L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 320 0 0 {name=l21 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 290 2 0 {name=l22 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 520 350 2 0 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 320 2 0 {name=l24 sig_type=std_logic lab=VNB}
T {TG DN <-> M1 (n CKN, p CKP)} 1000 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 160 0 0 {name=MPTM1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l25 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1060 190 2 0 {name=l26 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1060 130 2 0 {name=l27 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1060 160 2 0 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=MNTM1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l29 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1060 290 2 0 {name=l30 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1060 350 2 0 {name=l31 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1060 320 2 0 {name=l32 sig_type=std_logic lab=VNB}
T {TG DN <-> M3 (n CKN, p CKP)} 1200 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 160 0 0 {name=MPTM3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l33 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1260 190 2 0 {name=l34 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1260 130 2 0 {name=l35 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1260 160 2 0 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1240 320 0 0 {name=MNTM3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l37 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1260 290 2 0 {name=l38 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1260 350 2 0 {name=l39 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1260 320 2 0 {name=l40 sig_type=std_logic lab=VNB}
T {master TGs: transparent while CLK = 0} 1000 -40 0 0 0.25 0.25 {}
T {master DICE M1..M4} 1440 -30 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 160 0 0 {name=MPM1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l41 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 1520 190 2 0 {name=l42 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1520 130 2 0 {name=l43 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1520 160 2 0 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l45 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 1520 290 2 0 {name=l46 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1520 350 2 0 {name=l47 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1520 320 2 0 {name=l48 sig_type=std_logic lab=VNB}
T {node M1: p gate M4, n gate M2} 1440 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 160 0 0 {name=MPM2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l49 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1940 190 2 0 {name=l50 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 1940 130 2 0 {name=l51 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1940 160 2 0 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 320 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l53 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1940 290 2 0 {name=l54 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 1940 350 2 0 {name=l55 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1940 320 2 0 {name=l56 sig_type=std_logic lab=VNB}
T {node M2: p gate M1, n gate M3} 1860 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 600 0 0 {name=MPM3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l57 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 1940 630 2 0 {name=l58 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1940 570 2 0 {name=l59 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1940 600 2 0 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 760 0 0 {name=MNM3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 760 0 0 {name=l61 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 1940 730 2 0 {name=l62 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1940 790 2 0 {name=l63 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1940 760 2 0 {name=l64 sig_type=std_logic lab=VNB}
T {node M3: p gate M2, n gate M4} 1860 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 600 0 0 {name=MPM4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l65 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1520 630 2 0 {name=l66 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 1520 570 2 0 {name=l67 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1520 600 2 0 {name=l68 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 760 0 0 {name=MNM4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l69 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1520 730 2 0 {name=l70 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 1520 790 2 0 {name=l71 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1520 760 2 0 {name=l72 sig_type=std_logic lab=VNB}
T {node M4: p gate M3, n gate M1} 1440 500 0 0 0.25 0.25 {}
L 4 1670 400 1790 400 {}
L 4 1790 400 1790 520 {}
L 4 1790 520 1670 520 {}
L 4 1670 520 1670 400 {}
T {M1} 1650 380 0 0 0.25 0.25 {}
T {M2} 1794 380 0 0 0.25 0.25 {}
T {M3} 1794 522 0 0 0.25 0.25 {}
T {M4} 1650 522 0 0 0.25 0.25 {}
T {ring M1 -> M2 -> M3 -> M4 -> M1: each node drives the pfet of the next\nand the nfet of the previous node. Stable: M1 = M3 = a, M2 = M4 = !a.\nSensitive pairs (a joint upset flips the cell): (M1, M3) and (M2, M4).\nWrites go into M1 and M3 together.} 1440 820 0 0 0.22 0.22 {}
T {INV M2 -> MB} 2100 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2140 160 0 0 {name=MPMB L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 160 0 0 {name=l73 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2160 190 2 0 {name=l74 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2160 130 2 0 {name=l75 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2160 160 2 0 {name=l76 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2140 320 0 0 {name=MNMB L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l77 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2160 290 2 0 {name=l78 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2160 350 2 0 {name=l79 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2160 320 2 0 {name=l80 sig_type=std_logic lab=VNB}
T {TG MB <-> S1 (n CKP, p CKN)} 2300 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2340 160 0 0 {name=MPTS1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l81 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 2360 190 2 0 {name=l82 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2360 130 2 0 {name=l83 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2360 160 2 0 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2340 320 0 0 {name=MNTS1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l85 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 2360 290 2 0 {name=l86 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2360 350 2 0 {name=l87 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2360 320 2 0 {name=l88 sig_type=std_logic lab=VNB}
T {TG MB <-> S3 (n CKP, p CKN)} 2500 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2540 160 0 0 {name=MPTS3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l89 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 2560 190 2 0 {name=l90 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 2560 130 2 0 {name=l91 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2560 160 2 0 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2540 320 0 0 {name=MNTS3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l93 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 2560 290 2 0 {name=l94 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 2560 350 2 0 {name=l95 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2560 320 2 0 {name=l96 sig_type=std_logic lab=VNB}
T {slave TGs: transparent while CLK = 1} 2300 -40 0 0 0.25 0.25 {}
T {slave DICE S1..S4} 2740 -30 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 160 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 160 0 0 {name=l97 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 2820 190 2 0 {name=l98 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2820 130 2 0 {name=l99 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2820 160 2 0 {name=l100 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 320 0 0 {name=l101 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 2820 290 2 0 {name=l102 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2820 350 2 0 {name=l103 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2820 320 2 0 {name=l104 sig_type=std_logic lab=VNB}
T {node S1: p gate S4, n gate S2} 2740 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3220 160 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3200 160 0 0 {name=l105 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 3240 190 2 0 {name=l106 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 3240 130 2 0 {name=l107 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3240 160 2 0 {name=l108 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3220 320 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 320 0 0 {name=l109 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 3240 290 2 0 {name=l110 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 3240 350 2 0 {name=l111 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3240 320 2 0 {name=l112 sig_type=std_logic lab=VNB}
T {node S2: p gate S1, n gate S3} 3160 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3220 600 0 0 {name=MPS3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3200 600 0 0 {name=l113 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 3240 630 2 0 {name=l114 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 3240 570 2 0 {name=l115 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3240 600 2 0 {name=l116 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3220 760 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 760 0 0 {name=l117 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 3240 730 2 0 {name=l118 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 3240 790 2 0 {name=l119 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3240 760 2 0 {name=l120 sig_type=std_logic lab=VNB}
T {node S3: p gate S2, n gate S4} 3160 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 600 0 0 {name=MPS4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l121 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 2820 630 2 0 {name=l122 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 2820 570 2 0 {name=l123 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2820 600 2 0 {name=l124 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2800 760 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 760 0 0 {name=l125 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2820 730 2 0 {name=l126 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 2820 790 2 0 {name=l127 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2820 760 2 0 {name=l128 sig_type=std_logic lab=VNB}
T {node S4: p gate S3, n gate S1} 2740 500 0 0 0.25 0.25 {}
L 4 2970 400 3090 400 {}
L 4 3090 400 3090 520 {}
L 4 3090 520 2970 520 {}
L 4 2970 520 2970 400 {}
T {S1} 2950 380 0 0 0.25 0.25 {}
T {S2} 3094 380 0 0 0.25 0.25 {}
T {S3} 3094 522 0 0 0.25 0.25 {}
T {S4} 2950 522 0 0 0.25 0.25 {}
T {ring S1 -> S2 -> S3 -> S4 -> S1: each node drives the pfet of the next\nand the nfet of the previous node. Stable: S1 = S3 = a, S2 = S4 = !a.\nSensitive pairs (a joint upset flips the cell): (S1, S3) and (S2, S4).\nWrites go into S1 and S3 together.} 2740 820 0 0 0.22 0.22 {}
T {INV S1 -> Q} 3400 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3440 160 0 0 {name=MPQO L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 160 0 0 {name=l129 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 3460 190 2 0 {name=l130 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3460 130 2 0 {name=l131 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3460 160 2 0 {name=l132 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3440 320 0 0 {name=MNQO L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 320 0 0 {name=l133 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 3460 290 2 0 {name=l134 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3460 350 2 0 {name=l135 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3460 320 2 0 {name=l136 sig_type=std_logic lab=VNB}
T {D -> DN -> M1, M3 (CLK = 0); MB = !M2 -> S1, S3 (CLK = 1); Q = !S1} 0 -160 0 0 0.3 0.3 {}
