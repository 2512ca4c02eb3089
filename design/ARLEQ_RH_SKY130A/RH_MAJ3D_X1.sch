v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RH_MAJ3D_X1: X = MAJ(A, B, C); DIS = !(A.B.C + !A.!B.!C) (inputs disagree)
MAJ3 mirror gate MN + inverter; NOR3 N = !(A+B+C); AOI31 DIS = !(A.B.C + N)} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -60 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 0 -40 0 0 {name=p3 lab=C}
C {devices/iopin.sym} 120 -80 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 120 -60 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} 120 -40 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} 120 -20 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} 260 -80 0 0 {name=p8 lab=X}
C {devices/opin.sym} 260 -60 0 0 {name=p9 lab=DIS}
C {sky130_fd_pr/nfet_01v8.sym} 100 280 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 280 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 250 2 0 {name=l2 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 120 310 2 0 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 280 2 0 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 280 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 250 2 0 {name=l6 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 280 310 2 0 {name=l7 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 280 280 2 0 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 420 280 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 280 0 0 {name=l9 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 440 250 2 0 {name=l10 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 440 310 2 0 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 440 280 2 0 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 580 280 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 280 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 600 250 2 0 {name=l14 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 600 310 2 0 {name=l15 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 600 280 2 0 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 740 280 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 280 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 760 250 2 0 {name=l18 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 760 310 2 0 {name=l19 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 760 280 2 0 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 120 0 0 {name=MP1 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 80 120 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 150 2 0 {name=l22 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 120 90 2 0 {name=l23 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 120 2 0 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 120 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 240 120 0 0 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 150 2 0 {name=l26 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 280 90 2 0 {name=l27 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 280 120 2 0 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 120 0 0 {name=MP3 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 400 120 0 0 {name=l29 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 440 150 2 0 {name=l30 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 440 90 2 0 {name=l31 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 440 120 2 0 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 120 0 0 {name=MP4 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 560 120 0 0 {name=l33 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 600 150 2 0 {name=l34 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 600 90 2 0 {name=l35 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 600 120 2 0 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 740 120 0 0 {name=MP5 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 0 {name=l37 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 760 150 2 0 {name=l38 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 760 90 2 0 {name=l39 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 760 120 2 0 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 280 0 0 {name=MN6 L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 280 0 0 {name=l41 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 920 250 2 0 {name=l42 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 920 310 2 0 {name=l43 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 280 2 0 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 120 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 880 120 0 0 {name=l45 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 920 150 2 0 {name=l46 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 920 90 2 0 {name=l47 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 920 120 2 0 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1060 280 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 280 0 0 {name=l49 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1080 250 2 0 {name=l50 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1080 310 2 0 {name=l51 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1080 280 2 0 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1220 280 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l53 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1240 250 2 0 {name=l54 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1240 310 2 0 {name=l55 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1240 280 2 0 {name=l56 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1380 280 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 280 0 0 {name=l57 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1400 250 2 0 {name=l58 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1400 310 2 0 {name=l59 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1400 280 2 0 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 120 0 0 {name=MP7 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 120 0 0 {name=l61 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1080 150 2 0 {name=l62 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1080 90 2 0 {name=l63 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1080 120 2 0 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1220 120 0 0 {name=MP8 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l65 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1240 150 2 0 {name=l66 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1240 90 2 0 {name=l67 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1240 120 2 0 {name=l68 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 120 0 0 {name=MP9 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 120 0 0 {name=l69 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1400 150 2 0 {name=l70 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1400 90 2 0 {name=l71 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1400 120 2 0 {name=l72 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1540 280 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l73 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1560 250 2 0 {name=l74 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1560 310 2 0 {name=l75 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1560 280 2 0 {name=l76 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1700 280 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 280 0 0 {name=l77 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1720 250 2 0 {name=l78 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1720 310 2 0 {name=l79 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1720 280 2 0 {name=l80 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1860 280 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 280 0 0 {name=l81 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1880 250 2 0 {name=l82 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 1880 310 2 0 {name=l83 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1880 280 2 0 {name=l84 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2020 280 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 280 0 0 {name=l85 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 2040 250 2 0 {name=l86 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 2040 310 2 0 {name=l87 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2040 280 2 0 {name=l88 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1540 120 0 0 {name=MP10 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l89 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1560 150 2 0 {name=l90 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1560 90 2 0 {name=l91 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1560 120 2 0 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 120 0 0 {name=MP11 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l93 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1720 150 2 0 {name=l94 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1720 90 2 0 {name=l95 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1720 120 2 0 {name=l96 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1860 120 0 0 {name=MP12 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 120 0 0 {name=l97 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1880 150 2 0 {name=l98 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1880 90 2 0 {name=l99 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1880 120 2 0 {name=l100 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2020 120 0 0 {name=MP13 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2000 120 0 0 {name=l101 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 2040 150 2 0 {name=l102 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 2040 90 2 0 {name=l103 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2040 120 2 0 {name=l104 sig_type=std_logic lab=VPB}
