v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=D}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=Z}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=VC}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MZ L=5 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
T {same size as ms in ccii_fvf, x to z mirror} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 100 0 0 {name=MC L=0.5 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 70 0 0 {name=l5 lab=Z}
C {devices/lab_pin.sym} 340 100 0 0 {name=l6 lab=VC}
C {devices/lab_pin.sym} 380 130 0 0 {name=l7 lab=D}
C {devices/lab_pin.sym} 380 100 0 0 {name=l8 lab=VSS}
T {vov 0.09 v at 520 ua, ff 85 c} 300 145 0 0 0.2 0.2 {}
T {wire loads written by cells/wire_loads.py: 2 fF + 1 fF a terminal, + 10 fF on a port} 0 315 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 395 0 0 {name=Cw_D value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 365 0 0 {name=pw_D_p lab=D}
C {devices/lab_pin.sym} 0 425 0 0 {name=pw_D_m lab=VSS}
C {devices/capa.sym} 100 395 0 0 {name=Cw_G value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 100 365 0 0 {name=pw_G_p lab=G}
C {devices/lab_pin.sym} 100 425 0 0 {name=pw_G_m lab=VSS}
C {devices/capa.sym} 200 395 0 0 {name=Cw_VC value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 200 365 0 0 {name=pw_VC_p lab=VC}
C {devices/lab_pin.sym} 200 425 0 0 {name=pw_VC_m lab=VSS}
C {devices/capa.sym} 300 395 0 0 {name=Cw_Z value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 365 0 0 {name=pw_Z_p lab=Z}
C {devices/lab_pin.sym} 300 425 0 0 {name=pw_Z_m lab=VSS}
