v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RH_DICE_DLATCH_N_X1: DICE D latch, transparent while GATE_N = 0 (Q = D), holds while GATE_N = 1} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 -60 0 0 {name=p2 lab=GATE_N}
C {devices/iopin.sym} 140 -80 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 140 -60 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 140 -40 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 140 -20 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 280 -80 0 0 {name=p7 lab=Q}
T {INV GATE_N -> G} 60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 160 0 0 {name=MPG L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 80 160 0 0 {name=l1 sig_type=std_logic lab=GATE_N}
C {devices/lab_pin.sym} 120 190 2 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 120 130 2 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 160 2 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MNG L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 320 0 0 {name=l5 sig_type=std_logic lab=GATE_N}
C {devices/lab_pin.sym} 120 290 2 0 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 120 350 2 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 320 2 0 {name=l8 sig_type=std_logic lab=VNB}
T {INV D -> DN} 260 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 160 0 0 {name=MPDN L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 160 0 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 190 2 0 {name=l10 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 320 130 2 0 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 160 2 0 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MNDN L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 320 0 0 {name=l13 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 290 2 0 {name=l14 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 320 350 2 0 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 320 320 2 0 {name=l16 sig_type=std_logic lab=VNB}
T {INV D -> DI} 460 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 160 0 0 {name=MPDI L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 160 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 190 2 0 {name=l18 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 520 130 2 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 160 2 0 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MNDI L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 320 0 0 {name=l21 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 290 2 0 {name=l22 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 520 350 2 0 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 320 2 0 {name=l24 sig_type=std_logic lab=VNB}
T {INV DI -> DB (W as the Q driver: shares its island)} 660 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 160 0 0 {name=MPDB L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 680 160 0 0 {name=l25 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 720 190 2 0 {name=l26 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 720 130 2 0 {name=l27 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 720 160 2 0 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MNDB L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 320 0 0 {name=l29 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 720 290 2 0 {name=l30 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 720 350 2 0 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 720 320 2 0 {name=l32 sig_type=std_logic lab=VNB}
T {access nfets (W 0.52): on while G = 1} 900 -40 0 0 0.25 0.25 {}
T {ACC DN <-> X1 (n G)} 900 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 320 0 0 {name=MNAX1 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 320 0 0 {name=l33 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 960 290 2 0 {name=l34 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 960 350 2 0 {name=l35 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 960 320 2 0 {name=l36 sig_type=std_logic lab=VNB}
T {ACC DN <-> X3 (n G)} 1100 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=MNAX3 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l37 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1160 290 2 0 {name=l38 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1160 350 2 0 {name=l39 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1160 320 2 0 {name=l40 sig_type=std_logic lab=VNB}
T {ACC DB <-> X2 (n G)} 1300 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 0 0 {name=MNAX2 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l41 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1360 290 2 0 {name=l42 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1360 350 2 0 {name=l43 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1360 320 2 0 {name=l44 sig_type=std_logic lab=VNB}
T {ACC DB <-> X4 (n G)} 1500 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 320 0 0 {name=MNAX4 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l45 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1560 290 2 0 {name=l46 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 1560 350 2 0 {name=l47 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1560 320 2 0 {name=l48 sig_type=std_logic lab=VNB}
T {DICE storage core X1..X4 (Calin, Nicolaidis, Velazco 1996)} 1800 -30 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1860 160 0 0 {name=MPX1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 160 0 0 {name=l49 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 1880 190 2 0 {name=l50 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1880 130 2 0 {name=l51 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1880 160 2 0 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1860 320 0 0 {name=MNX1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 320 0 0 {name=l53 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1880 290 2 0 {name=l54 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1880 350 2 0 {name=l55 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1880 320 2 0 {name=l56 sig_type=std_logic lab=VNB}
T {node X1: p gate X4, n gate X2} 1800 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2280 160 0 0 {name=MPX2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 160 0 0 {name=l57 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2300 190 2 0 {name=l58 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 2300 130 2 0 {name=l59 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2300 160 2 0 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2280 320 0 0 {name=MNX2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 320 0 0 {name=l61 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 2300 290 2 0 {name=l62 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 2300 350 2 0 {name=l63 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2300 320 2 0 {name=l64 sig_type=std_logic lab=VNB}
T {node X2: p gate X1, n gate X3} 2220 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2280 600 0 0 {name=MPX3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 600 0 0 {name=l65 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 2300 630 2 0 {name=l66 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 2300 570 2 0 {name=l67 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2300 600 2 0 {name=l68 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2280 760 0 0 {name=MNX3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 760 0 0 {name=l69 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 2300 730 2 0 {name=l70 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 2300 790 2 0 {name=l71 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2300 760 2 0 {name=l72 sig_type=std_logic lab=VNB}
T {node X3: p gate X2, n gate X4} 2220 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1860 600 0 0 {name=MPX4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l73 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1880 630 2 0 {name=l74 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 1880 570 2 0 {name=l75 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1880 600 2 0 {name=l76 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1860 760 0 0 {name=MNX4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 760 0 0 {name=l77 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1880 730 2 0 {name=l78 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 1880 790 2 0 {name=l79 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1880 760 2 0 {name=l80 sig_type=std_logic lab=VNB}
T {node X4: p gate X3, n gate X1} 1800 500 0 0 0.25 0.25 {}
L 4 2030 400 2150 400 {}
L 4 2150 400 2150 520 {}
L 4 2150 520 2030 520 {}
L 4 2030 520 2030 400 {}
T {X1} 2010 380 0 0 0.25 0.25 {}
T {X2} 2154 380 0 0 0.25 0.25 {}
T {X3} 2154 522 0 0 0.25 0.25 {}
T {X4} 2010 522 0 0 0.25 0.25 {}
T {ring X1 -> X2 -> X3 -> X4 -> X1: each node drives the pfet of the next\nand the nfet of the previous node. Stable: X1 = X3 = a, X2 = X4 = !a.\nSensitive pairs (a joint upset flips the cell): (X1, X3) and (X2, X4).\nWrites: nfet access devices on all four nodes; X1, X3 from DN = !D and X2, X4 from DB = D\n(opposite levels, the low side wins and the ring pulls the other two up).} 1800 820 0 0 0.22 0.22 {}
T {INV X1 -> Q} 2560 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 160 0 0 {name=MPQO L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 160 0 0 {name=l81 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2620 190 2 0 {name=l82 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2620 130 2 0 {name=l83 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2620 160 2 0 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2600 320 0 0 {name=MNQO L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l85 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2620 290 2 0 {name=l86 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2620 350 2 0 {name=l87 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2620 320 2 0 {name=l88 sig_type=std_logic lab=VNB}
T {D -> DN -> X1, X3 and D -> DI -> DB -> X2, X4 (access gate G); Q = !X1 = D} 0 -160 0 0 0.3 0.3 {}
