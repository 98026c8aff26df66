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
C {devices/iopin.sym} -300 120 0 0 {name=p9 lab=GM}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=M1 L=1 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l5 lab=G}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=D4}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l8 lab=VSS}
T {with m1b w/l 240: vdsat 62 mv at 20 ua, ff 85 c, for the g floor} 460 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=M1B L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l20 lab=GM}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l21 lab=D4}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l22 lab=X}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l23 lab=VSS}
T {a sixth of the follower: its current through rs lifts g above gm and returns to x} 460 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MS L=5 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l10 lab=GS}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l12 lab=VSS}
T {matched to mz; w/l 16 holds the g floor, 400 um2 the random error} 760 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=RC W=1.41 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 170 0 1 {name=l13 lab=GM}
C {devices/lab_pin.sym} 100 230 0 1 {name=l14 lab=RC}
C {devices/lab_pin.sym} 80 200 0 0 {name=l15 lab=VSS}
T {about 0.7 kohm: zero for the 500 ua margin at ss} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CC model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l16 lab=RC}
C {devices/lab_pin.sym} 400 230 0 1 {name=l17 lab=VSS}
T {7.2 pf beside the ms and mz gates on gm} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l18 lab=D4}
C {devices/lab_pin.sym} 700 230 0 1 {name=l19 lab=VSS}
T {1.8 pf: holds d4 against cgs of m1} 740 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RS W=1.41 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l24 lab=G}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l25 lab=GM}
C {devices/lab_pin.sym} 980 200 0 0 {name=l26 lab=VSS}
T {level shift: the m1b current lifts g above the ms gate} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=CS model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l27 lab=G}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l28 lab=GM}
T {bypass across rs: 1.5 pf, about six times c(g), holds the bandwidth} 1340 150 0 0 0.2 0.2 {}
T {slew boost: a comparator trips when x rises about 50 mv above y and mbo charges gm} 1000 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=MBD L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=lMBDs lab=VDD}
C {devices/lab_pin.sym} 980 -600 0 0 {name=lMBDg lab=BOOST_PBIAS}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=lMBDd lab=BOOST_PBIAS}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=lMBDb lab=VDD}
T {4 ua bias diode} 1060 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -600 0 0 {name=MBT L=4 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=lMBTs lab=VDD}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=lMBTg lab=BOOST_PBIAS}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=lMBTd lab=BOOST_TAIL}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=lMBTb lab=VDD}
T {24 ua tail: slews trip and kick through the drawn wiring} 1360 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=MBU L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=lMBUs lab=VDD}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=lMBUg lab=BOOST_PBIAS}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=lMBUd lab=KICK}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=lMBUb lab=VDD}
T {2 ua pull-up on kick} 1660 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=MBO L=0.5 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -630 0 1 {name=lMBOs lab=VDD}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=lMBOg lab=KICK}
C {devices/lab_pin.sym} 1920 -570 0 1 {name=lMBOd lab=GM}
C {devices/lab_pin.sym} 1920 -600 0 1 {name=lMBOb lab=VDD}
T {w 12 slews gm with the ms and mz gates on a 100 ns edge at 1.62 v, 85 c} 1960 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -350 0 0 {name=MBX L=1 W=9 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=lMBXs lab=BOOST_TAIL}
C {devices/lab_pin.sym} 980 -350 0 0 {name=lMBXg lab=X}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=lMBXd lab=MIRROR}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=lMBXb lab=BOOST_TAIL}
T {1.5 times mby: trips 35 to 55 mv above y over corners and window} 1060 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -350 0 0 {name=MBY L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=lMBYs lab=BOOST_TAIL}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=lMBYg lab=Y}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=lMBYd lab=TRIP}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=lMBYb lab=BOOST_TAIL}
T {trip side of the pair} 1360 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MBM L=2 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=lMBMd lab=MIRROR}
C {devices/lab_pin.sym} 980 -100 0 0 {name=lMBMg lab=MIRROR}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=lMBMs lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=lMBMb lab=VSS}
T {w/l 12 so that mbx keeps its vsd when hot} 1060 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MBL L=2 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=lMBLd lab=TRIP}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=lMBLg lab=MIRROR}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=lMBLs lab=VSS}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=lMBLb lab=VSS}
T {sinks the mbx current from trip} 1360 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -100 0 0 {name=MBK L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=lMBKd lab=KICK}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=lMBKg lab=TRIP}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=lMBKs lab=KICK_TAIL}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=lMBKb lab=VSS}
T {lvt, so that kick falls early in the swing of trip} 1660 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MBS L=4 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=lMBSd lab=BOOST_PBIAS}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=lMBSg lab=IBIAS}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=lMBSs lab=VSS}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=lMBSb lab=VSS}
T {4 ua, a fifth of mnr in bias_mirrors} 1960 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MBE L=1 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 1 {name=lMBEd lab=KICK_TAIL}
C {devices/lab_pin.sym} 1580 150 0 0 {name=lMBEg lab=IBIAS}
C {devices/lab_pin.sym} 1620 180 0 1 {name=lMBEs lab=VSS}
C {devices/lab_pin.sym} 1620 150 0 1 {name=lMBEb lab=VSS}
T {gated by ibias, so that kick cannot fall without it; w/l 32 so that it does not limit the pull-down} 1660 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MBH L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=lMBHs lab=VDD}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=lMBHg lab=IBIAS}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=lMBHd lab=KICK}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=lMBHb lab=VDD}
T {keeper: holds mbo off while the comparator has no tail current} 2260 -650 0 0 0.2 0.2 {}
T {wire loads written by cells/wire_loads.py: 2 fF + 1 fF a terminal, + 10 fF on a port} 0 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 480 0 0 {name=Cw_BOOST_PBIAS value=7f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 450 0 0 {name=pw_BOOST_PBIAS_p lab=BOOST_PBIAS}
C {devices/lab_pin.sym} 0 510 0 0 {name=pw_BOOST_PBIAS_m lab=VSS}
C {devices/capa.sym} 100 480 0 0 {name=Cw_BOOST_TAIL value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 100 450 0 0 {name=pw_BOOST_TAIL_p lab=BOOST_TAIL}
C {devices/lab_pin.sym} 100 510 0 0 {name=pw_BOOST_TAIL_m lab=VSS}
C {devices/capa.sym} 200 480 0 0 {name=Cw_D4 value=17f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 200 450 0 0 {name=pw_D4_p lab=D4}
C {devices/lab_pin.sym} 200 510 0 0 {name=pw_D4_m lab=VSS}
C {devices/capa.sym} 300 480 0 0 {name=Cw_G value=15f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 450 0 0 {name=pw_G_p lab=G}
C {devices/lab_pin.sym} 300 510 0 0 {name=pw_G_m lab=VSS}
C {devices/capa.sym} 400 480 0 0 {name=Cw_GM value=17f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 450 0 0 {name=pw_GM_p lab=GM}
C {devices/lab_pin.sym} 400 510 0 0 {name=pw_GM_m lab=VSS}
C {devices/capa.sym} 500 480 0 0 {name=Cw_GS value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 500 450 0 0 {name=pw_GS_p lab=GS}
C {devices/lab_pin.sym} 500 510 0 0 {name=pw_GS_m lab=VSS}
C {devices/capa.sym} 600 480 0 0 {name=Cw_IBIAS value=15f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 450 0 0 {name=pw_IBIAS_p lab=IBIAS}
C {devices/lab_pin.sym} 600 510 0 0 {name=pw_IBIAS_m lab=VSS}
C {devices/capa.sym} 700 480 0 0 {name=Cw_KICK value=6f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 700 450 0 0 {name=pw_KICK_p lab=KICK}
C {devices/lab_pin.sym} 700 510 0 0 {name=pw_KICK_m lab=VSS}
C {devices/capa.sym} 800 480 0 0 {name=Cw_KICK_TAIL value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 800 450 0 0 {name=pw_KICK_TAIL_p lab=KICK_TAIL}
C {devices/lab_pin.sym} 800 510 0 0 {name=pw_KICK_TAIL_m lab=VSS}
C {devices/capa.sym} 900 480 0 0 {name=Cw_MIRROR value=6f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 900 450 0 0 {name=pw_MIRROR_p lab=MIRROR}
C {devices/lab_pin.sym} 900 510 0 0 {name=pw_MIRROR_m lab=VSS}
C {devices/capa.sym} 1000 480 0 0 {name=Cw_RC value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1000 450 0 0 {name=pw_RC_p lab=RC}
C {devices/lab_pin.sym} 1000 510 0 0 {name=pw_RC_m lab=VSS}
C {devices/capa.sym} 1100 480 0 0 {name=Cw_TRIP value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1100 450 0 0 {name=pw_TRIP_p lab=TRIP}
C {devices/lab_pin.sym} 1100 510 0 0 {name=pw_TRIP_m lab=VSS}
C {devices/capa.sym} 1200 480 0 0 {name=Cw_X value=16f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1200 450 0 0 {name=pw_X_p lab=X}
C {devices/lab_pin.sym} 1200 510 0 0 {name=pw_X_m lab=VSS}
C {devices/capa.sym} 1300 480 0 0 {name=Cw_Y value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1300 450 0 0 {name=pw_Y_p lab=Y}
C {devices/lab_pin.sym} 1300 510 0 0 {name=pw_Y_m lab=VSS}
