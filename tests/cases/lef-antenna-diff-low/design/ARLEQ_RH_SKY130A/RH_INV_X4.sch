v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RH_INV_X4: Y = !A} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 120 -80 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 120 -60 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 120 -40 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 120 -20 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 260 -80 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 100 280 0 0 {name=MN1 L=0.15 W=0.74 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 280 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 250 2 0 {name=l2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 120 310 2 0 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 280 2 0 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=MN2 L=0.15 W=0.74 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 280 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 250 2 0 {name=l6 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 280 310 2 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 280 280 2 0 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 420 280 0 0 {name=MN3 L=0.15 W=0.74 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 280 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 440 250 2 0 {name=l10 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 440 310 2 0 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 440 280 2 0 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 580 280 0 0 {name=MN4 L=0.15 W=0.74 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 280 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 600 250 2 0 {name=l14 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 600 310 2 0 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 600 280 2 0 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 120 0 0 {name=MP1 L=0.15 W=1.12 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 80 120 0 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 150 2 0 {name=l18 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 120 90 2 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 120 2 0 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 120 0 0 {name=MP2 L=0.15 W=1.12 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 240 120 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 150 2 0 {name=l22 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 280 90 2 0 {name=l23 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 280 120 2 0 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 120 0 0 {name=MP3 L=0.15 W=1.12 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 400 120 0 0 {name=l25 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 440 150 2 0 {name=l26 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 440 90 2 0 {name=l27 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 440 120 2 0 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 120 0 0 {name=MP4 L=0.15 W=1.12 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 560 120 0 0 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 600 150 2 0 {name=l30 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 600 90 2 0 {name=l31 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 600 120 2 0 {name=l32 sig_type=std_logic lab=VPB}
