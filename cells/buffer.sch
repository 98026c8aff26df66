v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {128 um2 load: offset 0.65 mv sigma with the pair} 340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M3 L=4 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=N1}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l3 lab=N1}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l4 lab=VDD}
T {matches m3} 640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M4 L=4 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l6 lab=N1}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l7 lab=N2}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l8 lab=VDD}
T {l 1 keeps n2 light: vsg of m3 at 80 ua} 1040 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M5 L=1 W=112 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l10 lab=N2}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l12 lab=VDD}
T {matches m1} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=M2 L=2 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l13 lab=N1}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l14 lab=FB}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l16 lab=VSS}
T {w/l 64 at l 2: weak inversion at 5 ua, 256 um2 for offset} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=M1 L=2 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l17 lab=N2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 lab=IN}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l20 lab=VSS}
T {w/l 20: ib pin 0.54 to 0.65 v} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MB L=2 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l21 lab=IB}
C {devices/lab_pin.sym} 80 100 0 0 {name=l22 lab=IB}
C {devices/lab_pin.sym} 120 130 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 0 {name=l24 lab=VSS}
T {as mb: tail vdsat 0.06 to 0.09 v} 490 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=MT L=2 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 70 0 0 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 430 100 0 0 {name=l26 lab=IB}
C {devices/lab_pin.sym} 470 130 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 470 100 0 0 {name=l28 lab=VSS}
T {8x mb: 80 ua sink} 1040 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M6 L=2 W=320 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 980 100 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l32 lab=VSS}
T {about 10 k: lhp zero past the load mirror pole} 830 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=RZ W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l33 lab=N2}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l34 lab=NZ}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=VSS}
T {2.5 pf: ugf 7 to 13 mhz, 78 deg at ff} 830 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CC W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l36 lab=NZ}
C {devices/lab_pin.sym} 800 30 0 0 {name=l37 lab=OUT}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=ENB}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=PDN}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MPN2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -530 0 1 {name=lMPN2d lab=VDD}
C {devices/lab_pin.sym} 80 -500 0 0 {name=lMPN2g lab=PDN}
C {devices/lab_pin.sym} 120 -470 0 1 {name=lMPN2s lab=N2}
C {devices/lab_pin.sym} 120 -500 0 1 {name=lMPN2b lab=VDD}
T {n2 to vdd: m5 cannot turn on against the out clamp} 160 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MOC L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=lMOCd lab=OUT}
C {devices/lab_pin.sym} 380 -500 0 0 {name=lMOCg lab=ENB}
C {devices/lab_pin.sym} 420 -470 0 1 {name=lMOCs lab=VSS}
C {devices/lab_pin.sym} 420 -500 0 1 {name=lMOCb lab=VSS}
T {out reads zero in power-down} 460 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MIBC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=lMIBCd lab=IB}
C {devices/lab_pin.sym} 680 -500 0 0 {name=lMIBCg lab=ENB}
C {devices/lab_pin.sym} 720 -470 0 1 {name=lMIBCs lab=VSS}
C {devices/lab_pin.sym} 720 -500 0 1 {name=lMIBCb lab=VSS}
T {tail and m6 off} 760 -550 0 0 0.2 0.2 {}
T {wire loads written by cells/wire_loads.py: 2 fF + 1 fF a terminal, + 10 fF on a port} 0 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 380 0 0 {name=Cw_ENB value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 350 0 0 {name=pw_ENB_p lab=ENB}
C {devices/lab_pin.sym} 0 410 0 0 {name=pw_ENB_m lab=VSS}
C {devices/capa.sym} 100 380 0 0 {name=Cw_FB value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 100 350 0 0 {name=pw_FB_p lab=FB}
C {devices/lab_pin.sym} 100 410 0 0 {name=pw_FB_m lab=VSS}
C {devices/capa.sym} 200 380 0 0 {name=Cw_IB value=17f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 200 350 0 0 {name=pw_IB_p lab=IB}
C {devices/lab_pin.sym} 200 410 0 0 {name=pw_IB_m lab=VSS}
C {devices/capa.sym} 300 380 0 0 {name=Cw_IN value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 350 0 0 {name=pw_IN_p lab=IN}
C {devices/lab_pin.sym} 300 410 0 0 {name=pw_IN_m lab=VSS}
C {devices/capa.sym} 400 380 0 0 {name=Cw_N1 value=6f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 350 0 0 {name=pw_N1_p lab=N1}
C {devices/lab_pin.sym} 400 410 0 0 {name=pw_N1_m lab=VSS}
C {devices/capa.sym} 500 380 0 0 {name=Cw_N2 value=7f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 500 350 0 0 {name=pw_N2_p lab=N2}
C {devices/lab_pin.sym} 500 410 0 0 {name=pw_N2_m lab=VSS}
C {devices/capa.sym} 600 380 0 0 {name=Cw_NZ value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 350 0 0 {name=pw_NZ_p lab=NZ}
C {devices/lab_pin.sym} 600 410 0 0 {name=pw_NZ_m lab=VSS}
C {devices/capa.sym} 700 380 0 0 {name=Cw_OUT value=16f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 700 350 0 0 {name=pw_OUT_p lab=OUT}
C {devices/lab_pin.sym} 700 410 0 0 {name=pw_OUT_m lab=VSS}
C {devices/capa.sym} 800 380 0 0 {name=Cw_PDN value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 800 350 0 0 {name=pw_PDN_p lab=PDN}
C {devices/lab_pin.sym} 800 410 0 0 {name=pw_PDN_m lab=VSS}
C {devices/capa.sym} 900 380 0 0 {name=Cw_TAIL value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 900 350 0 0 {name=pw_TAIL_p lab=TAIL}
C {devices/lab_pin.sym} 900 410 0 0 {name=pw_TAIL_m lab=VSS}
