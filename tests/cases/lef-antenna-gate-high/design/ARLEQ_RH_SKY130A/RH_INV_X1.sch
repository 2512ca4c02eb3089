v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RH_INV_X1: Y = !A} 0 -160 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 120 0 0 {name=MP1 L=0.15 W=1.12 nf=1 mult=1 ad="0" pd="0" as="0" ps="0" nrd="0" nrs="0" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 80 120 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 150 2 0 {name=l6 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 120 90 2 0 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 120 2 0 {name=l8 sig_type=std_logic lab=VPB}
