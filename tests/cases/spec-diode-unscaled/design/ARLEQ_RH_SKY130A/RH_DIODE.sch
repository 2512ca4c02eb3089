v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RH_DIODE: antenna diode, n+ diffusion (DIODE) to p-well (VNB)} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=DIODE}
C {devices/iopin.sym} 120 -80 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 120 -60 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 120 -40 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 120 -20 0 0 {name=p5 lab=VPWR}
C {sky130_fd_pr/diode.sym} 100 200 0 0 {name=D1 model=diode_pw2nd_05v5 area=5.6925e11 perim=3.03e6 spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 0 {name=l1 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 100 230 0 0 {name=l2 sig_type=std_logic lab=VNB}
