v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=D4}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=Z}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=IBST}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=IBUF}
C {devices/iopin.sym} -300 -120 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 -80 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 850 0 0 {name=MNR L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 820 0 1 {name=l1 lab=NR}
C {devices/lab_pin.sym} 80 850 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 120 880 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 850 0 1 {name=l4 lab=VSS}
T {20 ua reference, vdsat 0.19 v} 160 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 600 0 0 {name=MNRC L=1 W=60 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l5 lab=IREF}
C {devices/lab_pin.sym} 80 600 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 120 630 0 1 {name=l7 lab=NR}
C {devices/lab_pin.sym} 120 600 0 1 {name=l8 lab=VSS}
T {lvt cascode, holds the sink vds at that of mnr} 160 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=MNY L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 820 0 1 {name=l9 lab=NY}
C {devices/lab_pin.sym} 380 850 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 420 880 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 850 0 1 {name=l12 lab=VSS}
T {iby 20 ua} 460 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MNYC L=1 W=60 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 380 600 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 420 630 0 1 {name=l15 lab=NY}
C {devices/lab_pin.sym} 420 600 0 1 {name=l16 lab=VSS}
T {lvt cascode, holds the sink vds at that of mnr} 460 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 850 0 0 {name=MNP L=4 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 820 0 1 {name=l17 lab=NP}
C {devices/lab_pin.sym} 680 850 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 720 880 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 720 850 0 1 {name=l20 lab=VSS}
T {10 ua pmos reference} 760 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=MNPC L=1 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 680 600 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 720 630 0 1 {name=l23 lab=NP}
C {devices/lab_pin.sym} 720 600 0 1 {name=l24 lab=VSS}
T {lvt cascode, holds the sink vds at that of mnr} 760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=MNC L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l25 lab=NC}
C {devices/lab_pin.sym} 980 850 0 0 {name=l26 lab=IREF}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l28 lab=VSS}
T {5 ua cascode bias} 1060 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MNCC L=1 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l29 lab=VBC}
C {devices/lab_pin.sym} 980 600 0 0 {name=l30 lab=IREF}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l31 lab=NC}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l32 lab=VSS}
T {lvt cascode, holds the sink vds at that of mnr} 1060 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPR L=6 W=72 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 80 0 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 120 30 0 1 {name=l35 lab=PR}
C {devices/lab_pin.sym} 120 0 0 1 {name=l36 lab=VDD}
T {w/l 12 unit at l 6, half of mpf} 160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 250 0 0 {name=MCR L=3 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 220 0 1 {name=l37 lab=PR}
C {devices/lab_pin.sym} 80 250 0 0 {name=l38 lab=VBC}
C {devices/lab_pin.sym} 120 280 0 1 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 120 250 0 1 {name=l40 lab=VDD}
T {w/l 40 unit at l 3, half of mcf} 160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPF L=6 W=144 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l43 lab=PF}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 lab=VDD}
T {two units, 864 um2: ibf against ibz 0.62 % sigma at 10 ua} 460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=MCF L=3 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l45 lab=PF}
C {devices/lab_pin.sym} 380 250 0 0 {name=l46 lab=VBC}
C {devices/lab_pin.sym} 420 280 0 1 {name=l47 lab=G}
C {devices/lab_pin.sym} 420 250 0 1 {name=l48 lab=VDD}
T {w/l 80: vdsat 0.14 v, room for the level shift under g at 520 ua, fs 85 c} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPZ L=6 W=144 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l51 lab=PZ}
C {devices/lab_pin.sym} 720 0 0 1 {name=l52 lab=VDD}
T {two units, 864 um2: ibf against ibz 0.62 % sigma at 10 ua} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 250 0 0 {name=MCZ L=3 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 1 {name=l53 lab=PZ}
C {devices/lab_pin.sym} 680 250 0 0 {name=l54 lab=VBC}
C {devices/lab_pin.sym} 720 280 0 1 {name=l55 lab=Z}
C {devices/lab_pin.sym} 720 250 0 1 {name=l56 lab=VDD}
T {w/l 80: vdsat 0.14 v, room for the level shift under g at 520 ua, fs 85 c} 760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPD L=6 W=144 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l59 lab=PD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l60 lab=VDD}
T {two units, 864 um2: ibf against ibz 0.62 % sigma at 10 ua} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 250 0 0 {name=MCD L=3 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l61 lab=PD}
C {devices/lab_pin.sym} 980 250 0 0 {name=l62 lab=VBC}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l63 lab=D4}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l64 lab=VDD}
T {w/l 80: vdsat 0.14 v, room for the level shift under g at 520 ua, fs 85 c} 1060 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPS L=6 W=72 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l66 lab=VBP}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l67 lab=PS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l68 lab=VDD}
T {w/l 12 unit at l 6, half of mpf} 1360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 250 0 0 {name=MCS L=3 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l69 lab=PS}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l70 lab=VBC}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l71 lab=IBST}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l72 lab=VDD}
T {w/l 40 unit at l 3, half of mcf} 1360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPU L=6 W=72 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l74 lab=VBP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l75 lab=PU}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l76 lab=VDD}
T {w/l 12 unit at l 6, half of mpf} 1660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 250 0 0 {name=MCU L=3 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l77 lab=PU}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l78 lab=VBC}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l79 lab=IBUF}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l80 lab=VDD}
T {w/l 40 unit at l 3, half of mcf} 1660 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MCB L=4 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l82 lab=VB1}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l83 lab=VB1}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l84 lab=VDD}
T {cascode density at 5 ua} 1060 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -300 0 0 {name=RCB W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l85 lab=VB1}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l86 lab=VBC}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l87 lab=VSS}
T {28 um, two 14 um strips: parts the headroom of mpf and mcf at 1.62 v, 85 c} 1340 -350 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -40 0 0 {name=p10 lab=IREF}
C {devices/iopin.sym} -300 0 0 0 {name=p11 lab=ENB}
C {devices/iopin.sym} -300 40 0 0 {name=p12 lab=PDN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -800 0 0 {name=MEN L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -830 0 1 {name=lMENd lab=IBIAS}
C {devices/lab_pin.sym} 80 -800 0 0 {name=lMENg lab=PDN}
C {devices/lab_pin.sym} 120 -770 0 1 {name=lMENs lab=IREF}
C {devices/lab_pin.sym} 120 -800 0 1 {name=lMENb lab=VSS}
T {lvt series switch opens the reference in power-down; the pin sits near 0.8 v} 160 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -800 0 0 {name=MIC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -830 0 1 {name=lMICd lab=IREF}
C {devices/lab_pin.sym} 380 -800 0 0 {name=lMICg lab=ENB}
C {devices/lab_pin.sym} 420 -770 0 1 {name=lMICs lab=VSS}
C {devices/lab_pin.sym} 420 -800 0 1 {name=lMICb lab=VSS}
T {every sink gate off} 460 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MVP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -830 0 1 {name=lMVPd lab=VDD}
C {devices/lab_pin.sym} 680 -800 0 0 {name=lMVPg lab=PDN}
C {devices/lab_pin.sym} 720 -770 0 1 {name=lMVPs lab=VBP}
C {devices/lab_pin.sym} 720 -800 0 1 {name=lMVPb lab=VDD}
T {pmos sources off rather than leaking} 760 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MVC L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=lMVCd lab=VDD}
C {devices/lab_pin.sym} 980 -800 0 0 {name=lMVCg lab=PDN}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=lMVCs lab=VBC}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=lMVCb lab=VDD}
T {cascodes off} 1060 -850 0 0 0.2 0.2 {}
T {wire loads written by cells/wire_loads.py: 2 fF + 1 fF a terminal, + 10 fF on a port} 0 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1130 0 0 {name=Cw_D4 value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 1100 0 0 {name=pw_D4_p lab=D4}
C {devices/lab_pin.sym} 0 1160 0 0 {name=pw_D4_m lab=VSS}
C {devices/capa.sym} 100 1130 0 0 {name=Cw_ENB value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 100 1100 0 0 {name=pw_ENB_p lab=ENB}
C {devices/lab_pin.sym} 100 1160 0 0 {name=pw_ENB_m lab=VSS}
C {devices/capa.sym} 200 1130 0 0 {name=Cw_G value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 200 1100 0 0 {name=pw_G_p lab=G}
C {devices/lab_pin.sym} 200 1160 0 0 {name=pw_G_m lab=VSS}
C {devices/capa.sym} 300 1130 0 0 {name=Cw_IBIAS value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 1100 0 0 {name=pw_IBIAS_p lab=IBIAS}
C {devices/lab_pin.sym} 300 1160 0 0 {name=pw_IBIAS_m lab=VSS}
C {devices/capa.sym} 400 1130 0 0 {name=Cw_IBST value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 1100 0 0 {name=pw_IBST_p lab=IBST}
C {devices/lab_pin.sym} 400 1160 0 0 {name=pw_IBST_m lab=VSS}
C {devices/capa.sym} 500 1130 0 0 {name=Cw_IBUF value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 500 1100 0 0 {name=pw_IBUF_p lab=IBUF}
C {devices/lab_pin.sym} 500 1160 0 0 {name=pw_IBUF_m lab=VSS}
C {devices/capa.sym} 600 1130 0 0 {name=Cw_IREF value=23f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 1100 0 0 {name=pw_IREF_p lab=IREF}
C {devices/lab_pin.sym} 600 1160 0 0 {name=pw_IREF_m lab=VSS}
C {devices/capa.sym} 700 1130 0 0 {name=Cw_NC value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 700 1100 0 0 {name=pw_NC_p lab=NC}
C {devices/lab_pin.sym} 700 1160 0 0 {name=pw_NC_m lab=VSS}
C {devices/capa.sym} 800 1130 0 0 {name=Cw_NP value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 800 1100 0 0 {name=pw_NP_p lab=NP}
C {devices/lab_pin.sym} 800 1160 0 0 {name=pw_NP_m lab=VSS}
C {devices/capa.sym} 900 1130 0 0 {name=Cw_NR value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 900 1100 0 0 {name=pw_NR_p lab=NR}
C {devices/lab_pin.sym} 900 1160 0 0 {name=pw_NR_m lab=VSS}
C {devices/capa.sym} 1000 1130 0 0 {name=Cw_NY value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=pw_NY_p lab=NY}
C {devices/lab_pin.sym} 1000 1160 0 0 {name=pw_NY_m lab=VSS}
C {devices/capa.sym} 1100 1130 0 0 {name=Cw_PD value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=pw_PD_p lab=PD}
C {devices/lab_pin.sym} 1100 1160 0 0 {name=pw_PD_m lab=VSS}
C {devices/capa.sym} 1200 1130 0 0 {name=Cw_PDN value=15f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1100 0 0 {name=pw_PDN_p lab=PDN}
C {devices/lab_pin.sym} 1200 1160 0 0 {name=pw_PDN_m lab=VSS}
C {devices/capa.sym} 1300 1130 0 0 {name=Cw_PF value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1300 1100 0 0 {name=pw_PF_p lab=PF}
C {devices/lab_pin.sym} 1300 1160 0 0 {name=pw_PF_m lab=VSS}
C {devices/capa.sym} 1400 1130 0 0 {name=Cw_PR value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1400 1100 0 0 {name=pw_PR_p lab=PR}
C {devices/lab_pin.sym} 1400 1160 0 0 {name=pw_PR_m lab=VSS}
C {devices/capa.sym} 1500 1130 0 0 {name=Cw_PS value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1100 0 0 {name=pw_PS_p lab=PS}
C {devices/lab_pin.sym} 1500 1160 0 0 {name=pw_PS_m lab=VSS}
C {devices/capa.sym} 1600 1130 0 0 {name=Cw_PU value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1600 1100 0 0 {name=pw_PU_p lab=PU}
C {devices/lab_pin.sym} 1600 1160 0 0 {name=pw_PU_m lab=VSS}
C {devices/capa.sym} 1700 1130 0 0 {name=Cw_PZ value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1700 1100 0 0 {name=pw_PZ_p lab=PZ}
C {devices/lab_pin.sym} 1700 1160 0 0 {name=pw_PZ_m lab=VSS}
C {devices/capa.sym} 1800 1130 0 0 {name=Cw_VB1 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1800 1100 0 0 {name=pw_VB1_p lab=VB1}
C {devices/lab_pin.sym} 1800 1160 0 0 {name=pw_VB1_m lab=VSS}
C {devices/capa.sym} 1900 1130 0 0 {name=Cw_VBC value=11f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=pw_VBC_p lab=VBC}
C {devices/lab_pin.sym} 1900 1160 0 0 {name=pw_VBC_m lab=VSS}
C {devices/capa.sym} 2000 1130 0 0 {name=Cw_VBP value=11f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2000 1100 0 0 {name=pw_VBP_p lab=VBP}
C {devices/lab_pin.sym} 2000 1160 0 0 {name=pw_VBP_m lab=VSS}
C {devices/capa.sym} 2100 1130 0 0 {name=Cw_Y value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2100 1100 0 0 {name=pw_Y_p lab=Y}
C {devices/lab_pin.sym} 2100 1160 0 0 {name=pw_Y_m lab=VSS}
C {devices/capa.sym} 2200 1130 0 0 {name=Cw_Z value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2200 1100 0 0 {name=pw_Z_p lab=Z}
C {devices/lab_pin.sym} 2200 1160 0 0 {name=pw_Z_m lab=VSS}
