v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MB0 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
T {ib pin 0.65 to 0.74 v at 10 ua} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 70 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 340 100 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 380 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 380 100 0 0 {name=l8 lab=VSS}
T {5 ua into the pmos bias} 300 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=MPB L=4 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 600 100 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 640 130 0 0 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 640 100 0 0 {name=l12 lab=VDD}
T {l 4 to cut the fold offset} 560 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 100 0 0 {name=MPT L=4 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 860 100 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 900 130 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 900 100 0 0 {name=l16 lab=VDD}
T {tail 10 ua, vsd 0.45 v at ss} 820 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 100 0 0 {name=MP1 L=4 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l19 lab=NG}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l20 lab=VDD}
T {fold source 5 ua} 1080 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=MP2 L=4 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 80 300 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 120 330 0 0 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 120 300 0 0 {name=l24 lab=VDD}
T {output source, vc up to vdd - 0.2 v} 40 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 300 0 0 {name=MIP L=1 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 0 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 340 300 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 380 330 0 0 {name=l27 lab=F1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l28 lab=TAIL}
T {lvt, gm 65 us, larger lowers the tail pole} 300 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 300 0 0 {name=MIN L=1 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 270 0 0 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 600 300 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 640 330 0 0 {name=l31 lab=F2}
C {devices/lab_pin.sym} 640 300 0 0 {name=l32 lab=TAIL}
T {lvt, gm 65 us, larger lowers the tail pole} 560 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l33 lab=F1}
C {devices/lab_pin.sym} 860 300 0 0 {name=l34 lab=NG}
C {devices/lab_pin.sym} 900 330 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 900 300 0 0 {name=l36 lab=VSS}
T {w/l 1 halves their offset share} 820 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 0 0 {name=MN2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 270 0 0 {name=l37 lab=F2}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l38 lab=NG}
C {devices/lab_pin.sym} 1160 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l40 lab=VSS}
T {w/l 1 halves their offset share} 1080 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MNC1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l41 lab=NG}
C {devices/lab_pin.sym} 80 500 0 0 {name=l42 lab=VCN}
C {devices/lab_pin.sym} 120 530 0 0 {name=l43 lab=F1}
C {devices/lab_pin.sym} 120 500 0 0 {name=l44 lab=VSS}
T {fold cascode 5 ua} 40 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 500 0 0 {name=MNC2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 470 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 340 500 0 0 {name=l46 lab=VCN}
C {devices/lab_pin.sym} 380 530 0 0 {name=l47 lab=F2}
C {devices/lab_pin.sym} 380 500 0 0 {name=l48 lab=VSS}
T {fold cascode 5 ua} 300 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 500 0 0 {name=MPB2 L=4 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 470 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 600 500 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 640 530 0 0 {name=l51 lab=VCN}
C {devices/lab_pin.sym} 640 500 0 0 {name=l52 lab=VDD}
T {2.5 ua into the cascode bias} 560 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 500 0 0 {name=MBC L=6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l53 lab=VCN}
C {devices/lab_pin.sym} 860 500 0 0 {name=l54 lab=VCN}
C {devices/lab_pin.sym} 900 530 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 900 500 0 0 {name=l56 lab=VSS}
T {long diode puts vcn near 1.1 v} 820 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 700 0 0 {name=CC W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 670 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 100 730 0 0 {name=l58 lab=VSS}
T {ugf 28 to 39 mhz, under a quarter of the fold pole} 40 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 500 0 0 {name=MB2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 470 0 0 {name=l59 lab=CEILING}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l60 lab=IB}
C {devices/lab_pin.sym} 1160 530 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l62 lab=VSS}
T {5 ua into the ceiling reference, as mb1} 1080 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 700 0 0 {name=MR L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 670 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 340 700 0 0 {name=l64 lab=CEILING}
C {devices/lab_pin.sym} 380 730 0 0 {name=l65 lab=CEILING}
C {devices/lab_pin.sym} 380 700 0 0 {name=l66 lab=VDD}
T {ceiling reference, same type and l as mk; 160 times its density; w 2, as the narrow-width threshold of w 1 let mk leak 38 na when hot} 300 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 700 0 0 {name=MK L=0.5 W=320 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 670 0 0 {name=l67 lab=OUT}
C {devices/lab_pin.sym} 600 700 0 0 {name=l68 lab=CEILING}
C {devices/lab_pin.sym} 640 730 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 640 700 0 0 {name=l70 lab=VDD}
T {ceiling on vc; w 320 sinks the mc gate charge kicked up when z is released} 560 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 700 0 0 {name=CK W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 880 670 0 0 {name=l71 lab=CEILING}
C {devices/lab_pin.sym} 880 730 0 0 {name=l72 lab=VDD}
T {1.8 pf holds the mk gate to vdd through the kick} 820 825 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MOC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=lMOCd lab=OUT}
C {devices/lab_pin.sym} 80 -400 0 0 {name=lMOCg lab=ENB}
C {devices/lab_pin.sym} 120 -370 0 1 {name=lMOCs lab=VSS}
C {devices/lab_pin.sym} 120 -400 0 1 {name=lMOCb lab=VSS}
T {vc to vss: mc off, output defined} 160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MIBC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=lMIBCd lab=IB}
C {devices/lab_pin.sym} 380 -400 0 0 {name=lMIBCg lab=ENB}
C {devices/lab_pin.sym} 420 -370 0 1 {name=lMIBCs lab=VSS}
C {devices/lab_pin.sym} 420 -400 0 1 {name=lMIBCb lab=VSS}
T {tail and ceiling sinks off} 460 -450 0 0 0.2 0.2 {}
T {wire loads written by cells/wire_loads.py: 2 fF + 1 fF a terminal, + 10 fF on a port} 0 995 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1075 0 0 {name=Cw_CEILING value=7f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 1045 0 0 {name=pw_CEILING_p lab=CEILING}
C {devices/lab_pin.sym} 0 1105 0 0 {name=pw_CEILING_m lab=VSS}
C {devices/capa.sym} 100 1075 0 0 {name=Cw_ENB value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 100 1045 0 0 {name=pw_ENB_p lab=ENB}
C {devices/lab_pin.sym} 100 1105 0 0 {name=pw_ENB_m lab=VSS}
C {devices/capa.sym} 200 1075 0 0 {name=Cw_F1 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 200 1045 0 0 {name=pw_F1_p lab=F1}
C {devices/lab_pin.sym} 200 1105 0 0 {name=pw_F1_m lab=VSS}
C {devices/capa.sym} 300 1075 0 0 {name=Cw_F2 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 1045 0 0 {name=pw_F2_p lab=F2}
C {devices/lab_pin.sym} 300 1105 0 0 {name=pw_F2_m lab=VSS}
C {devices/capa.sym} 400 1075 0 0 {name=Cw_IB value=17f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 1045 0 0 {name=pw_IB_p lab=IB}
C {devices/lab_pin.sym} 400 1105 0 0 {name=pw_IB_m lab=VSS}
C {devices/capa.sym} 500 1075 0 0 {name=Cw_INN value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 500 1045 0 0 {name=pw_INN_p lab=INN}
C {devices/lab_pin.sym} 500 1105 0 0 {name=pw_INN_m lab=VSS}
C {devices/capa.sym} 600 1075 0 0 {name=Cw_INP value=13f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 1045 0 0 {name=pw_INP_p lab=INP}
C {devices/lab_pin.sym} 600 1105 0 0 {name=pw_INP_m lab=VSS}
C {devices/capa.sym} 700 1075 0 0 {name=Cw_NG value=6f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 700 1045 0 0 {name=pw_NG_p lab=NG}
C {devices/lab_pin.sym} 700 1105 0 0 {name=pw_NG_m lab=VSS}
C {devices/capa.sym} 800 1075 0 0 {name=Cw_OUT value=17f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 800 1045 0 0 {name=pw_OUT_p lab=OUT}
C {devices/lab_pin.sym} 800 1105 0 0 {name=pw_OUT_m lab=VSS}
C {devices/capa.sym} 900 1075 0 0 {name=Cw_TAIL value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 900 1045 0 0 {name=pw_TAIL_p lab=TAIL}
C {devices/lab_pin.sym} 900 1105 0 0 {name=pw_TAIL_m lab=VSS}
C {devices/capa.sym} 1000 1075 0 0 {name=Cw_VBP value=9f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1000 1045 0 0 {name=pw_VBP_p lab=VBP}
C {devices/lab_pin.sym} 1000 1105 0 0 {name=pw_VBP_m lab=VSS}
C {devices/capa.sym} 1100 1075 0 0 {name=Cw_VCN value=7f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1100 1045 0 0 {name=pw_VCN_p lab=VCN}
C {devices/lab_pin.sym} 1100 1105 0 0 {name=pw_VCN_m lab=VSS}
