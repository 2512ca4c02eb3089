v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RH_TAP: VNB tied to VGND (p-tap), VPB tied to VPWR (n-tap); 0-ohm resistors stand for the diffusion ties} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -60 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 0 -40 0 0 {name=p2 lab=VNB}
C {devices/iopin.sym} 0 -20 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 0 0 0 0 {name=p4 lab=VPWR}
C {devices/res.sym} 100 60 0 0 {name=R1 value=0 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 100 30 0 0 {name=l1 lab=VNB}
C {devices/lab_pin.sym} 100 90 0 0 {name=l2 lab=VGND}
C {devices/res.sym} 200 60 0 0 {name=R2 value=0 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l3 lab=VPWR}
C {devices/lab_pin.sym} 200 90 0 0 {name=l4 lab=VPB}
