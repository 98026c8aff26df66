v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plain class-a fvf ccii: fvf sizes of ccii_fvf, simple z mirror, simple pmos sources} -300 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -220 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -180 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=X}
C {devices/iopin.sym} -300 -100 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -300 -60 0 0 {name=p6 lab=Z}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MN4 L=1 W=240 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 lab=D4}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=D4}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 lab=Y}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
T {as mn4 in ccii_fvf} 160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=M1 L=1 W=240 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l5 lab=G}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=D4}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l8 lab=VSS}
T {as m1 in ccii_fvf} 460 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MS L=5 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l12 lab=VSS}
T {as ms in ccii_fvf} 760 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MZ L=5 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l13 lab=Z}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l16 lab=VSS}
T {as mz in ccii_zout, drain straight to z} 1060 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=RC W=1.41 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 170 0 1 {name=l17 lab=G}
C {devices/lab_pin.sym} 100 230 0 1 {name=l18 lab=RC}
C {devices/lab_pin.sym} 80 200 0 0 {name=l19 lab=VSS}
T {as rc in ccii_fvf} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CC model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l20 lab=RC}
C {devices/lab_pin.sym} 400 230 0 1 {name=l21 lab=VSS}
T {as cc in ccii_fvf} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l22 lab=D4}
C {devices/lab_pin.sym} 700 230 0 1 {name=l23 lab=VSS}
T {as cb in ccii_fvf} 740 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MNR L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 1 {name=l24 lab=IBIAS}
C {devices/lab_pin.sym} 80 500 0 0 {name=l25 lab=IBIAS}
C {devices/lab_pin.sym} 120 530 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 120 500 0 1 {name=l27 lab=VSS}
T {ibias diode, as mnr in bias_mirrors} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MNY L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l28 lab=Y}
C {devices/lab_pin.sym} 380 500 0 0 {name=l29 lab=IBIAS}
C {devices/lab_pin.sym} 420 530 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l31 lab=VSS}
T {20 ua sink at y} 460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MNP L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l32 lab=VBP}
C {devices/lab_pin.sym} 680 500 0 0 {name=l33 lab=IBIAS}
C {devices/lab_pin.sym} 720 530 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 720 500 0 1 {name=l35 lab=VSS}
T {20 ua into the pmos diode} 760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MPR L=6 W=144 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 80 800 0 0 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 120 830 0 1 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 120 800 0 1 {name=l39 lab=VDD}
T {pmos diode, as mpf in bias_mirrors} 160 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPF L=6 W=144 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l41 lab=VBP}
C {devices/lab_pin.sym} 420 830 0 1 {name=l42 lab=G}
C {devices/lab_pin.sym} 420 800 0 1 {name=l43 lab=VDD}
T {ibf, 20 ua} 460 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MPD L=6 W=144 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 680 800 0 0 {name=l45 lab=VBP}
C {devices/lab_pin.sym} 720 830 0 1 {name=l46 lab=D4}
C {devices/lab_pin.sym} 720 800 0 1 {name=l47 lab=VDD}
T {ibd, 20 ua} 760 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPZ L=6 W=144 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 980 800 0 0 {name=l49 lab=VBP}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l50 lab=Z}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l51 lab=VDD}
T {ibz, 20 ua subtracted at z} 1060 750 0 0 0.2 0.2 {}
T {wire loads written by cells/wire_loads.py: 2 fF + 1 fF a terminal, + 10 fF on a port} 0 1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1080 0 0 {name=Cw_D4 value=7f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 1050 0 0 {name=pw_D4_p lab=D4}
C {devices/lab_pin.sym} 0 1110 0 0 {name=pw_D4_m lab=VSS}
C {devices/capa.sym} 100 1080 0 0 {name=Cw_G value=7f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 100 1050 0 0 {name=pw_G_p lab=G}
C {devices/lab_pin.sym} 100 1110 0 0 {name=pw_G_m lab=VSS}
C {devices/capa.sym} 200 1080 0 0 {name=Cw_IBIAS value=16f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 200 1050 0 0 {name=pw_IBIAS_p lab=IBIAS}
C {devices/lab_pin.sym} 200 1110 0 0 {name=pw_IBIAS_m lab=VSS}
C {devices/capa.sym} 300 1080 0 0 {name=Cw_RC value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 1050 0 0 {name=pw_RC_p lab=RC}
C {devices/lab_pin.sym} 300 1110 0 0 {name=pw_RC_m lab=VSS}
C {devices/capa.sym} 400 1080 0 0 {name=Cw_VBP value=8f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 1050 0 0 {name=pw_VBP_p lab=VBP}
C {devices/lab_pin.sym} 400 1110 0 0 {name=pw_VBP_m lab=VSS}
C {devices/capa.sym} 500 1080 0 0 {name=Cw_X value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 500 1050 0 0 {name=pw_X_p lab=X}
C {devices/lab_pin.sym} 500 1110 0 0 {name=pw_X_m lab=VSS}
C {devices/capa.sym} 600 1080 0 0 {name=Cw_Y value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 1050 0 0 {name=pw_Y_p lab=Y}
C {devices/lab_pin.sym} 600 1110 0 0 {name=pw_Y_m lab=VSS}
C {devices/capa.sym} 700 1080 0 0 {name=Cw_Z value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 700 1050 0 0 {name=pw_Z_p lab=Z}
C {devices/lab_pin.sym} 700 1110 0 0 {name=pw_Z_m lab=VSS}
