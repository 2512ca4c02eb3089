v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RH_QUATRO_DLATCH_X1: Quatro D latch, transparent while GATE = 1 (Q = D), holds while GATE = 0} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 -60 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} 140 -80 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 140 -60 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 140 -40 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 140 -20 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 280 -80 0 0 {name=p7 lab=Q}
T {INV D -> DN} 60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 160 0 0 {name=MPDN L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 80 160 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 120 190 2 0 {name=l2 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 120 130 2 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 160 2 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MNDN L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 320 0 0 {name=l5 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 120 290 2 0 {name=l6 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 120 350 2 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 320 2 0 {name=l8 sig_type=std_logic lab=VNB}
T {INV D -> DI} 260 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 160 0 0 {name=MPDI L=0.15 W=0.64 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 160 0 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 190 2 0 {name=l10 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 320 130 2 0 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 160 2 0 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MNDI L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 320 0 0 {name=l13 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 290 2 0 {name=l14 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 320 350 2 0 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 320 320 2 0 {name=l16 sig_type=std_logic lab=VNB}
T {INV DI -> DB (W as the Q driver: shares its island)} 460 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 160 0 0 {name=MPDB L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 160 0 0 {name=l17 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 520 190 2 0 {name=l18 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 520 130 2 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 160 2 0 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MNDB L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 320 0 0 {name=l21 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 520 290 2 0 {name=l22 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 520 350 2 0 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 320 2 0 {name=l24 sig_type=std_logic lab=VNB}
T {access nfets (W 0.52): on while GATE = 1} 700 -40 0 0 0.25 0.25 {}
T {ACC DN <-> NA (n GATE)} 700 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 320 0 0 {name=MNAA L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 0 {name=l25 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 760 290 2 0 {name=l26 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 760 350 2 0 {name=l27 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 760 320 2 0 {name=l28 sig_type=std_logic lab=VNB}
T {ACC DN <-> NC (n GATE)} 900 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 320 0 0 {name=MNAC L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 320 0 0 {name=l29 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 960 290 2 0 {name=l30 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 960 350 2 0 {name=l31 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 960 320 2 0 {name=l32 sig_type=std_logic lab=VNB}
T {ACC DB <-> NB (n GATE)} 1100 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=MNAB L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l33 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1160 290 2 0 {name=l34 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1160 350 2 0 {name=l35 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1160 320 2 0 {name=l36 sig_type=std_logic lab=VNB}
T {ACC DB <-> ND (n GATE)} 1300 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 0 0 {name=MNAD L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l37 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1360 290 2 0 {name=l38 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1360 350 2 0 {name=l39 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1360 320 2 0 {name=l40 sig_type=std_logic lab=VNB}
T {Quatro storage core A..D = NA..ND (Jahinuzzaman, Rennie, Sachdev 2009, Quatro-10T without its bit-line access)} 1600 -30 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1660 160 0 0 {name=MPA L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1640 160 0 0 {name=l41 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1680 190 2 0 {name=l42 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1680 130 2 0 {name=l43 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1680 160 2 0 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1660 320 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 320 0 0 {name=l45 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1680 290 2 0 {name=l46 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1680 350 2 0 {name=l47 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1680 320 2 0 {name=l48 sig_type=std_logic lab=VNB}
T {node A (NA): p gate ND, n gate NB} 1600 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1960 160 0 0 {name=MPB L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 160 0 0 {name=l49 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1980 190 2 0 {name=l50 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1980 130 2 0 {name=l51 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1980 160 2 0 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1960 320 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 320 0 0 {name=l53 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1980 290 2 0 {name=l54 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1980 350 2 0 {name=l55 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1980 320 2 0 {name=l56 sig_type=std_logic lab=VNB}
T {node B (NB): p gate NC, n gate NA} 1900 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2260 160 0 0 {name=MPC L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2240 160 0 0 {name=l57 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2280 190 2 0 {name=l58 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 2280 130 2 0 {name=l59 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2280 160 2 0 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2260 320 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 320 0 0 {name=l61 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 2280 290 2 0 {name=l62 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 2280 350 2 0 {name=l63 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2280 320 2 0 {name=l64 sig_type=std_logic lab=VNB}
T {node C (NC): p gate NB, n gate ND} 2200 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2560 160 0 0 {name=MPD L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 160 0 0 {name=l65 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 2580 190 2 0 {name=l66 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 2580 130 2 0 {name=l67 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2580 160 2 0 {name=l68 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2560 320 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 320 0 0 {name=l69 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 2580 290 2 0 {name=l70 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 2580 350 2 0 {name=l71 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2580 320 2 0 {name=l72 sig_type=std_logic lab=VNB}
T {node D (ND): p gate NA, n gate NC} 2500 60 0 0 0.25 0.25 {}
T {pfet pairs (each gates the other's pull-up): A-D, B-C.  nfet pairs (each gates the other's pull-down): A-B, C-D.
Ring A -n- B -p- C -n- D -p- A. Stable: A = C = a, B = D = !a (every node has its pfet or its nfet on).
Writes: nfet access devices on all four nodes; A, C from DN = !D and B, D from DB = D
(the low side wins, the core pulls the other two up). Q = !A = D.} 1600 420 0 0 0.22 0.22 {}
T {INV A -> Q} 2860 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2900 160 0 0 {name=MPQO L=0.15 W=0.84 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2880 160 0 0 {name=l73 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 2920 190 2 0 {name=l74 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2920 130 2 0 {name=l75 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2920 160 2 0 {name=l76 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2900 320 0 0 {name=MNQO L=0.15 W=0.52 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 320 0 0 {name=l77 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 2920 290 2 0 {name=l78 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2920 350 2 0 {name=l79 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2920 320 2 0 {name=l80 sig_type=std_logic lab=VNB}
T {D -> DN -> A, C and D -> DI -> DB -> B, D (access gate GATE); Q = !A = D} 0 -160 0 0 0.3 0.3 {}
