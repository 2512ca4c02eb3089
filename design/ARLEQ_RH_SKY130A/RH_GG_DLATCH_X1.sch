v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RH_GG_DLATCH_X1: guard-gate D latch, transparent while GATE = 1 (Q = D), holds while GATE = 0} 0 -200 0 0 0.4 0.4 {}
T {write: D -> clocked INV -> S; loop: S -> INV -> A; A and B = A delayed (two stacked INVs) -> clocked C-element -> S; Q = !S = A = D} 0 -160 0 0 0.3 0.3 {}
T {A pulse on A shorter than the A -> B delay leaves the C-element inputs unequal: its output S floats and holds (filter)} 0 -130 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 -60 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} 140 -80 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 140 -60 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 140 -40 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 140 -20 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 280 -80 0 0 {name=p7 lab=Q}
T {INV GATE -> GN} 0 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 160 0 0 {name=MPGN L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 80 160 0 0 {name=l1 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 120 190 2 0 {name=l2 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 120 130 2 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 160 2 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MNGN L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 480 0 0 {name=l5 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 120 450 2 0 {name=l6 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 120 510 2 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 480 2 0 {name=l8 sig_type=std_logic lab=VNB}
T {clocked input inverter D -> S (on while GATE = 1: MNI2 gate GATE, MPI2 gate GN)} 400 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 160 0 0 {name=MPI1 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 160 0 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 190 2 0 {name=l10 sig_type=std_logic lab=PI}
C {devices/lab_pin.sym} 520 130 2 0 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 160 2 0 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 160 0 0 {name=MPI2 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 680 160 0 0 {name=l13 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 720 190 2 0 {name=l14 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 720 130 2 0 {name=l15 sig_type=std_logic lab=PI}
C {devices/lab_pin.sym} 720 160 2 0 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 480 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 450 2 0 {name=l18 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 520 510 2 0 {name=l19 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 480 2 0 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 480 0 0 {name=l21 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 720 450 2 0 {name=l22 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 720 510 2 0 {name=l23 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 720 480 2 0 {name=l24 sig_type=std_logic lab=VNB}
T {delay stage 1: stacked INV A -> D1} 1000 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 160 0 0 {name=MPE1 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l25 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1120 190 2 0 {name=l26 sig_type=std_logic lab=PE}
C {devices/lab_pin.sym} 1120 130 2 0 {name=l27 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1120 160 2 0 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 160 0 0 {name=MPE2 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1320 190 2 0 {name=l30 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1320 130 2 0 {name=l31 sig_type=std_logic lab=PE}
C {devices/lab_pin.sym} 1320 160 2 0 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l33 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1120 450 2 0 {name=l34 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 1120 510 2 0 {name=l35 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1120 480 2 0 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l37 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1320 450 2 0 {name=l38 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1320 510 2 0 {name=l39 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 1320 480 2 0 {name=l40 sig_type=std_logic lab=VNB}
T {delay stage 2: stacked INV D1 -> B (B = A delayed)} 1600 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 160 0 0 {name=MPF1 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l41 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1720 190 2 0 {name=l42 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1720 130 2 0 {name=l43 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1720 160 2 0 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 160 0 0 {name=MPF2 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l45 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1920 190 2 0 {name=l46 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1920 130 2 0 {name=l47 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1920 160 2 0 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1700 480 0 0 {name=MNF1 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l49 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1720 450 2 0 {name=l50 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 1720 510 2 0 {name=l51 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1720 480 2 0 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1900 480 0 0 {name=MNF2 L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 480 0 0 {name=l53 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1920 450 2 0 {name=l54 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1920 510 2 0 {name=l55 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 1920 480 2 0 {name=l56 sig_type=std_logic lab=VNB}
T {guard gate: clocked C-element A, B -> S (off while GATE = 1: MPC3 gate GATE, MNC3 gate GN)} 2200 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 160 0 0 {name=MPC1 L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l57 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2320 190 2 0 {name=l58 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} 2320 130 2 0 {name=l59 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2320 160 2 0 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 160 0 0 {name=MPC2 L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 160 0 0 {name=l61 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2520 190 2 0 {name=l62 sig_type=std_logic lab=PC2}
C {devices/lab_pin.sym} 2520 130 2 0 {name=l63 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} 2520 160 2 0 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 160 0 0 {name=MPC3 L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l65 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 2720 190 2 0 {name=l66 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2720 130 2 0 {name=l67 sig_type=std_logic lab=PC2}
C {devices/lab_pin.sym} 2720 160 2 0 {name=l68 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2300 480 0 0 {name=MNC1 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 480 0 0 {name=l69 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2320 450 2 0 {name=l70 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 2320 510 2 0 {name=l71 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2320 480 2 0 {name=l72 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2500 480 0 0 {name=MNC2 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 480 0 0 {name=l73 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2520 450 2 0 {name=l74 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} 2520 510 2 0 {name=l75 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 2520 480 2 0 {name=l76 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2700 480 0 0 {name=MNC3 L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l77 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2720 450 2 0 {name=l78 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2720 510 2 0 {name=l79 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} 2720 480 2 0 {name=l80 sig_type=std_logic lab=VNB}
T {INV S -> A (A = the guarded storage node, = D)} 3000 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3100 160 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3080 160 0 0 {name=l81 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3120 190 2 0 {name=l82 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 3120 130 2 0 {name=l83 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3120 160 2 0 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3100 480 0 0 {name=MNA L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 480 0 0 {name=l85 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3120 450 2 0 {name=l86 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 3120 510 2 0 {name=l87 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3120 480 2 0 {name=l88 sig_type=std_logic lab=VNB}
T {INV S -> Q} 3400 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3500 160 0 0 {name=MPQO L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3480 160 0 0 {name=l89 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3520 190 2 0 {name=l90 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3520 130 2 0 {name=l91 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3520 160 2 0 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3500 480 0 0 {name=MNQO L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 480 0 0 {name=l93 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3520 450 2 0 {name=l94 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3520 510 2 0 {name=l95 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3520 480 2 0 {name=l96 sig_type=std_logic lab=VNB}
