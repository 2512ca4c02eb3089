v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RH_FILL1: filler} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 120 -80 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 120 -60 0 0 {name=p2 lab=VNB}
C {devices/iopin.sym} 120 -40 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 120 -20 0 0 {name=p4 lab=VPWR}
