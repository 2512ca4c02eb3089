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
T {INV D -> DN} 460 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 160 0 0 {name=MPDN L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 160 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 190 2 0 {name=l18 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 520 130 2 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 160 2 0 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MNDN L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 320 0 0 {name=l21 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 290 2 0 {name=l22 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 520 350 2 0 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 320 2 0 {name=l24 sig_type=std_logic lab=VNB}
T {INV D -> DI} 660 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 160 0 0 {name=MPDI L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 680 160 0 0 {name=l25 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 720 190 2 0 {name=l26 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 720 130 2 0 {name=l27 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 720 160 2 0 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MNDI L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 320 0 0 {name=l29 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 720 290 2 0 {name=l30 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 720 350 2 0 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 720 320 2 0 {name=l32 sig_type=std_logic lab=VNB}
T {INV DI -> DB} 860 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 160 0 0 {name=MPDB L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 880 160 0 0 {name=l33 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 920 190 2 0 {name=l34 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 920 130 2 0 {name=l35 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 920 160 2 0 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MNDB L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 320 0 0 {name=l37 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 920 290 2 0 {name=l38 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 920 350 2 0 {name=l39 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 320 2 0 {name=l40 sig_type=std_logic lab=VNB}
T {master access nfets (W 0.52): on while CLK = 0} 1100 -40 0 0 0.25 0.25 {}
T {ACC DN <-> M1 (n CKN)} 1100 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=MNAM1 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l41 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1160 290 2 0 {name=l42 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1160 350 2 0 {name=l43 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1160 320 2 0 {name=l44 sig_type=std_logic lab=VNB}
T {ACC DN <-> M3 (n CKN)} 1300 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 0 0 {name=MNAM3 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l45 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1360 290 2 0 {name=l46 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1360 350 2 0 {name=l47 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1360 320 2 0 {name=l48 sig_type=std_logic lab=VNB}
T {ACC DB <-> M2 (n CKN)} 1500 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 320 0 0 {name=MNAM2 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l49 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1560 290 2 0 {name=l50 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 1560 350 2 0 {name=l51 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1560 320 2 0 {name=l52 sig_type=std_logic lab=VNB}
T {ACC DB <-> M4 (n CKN)} 1700 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 320 0 0 {name=MNAM4 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l53 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1760 290 2 0 {name=l54 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 1760 350 2 0 {name=l55 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1760 320 2 0 {name=l56 sig_type=std_logic lab=VNB}
T {master DICE M1..M4} 2000 -30 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2060 160 0 0 {name=MPM1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 160 0 0 {name=l57 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 2080 190 2 0 {name=l58 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2080 130 2 0 {name=l59 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2080 160 2 0 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2060 320 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 320 0 0 {name=l61 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2080 290 2 0 {name=l62 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2080 350 2 0 {name=l63 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2080 320 2 0 {name=l64 sig_type=std_logic lab=VNB}
T {node M1: p gate M4, n gate M2} 2000 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2480 160 0 0 {name=MPM2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 160 0 0 {name=l65 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2500 190 2 0 {name=l66 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2500 130 2 0 {name=l67 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2500 160 2 0 {name=l68 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2480 320 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 320 0 0 {name=l69 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 2500 290 2 0 {name=l70 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2500 350 2 0 {name=l71 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2500 320 2 0 {name=l72 sig_type=std_logic lab=VNB}
T {node M2: p gate M1, n gate M3} 2420 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2480 600 0 0 {name=MPM3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l73 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2500 630 2 0 {name=l74 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 2500 570 2 0 {name=l75 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2500 600 2 0 {name=l76 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2480 760 0 0 {name=MNM3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 760 0 0 {name=l77 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 2500 730 2 0 {name=l78 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 2500 790 2 0 {name=l79 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2500 760 2 0 {name=l80 sig_type=std_logic lab=VNB}
T {node M3: p gate M2, n gate M4} 2420 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2060 600 0 0 {name=MPM4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l81 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 2080 630 2 0 {name=l82 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 2080 570 2 0 {name=l83 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2080 600 2 0 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2060 760 0 0 {name=MNM4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 760 0 0 {name=l85 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2080 730 2 0 {name=l86 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 2080 790 2 0 {name=l87 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2080 760 2 0 {name=l88 sig_type=std_logic lab=VNB}
T {node M4: p gate M3, n gate M1} 2000 500 0 0 0.25 0.25 {}
L 4 2230 400 2350 400 {}
L 4 2350 400 2350 520 {}
L 4 2350 520 2230 520 {}
L 4 2230 520 2230 400 {}
T {M1} 2210 380 0 0 0.25 0.25 {}
T {M2} 2354 380 0 0 0.25 0.25 {}
T {M3} 2354 522 0 0 0.25 0.25 {}
T {M4} 2210 522 0 0 0.25 0.25 {}
T {ring M1 -> M2 -> M3 -> M4 -> M1: each node drives the pfet of the next\nand the nfet of the previous node. Stable: M1 = M3 = a, M2 = M4 = !a.\nSensitive pairs (a joint upset flips the cell): (M1, M3) and (M2, M4).\nWrites: nfet access devices on all four nodes; M1, M3 from DN and M2, M4 from DB\n(opposite levels, the low side wins and the ring pulls the other two up).} 2000 820 0 0 0.22 0.22 {}
T {INV M2 -> SN} 2760 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 160 0 0 {name=MPSN L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 160 0 0 {name=l89 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2820 190 2 0 {name=l90 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2820 130 2 0 {name=l91 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2820 160 2 0 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MNSN L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 320 0 0 {name=l93 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2820 290 2 0 {name=l94 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2820 350 2 0 {name=l95 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2820 320 2 0 {name=l96 sig_type=std_logic lab=VNB}
T {INV M1 -> SB} 2960 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 160 0 0 {name=MPSB L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l97 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 3020 190 2 0 {name=l98 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 3020 130 2 0 {name=l99 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3020 160 2 0 {name=l100 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3000 320 0 0 {name=MNSB L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l101 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 3020 290 2 0 {name=l102 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 3020 350 2 0 {name=l103 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3020 320 2 0 {name=l104 sig_type=std_logic lab=VNB}
T {slave access nfets (W 0.52): on while CLK = 1} 3200 -40 0 0 0.25 0.25 {}
T {ACC SN <-> S1 (n CKP)} 3200 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 320 0 0 {name=MNAS1 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 320 0 0 {name=l105 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 3260 290 2 0 {name=l106 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 3260 350 2 0 {name=l107 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 3260 320 2 0 {name=l108 sig_type=std_logic lab=VNB}
T {ACC SN <-> S3 (n CKP)} 3400 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3440 320 0 0 {name=MNAS3 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 320 0 0 {name=l109 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 3460 290 2 0 {name=l110 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 3460 350 2 0 {name=l111 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 3460 320 2 0 {name=l112 sig_type=std_logic lab=VNB}
T {ACC SB <-> S2 (n CKP)} 3600 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 320 0 0 {name=MNAS2 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 320 0 0 {name=l113 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 3660 290 2 0 {name=l114 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 3660 350 2 0 {name=l115 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 3660 320 2 0 {name=l116 sig_type=std_logic lab=VNB}
T {ACC SB <-> S4 (n CKP)} 3800 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 320 0 0 {name=MNAS4 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 320 0 0 {name=l117 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 3860 290 2 0 {name=l118 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 3860 350 2 0 {name=l119 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 3860 320 2 0 {name=l120 sig_type=std_logic lab=VNB}
T {slave DICE S1..S4} 4100 -30 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4160 160 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4140 160 0 0 {name=l121 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 4180 190 2 0 {name=l122 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 4180 130 2 0 {name=l123 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 4180 160 2 0 {name=l124 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 4160 320 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4140 320 0 0 {name=l125 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 4180 290 2 0 {name=l126 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 4180 350 2 0 {name=l127 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4180 320 2 0 {name=l128 sig_type=std_logic lab=VNB}
T {node S1: p gate S4, n gate S2} 4100 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4580 160 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4560 160 0 0 {name=l129 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 4600 190 2 0 {name=l130 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 4600 130 2 0 {name=l131 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 4600 160 2 0 {name=l132 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 4580 320 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4560 320 0 0 {name=l133 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 4600 290 2 0 {name=l134 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 4600 350 2 0 {name=l135 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4600 320 2 0 {name=l136 sig_type=std_logic lab=VNB}
T {node S2: p gate S1, n gate S3} 4520 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4580 600 0 0 {name=MPS3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4560 600 0 0 {name=l137 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 4600 630 2 0 {name=l138 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 4600 570 2 0 {name=l139 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 4600 600 2 0 {name=l140 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 4580 760 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4560 760 0 0 {name=l141 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 4600 730 2 0 {name=l142 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 4600 790 2 0 {name=l143 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4600 760 2 0 {name=l144 sig_type=std_logic lab=VNB}
T {node S3: p gate S2, n gate S4} 4520 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4160 600 0 0 {name=MPS4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4140 600 0 0 {name=l145 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 4180 630 2 0 {name=l146 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 4180 570 2 0 {name=l147 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 4180 600 2 0 {name=l148 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 4160 760 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4140 760 0 0 {name=l149 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 4180 730 2 0 {name=l150 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 4180 790 2 0 {name=l151 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4180 760 2 0 {name=l152 sig_type=std_logic lab=VNB}
T {node S4: p gate S3, n gate S1} 4100 500 0 0 0.25 0.25 {}
L 4 4330 400 4450 400 {}
L 4 4450 400 4450 520 {}
L 4 4450 520 4330 520 {}
L 4 4330 520 4330 400 {}
T {S1} 4310 380 0 0 0.25 0.25 {}
T {S2} 4454 380 0 0 0.25 0.25 {}
T {S3} 4454 522 0 0 0.25 0.25 {}
T {S4} 4310 522 0 0 0.25 0.25 {}
T {ring S1 -> S2 -> S3 -> S4 -> S1: each node drives the pfet of the next\nand the nfet of the previous node. Stable: S1 = S3 = a, S2 = S4 = !a.\nSensitive pairs (a joint upset flips the cell): (S1, S3) and (S2, S4).\nWrites: nfet access devices on all four nodes; S1, S3 from SN = !M2 and S2, S4 from SB = !M1\n(opposite levels, the low side wins and the ring pulls the other two up).} 4100 820 0 0 0.22 0.22 {}
T {INV S1 -> Q} 4860 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4900 160 0 0 {name=MPQO L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4880 160 0 0 {name=l153 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 4920 190 2 0 {name=l154 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 4920 130 2 0 {name=l155 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 4920 160 2 0 {name=l156 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 4900 320 0 0 {name=MNQO L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4880 320 0 0 {name=l157 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 4920 290 2 0 {name=l158 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 4920 350 2 0 {name=l159 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4920 320 2 0 {name=l160 sig_type=std_logic lab=VNB}
T {D -> DN, DB -> M1..M4 (CLK = 0); SN = !M2, SB = !M1 -> S1..S4 (CLK = 1); Q = !S1} 0 -160 0 0 0.3 0.3 {}
