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
C {devices/iopin.sym} -300 160 0 0 {name=p10 lab=GM}
C {devices/iopin.sym} -300 120 0 0 {name=p9 lab=XS}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=D4}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 80 0 0 {name=p8 lab=IBIAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MN4 L=1 W=240 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 lab=D4}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=D4}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 lab=Y}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
T {240 um2 for offset, matched to m1} 160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=M1 L=1 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l5 lab=G}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=D4}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l8 lab=VSS}
T {with m1b w/l 240: vdsat 62 mv at 20 ua, ff 85 c, for the g floor} 460 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=M1B L=1 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l20 lab=GM}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l21 lab=D4}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l22 lab=X}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l23 lab=VSS}
T {a third of the follower: its current through rs lifts g above gm and returns to x, and its drain on gm keeps gm from undershooting a falling edge} 460 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MS L=5 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l10 lab=GS}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l12 lab=VSS}
T {matched to mz; w/l 16 holds the g floor, 400 um2 the random error} 760 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=RC W=1.41 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 170 0 1 {name=l13 lab=GM}
C {devices/lab_pin.sym} 100 230 0 1 {name=l14 lab=RC}
C {devices/lab_pin.sym} 80 200 0 0 {name=l15 lab=VSS}
T {about 0.9 kohm: zero for the 200 and 500 ua margin at ff with the smaller cc} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CC model=cap_mim_m3_1 W=56 L=56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l16 lab=RC}
C {devices/lab_pin.sym} 400 230 0 1 {name=l17 lab=VSS}
T {6.3 pf beside 4.2 pf of ms and mz gate on gm} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CB model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l18 lab=D4}
C {devices/lab_pin.sym} 700 230 0 1 {name=l19 lab=VSS}
T {5 pf: holds d4 against cgs of m1, buys back the margin of the smaller cc} 740 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RS W=1.41 L=28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l24 lab=G}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l25 lab=GM}
C {devices/lab_pin.sym} 980 200 0 0 {name=l26 lab=VSS}
T {level shift: 6.7 ua of m1b through about 6.5 kohm lifts g some 40 mv above the ms gate} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=CS model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l27 lab=G}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l28 lab=GM}
T {bypass across rs: 1.5 pf, about six times c(g), holds the bandwidth} 1340 150 0 0 0.2 0.2 {}
T {x shunt: past its dead band it sinks from x in proportion to x - y, up to about 0.7 ma} 1000 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=MHB L=4 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=lMHBd lab=SHUNT_BIAS}
C {devices/lab_pin.sym} 980 -600 0 0 {name=lMHBg lab=IBIAS}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=lMHBs lab=VSS}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=lMHBb lab=VSS}
T {4 ua, a fifth of mnr in bias_mirrors; none without ibias} 1060 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -600 0 0 {name=MHD L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=lMHDs lab=VDD}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=lMHDg lab=SHUNT_BIAS}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=lMHDd lab=SHUNT_BIAS}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=lMHDb lab=VDD}
T {diode of the tail mirror} 1360 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=MHT L=4 W=48 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=lMHTs lab=VDD}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=lMHTg lab=SHUNT_BIAS}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=lMHTd lab=SHUNT_TAIL}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=lMHTb lab=VDD}
T {96 ua tail: through the 1 to 10 mirror the sink takes 0.45 ma with x 0.3 v above y at sf, 1.62 v, -40 c} 1660 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -350 0 0 {name=MHX L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=lMHXs lab=SHUNT_TAIL}
C {devices/lab_pin.sym} 980 -350 0 0 {name=lMHXg lab=X}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=lMHXd lab=SHUNT_PULL}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=lMHXb lab=SHUNT_TAIL}
T {x side; w/l 20 keeps the gate on x small} 1060 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -350 0 0 {name=MHY L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=lMHYs lab=SHUNT_TAIL}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=lMHYg lab=Y}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=lMHYd lab=SHUNT_GATE}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=lMHYb lab=SHUNT_TAIL}
T {y side, equal to mhx so that the trip spread is the pair offset} 1360 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -350 0 0 {name=MHQ L=0.5 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -380 0 1 {name=lMHQd lab=SHUNT_PULL}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=lMHQg lab=SHUNT_PULL}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=lMHQs lab=VSS}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=lMHQb lab=VSS}
T {diode for the x-side current; lvt keeps mhx out of triode at y 0.42 v, fs, 85 c} 1660 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -350 0 0 {name=MHP L=0.5 W=26 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -380 0 1 {name=lMHPd lab=SHUNT_GATE}
C {devices/lab_pin.sym} 1880 -350 0 0 {name=lMHPg lab=SHUNT_PULL}
C {devices/lab_pin.sym} 1920 -320 0 1 {name=lMHPs lab=VSS}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=lMHPb lab=VSS}
T {1.6 times mhq: holds the sink gate near 0.1 v with x at y; the ratio sets the 80 to 110 mv trip} 1960 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MHM L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=lMHMd lab=SHUNT_GATE}
C {devices/lab_pin.sym} 980 -100 0 0 {name=lMHMg lab=SHUNT_GATE}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=lMHMs lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=lMHMb lab=VSS}
T {diode of the sink mirror, a tenth of mhs: its current holds the gate pole above the loop's crossover at mid currents} 1060 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MHS L=0.15 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=lMHSd lab=XS}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=lMHSg lab=SHUNT_GATE}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=lMHSs lab=VSS}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=lMHSb lab=VSS}
T {l 0.15 leaks least when off (0.21 na at ff, 85 c); w 20 for 0.69 ma} 1360 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -100 0 0 {name=RH W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -130 0 1 {name=lRHp lab=SHUNT_GATE}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=lRHm lab=VSS}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=lRHb lab=VSS}
T {50 kohm: keeps the sink gate pole high at small currents; holds the gate low without ibias} 1640 -150 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 200 0 0 {name=p11 lab=ENB}
C {devices/iopin.sym} -300 240 0 0 {name=p12 lab=PDN}
C {sky130_fd_pr/nfet_01v8.sym} 100 -700 0 0 {name=MXC L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -730 0 1 {name=lMXCd lab=X}
C {devices/lab_pin.sym} 80 -700 0 0 {name=lMXCg lab=ENB}
C {devices/lab_pin.sym} 120 -670 0 1 {name=lMXCs lab=VSS}
C {devices/lab_pin.sym} 120 -700 0 1 {name=lMXCb lab=VSS}
T {x clamp on enb, ahead of g: holds x under 0.1 v with 530 ua at ss} 160 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MXB L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=lMXBd lab=X}
C {devices/lab_pin.sym} 380 -700 0 0 {name=lMXBg lab=XHOLD}
C {devices/lab_pin.sym} 420 -670 0 1 {name=lMXBs lab=VSS}
C {devices/lab_pin.sym} 420 -700 0 1 {name=lMXBb lab=VSS}
T {x held while the bias is absent, and let go gradually to the x shunt} 460 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MXU1 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -730 0 1 {name=lMXU1d lab=VDD}
C {devices/lab_pin.sym} 680 -700 0 0 {name=lMXU1g lab=VSS}
C {devices/lab_pin.sym} 720 -670 0 1 {name=lMXU1s lab=XPULL}
C {devices/lab_pin.sym} 720 -700 0 1 {name=lMXU1b lab=VDD}
T {weak pull-up, 0.4 to 0.6 ua: xhold stays high while ibias is absent} 760 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MXU2 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=lMXU2d lab=XPULL}
C {devices/lab_pin.sym} 980 -700 0 0 {name=lMXU2g lab=VSS}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=lMXU2s lab=XHOLD}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=lMXU2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -700 0 0 {name=MXN L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=lMXNd lab=XHOLD}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=lMXNg lab=IBIAS}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=lMXNs lab=VSS}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=lMXNb lab=VSS}
T {1.25 ua from the reference takes xhold down once the bias flows} 1360 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MXCAP L=10 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=lMXCAPd lab=VDD}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=lMXCAPg lab=XHOLD}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=lMXCAPs lab=VDD}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=lMXCAPb lab=VDD}
T {about 0.85 pf: the hold lets go over about 1 us, after the shunt's tail is up} 1660 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -700 0 0 {name=MXP L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=lMXPd lab=VDD}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=lMXPg lab=PDN}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=lMXPs lab=XHOLD}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=lMXPb lab=VDD}
T {w 6: xhold reaches vdd within an en runt of a few ns, so mxb is never left half on} 1960 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1000 0 0 {name=MGC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1030 0 1 {name=lMGCd lab=G}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=lMGCg lab=ENB}
C {devices/lab_pin.sym} 120 -970 0 1 {name=lMGCs lab=VSS}
C {devices/lab_pin.sym} 120 -1000 0 1 {name=lMGCb lab=VSS}
T {g clamp, weak: x is clamped before ms turns off} 160 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1000 0 0 {name=MHC L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=lMHCd lab=VDD}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=lMHCg lab=PDN}
C {devices/lab_pin.sym} 420 -970 0 1 {name=lMHCs lab=SHUNT_BIAS}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=lMHCb lab=VDD}
T {shunt tail off in power-down} 460 -1050 0 0 0.2 0.2 {}
T {wire loads written by cells/wire_loads.py: 2 fF + 1 fF a terminal, + 10 fF on a port} 0 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 490 0 0 {name=Cw_D4 value=17f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 460 0 0 {name=pw_D4_p lab=D4}
C {devices/lab_pin.sym} 0 520 0 0 {name=pw_D4_m lab=VSS}
C {devices/capa.sym} 100 490 0 0 {name=Cw_ENB value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 100 460 0 0 {name=pw_ENB_p lab=ENB}
C {devices/lab_pin.sym} 100 520 0 0 {name=pw_ENB_m lab=VSS}
C {devices/capa.sym} 200 490 0 0 {name=Cw_G value=16f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 200 460 0 0 {name=pw_G_p lab=G}
C {devices/lab_pin.sym} 200 520 0 0 {name=pw_G_m lab=VSS}
C {devices/capa.sym} 300 490 0 0 {name=Cw_GM value=16f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 460 0 0 {name=pw_GM_p lab=GM}
C {devices/lab_pin.sym} 300 520 0 0 {name=pw_GM_m lab=VSS}
C {devices/capa.sym} 400 490 0 0 {name=Cw_GS value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 460 0 0 {name=pw_GS_p lab=GS}
C {devices/lab_pin.sym} 400 520 0 0 {name=pw_GS_m lab=VSS}
C {devices/capa.sym} 500 490 0 0 {name=Cw_IBIAS value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 500 460 0 0 {name=pw_IBIAS_p lab=IBIAS}
C {devices/lab_pin.sym} 500 520 0 0 {name=pw_IBIAS_m lab=VSS}
C {devices/capa.sym} 600 490 0 0 {name=Cw_PDN value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 460 0 0 {name=pw_PDN_p lab=PDN}
C {devices/lab_pin.sym} 600 520 0 0 {name=pw_PDN_m lab=VSS}
C {devices/capa.sym} 700 490 0 0 {name=Cw_RC value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 700 460 0 0 {name=pw_RC_p lab=RC}
C {devices/lab_pin.sym} 700 520 0 0 {name=pw_RC_m lab=VSS}
C {devices/capa.sym} 800 490 0 0 {name=Cw_SHUNT_BIAS value=7f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 800 460 0 0 {name=pw_SHUNT_BIAS_p lab=SHUNT_BIAS}
C {devices/lab_pin.sym} 800 520 0 0 {name=pw_SHUNT_BIAS_m lab=VSS}
C {devices/capa.sym} 900 490 0 0 {name=Cw_SHUNT_GATE value=8f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 900 460 0 0 {name=pw_SHUNT_GATE_p lab=SHUNT_GATE}
C {devices/lab_pin.sym} 900 520 0 0 {name=pw_SHUNT_GATE_m lab=VSS}
C {devices/capa.sym} 1000 490 0 0 {name=Cw_SHUNT_PULL value=6f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1000 460 0 0 {name=pw_SHUNT_PULL_p lab=SHUNT_PULL}
C {devices/lab_pin.sym} 1000 520 0 0 {name=pw_SHUNT_PULL_m lab=VSS}
C {devices/capa.sym} 1100 490 0 0 {name=Cw_SHUNT_TAIL value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1100 460 0 0 {name=pw_SHUNT_TAIL_p lab=SHUNT_TAIL}
C {devices/lab_pin.sym} 1100 520 0 0 {name=pw_SHUNT_TAIL_m lab=VSS}
C {devices/capa.sym} 1200 490 0 0 {name=Cw_X value=18f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1200 460 0 0 {name=pw_X_p lab=X}
C {devices/lab_pin.sym} 1200 520 0 0 {name=pw_X_m lab=VSS}
C {devices/capa.sym} 1300 490 0 0 {name=Cw_XHOLD value=7f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1300 460 0 0 {name=pw_XHOLD_p lab=XHOLD}
C {devices/lab_pin.sym} 1300 520 0 0 {name=pw_XHOLD_m lab=VSS}
C {devices/capa.sym} 1400 490 0 0 {name=Cw_XPULL value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1400 460 0 0 {name=pw_XPULL_p lab=XPULL}
C {devices/lab_pin.sym} 1400 520 0 0 {name=pw_XPULL_m lab=VSS}
C {devices/capa.sym} 1500 490 0 0 {name=Cw_XS value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 460 0 0 {name=pw_XS_p lab=XS}
C {devices/lab_pin.sym} 1500 520 0 0 {name=pw_XS_m lab=VSS}
C {devices/capa.sym} 1600 490 0 0 {name=Cw_Y value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1600 460 0 0 {name=pw_Y_p lab=Y}
C {devices/lab_pin.sym} 1600 520 0 0 {name=pw_Y_m lab=VSS}
