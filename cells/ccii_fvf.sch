v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=X}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=GS}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=D4}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MN4 L=1.25 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 lab=D4}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=D4}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 lab=Y}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
T {75 um2 for offset, matched to m1} 160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=M1 L=1.25 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l5 lab=G}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=D4}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l8 lab=VSS}
T {w/l 48: vdsat 0.085 v at ff, g - x 0.14 v} 460 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MS L=2 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l10 lab=GS}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l12 lab=VSS}
T {matched to mz in ccii_zout} 760 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=RC W=1.41 L=3.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 170 0 1 {name=l13 lab=G}
C {devices/lab_pin.sym} 100 230 0 1 {name=l14 lab=RC}
C {devices/lab_pin.sym} 80 200 0 0 {name=l15 lab=VSS}
T {1 kohm: lead zero near 27 mhz} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CC model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l16 lab=RC}
C {devices/lab_pin.sym} 400 230 0 1 {name=l17 lab=VSS}
T {6.1 pf: dominant pole, 11 mhz bw at 10 ua} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l18 lab=D4}
C {devices/lab_pin.sym} 700 230 0 1 {name=l19 lab=VSS}
T {1.8 pf: holds d4 against cgs of m1} 740 150 0 0 0.2 0.2 {}
T {slew boost: kick falls when x rises past about 0.65 v and mbo charges g} 1000 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MBN L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l20 lab=KICK}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l21 lab=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l23 lab=VSS}
T {trips near 0.65 v, 0.3 ua at x = 0.45 v, ff} 1060 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MBP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l25 lab=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l26 lab=KICK}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l27 lab=VDD}
T {weak pull-up, holds kick within 30 mv of vdd} 1060 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MBO L=0.5 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l29 lab=KICK}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l30 lab=G}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l31 lab=VDD}
T {about 0.4 ma into g when kick is low} 1360 -350 0 0 0.2 0.2 {}
T {wire load per net: 2 fF + 1 fF a terminal, + 10 fF on a port} 0 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 480 0 0 {name=Cw_D4 value=16f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 450 0 0 {name=pw_D4_p lab=D4}
C {devices/lab_pin.sym} 0 510 0 0 {name=pw_D4_m lab=VSS}
C {devices/capa.sym} 100 480 0 0 {name=Cw_G value=15f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 100 450 0 0 {name=pw_G_p lab=G}
C {devices/lab_pin.sym} 100 510 0 0 {name=pw_G_m lab=VSS}
C {devices/capa.sym} 200 480 0 0 {name=Cw_GS value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 200 450 0 0 {name=pw_GS_p lab=GS}
C {devices/lab_pin.sym} 200 510 0 0 {name=pw_GS_m lab=VSS}
C {devices/capa.sym} 300 480 0 0 {name=Cw_KICK value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 450 0 0 {name=pw_KICK_p lab=KICK}
C {devices/lab_pin.sym} 300 510 0 0 {name=pw_KICK_m lab=VSS}
C {devices/capa.sym} 400 480 0 0 {name=Cw_RC value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 450 0 0 {name=pw_RC_p lab=RC}
C {devices/lab_pin.sym} 400 510 0 0 {name=pw_RC_m lab=VSS}
C {devices/capa.sym} 500 480 0 0 {name=Cw_X value=16f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 500 450 0 0 {name=pw_X_p lab=X}
C {devices/lab_pin.sym} 500 510 0 0 {name=pw_X_m lab=VSS}
C {devices/capa.sym} 600 480 0 0 {name=Cw_Y value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 450 0 0 {name=pw_Y_p lab=Y}
C {devices/lab_pin.sym} 600 510 0 0 {name=pw_Y_m lab=VSS}
