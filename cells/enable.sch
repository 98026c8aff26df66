v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=EN}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=ENB}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=PDN}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MPULL1 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=lMPULL1d lab=EN}
C {devices/lab_pin.sym} 80 100 0 0 {name=lMPULL1g lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=lMPULL1s lab=PULL}
C {devices/lab_pin.sym} 120 100 0 1 {name=lMPULL1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MPULL2 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 1 {name=lMPULL2d lab=PULL}
C {devices/lab_pin.sym} 1880 400 0 0 {name=lMPULL2g lab=VDD}
C {devices/lab_pin.sym} 1920 430 0 1 {name=lMPULL2s lab=VSS}
C {devices/lab_pin.sym} 1920 400 0 1 {name=lMPULL2b lab=VSS}
T {weak pull-down, two in series: 1.9 ua at 1.8 v, and an open en reads as power-down} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MSP1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=lMSP1d lab=VDD}
C {devices/lab_pin.sym} 380 100 0 0 {name=lMSP1g lab=EN}
C {devices/lab_pin.sym} 420 130 0 1 {name=lMSP1s lab=SA}
C {devices/lab_pin.sym} 420 100 0 1 {name=lMSP1b lab=VDD}
T {lvt, so the falling threshold stays above 0.35 vdd at ss, -40 c} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MSP2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=lMSP2d lab=SA}
C {devices/lab_pin.sym} 680 100 0 0 {name=lMSP2g lab=EN}
C {devices/lab_pin.sym} 720 130 0 1 {name=lMSP2s lab=S}
C {devices/lab_pin.sym} 720 100 0 1 {name=lMSP2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MSN2 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=lMSN2d lab=S}
C {devices/lab_pin.sym} 980 100 0 0 {name=lMSN2g lab=EN}
C {devices/lab_pin.sym} 1020 130 0 1 {name=lMSN2s lab=SB}
C {devices/lab_pin.sym} 1020 100 0 1 {name=lMSN2b lab=VSS}
T {rising threshold under 0.65 vdd, also at ff, -40 c} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MSN1 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=lMSN1d lab=SB}
C {devices/lab_pin.sym} 1280 100 0 0 {name=lMSN1g lab=EN}
C {devices/lab_pin.sym} 1320 130 0 1 {name=lMSN1s lab=VSS}
C {devices/lab_pin.sym} 1320 100 0 1 {name=lMSN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MSPF L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=lMSPFd lab=SA}
C {devices/lab_pin.sym} 1580 100 0 0 {name=lMSPFg lab=S}
C {devices/lab_pin.sym} 1620 130 0 1 {name=lMSPFs lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=lMSPFb lab=VDD}
T {feedback pair: about 0.25 v of hysteresis, so the x clamp never sits half on} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MSNF L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=lMSNFd lab=VDD}
C {devices/lab_pin.sym} 1880 100 0 0 {name=lMSNFg lab=S}
C {devices/lab_pin.sym} 1920 130 0 1 {name=lMSNFs lab=SB}
C {devices/lab_pin.sym} 1920 100 0 1 {name=lMSNFb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=lMIP1d lab=VDD}
C {devices/lab_pin.sym} 80 400 0 0 {name=lMIP1g lab=S}
C {devices/lab_pin.sym} 120 430 0 1 {name=lMIP1s lab=EN1}
C {devices/lab_pin.sym} 120 400 0 1 {name=lMIP1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=lMIN1d lab=EN1}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMIN1g lab=S}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMIN1s lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMIN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MIP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=lMIP2d lab=VDD}
C {devices/lab_pin.sym} 680 400 0 0 {name=lMIP2g lab=EN1}
C {devices/lab_pin.sym} 720 430 0 1 {name=lMIP2s lab=ENB}
C {devices/lab_pin.sym} 720 400 0 1 {name=lMIP2b lab=VDD}
T {enb drives the x clamp one stage ahead of pdn} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MIN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=lMIN2d lab=ENB}
C {devices/lab_pin.sym} 980 400 0 0 {name=lMIN2g lab=EN1}
C {devices/lab_pin.sym} 1020 430 0 1 {name=lMIN2s lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=lMIN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MIP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=lMIP3d lab=VDD}
C {devices/lab_pin.sym} 1280 400 0 0 {name=lMIP3g lab=ENB}
C {devices/lab_pin.sym} 1320 430 0 1 {name=lMIP3s lab=PDN}
C {devices/lab_pin.sym} 1320 400 0 1 {name=lMIP3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MIN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=lMIN3d lab=PDN}
C {devices/lab_pin.sym} 1580 400 0 0 {name=lMIN3g lab=ENB}
C {devices/lab_pin.sym} 1620 430 0 1 {name=lMIN3s lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=lMIN3b lab=VSS}
T {wire loads written by cells/wire_loads.py: 2 fF + 1 fF a terminal, + 10 fF on a port} 0 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 680 0 0 {name=Cw_EN value=17f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 650 0 0 {name=pw_EN_p lab=EN}
C {devices/lab_pin.sym} 0 710 0 0 {name=pw_EN_m lab=VSS}
C {devices/capa.sym} 100 680 0 0 {name=Cw_EN1 value=6f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 100 650 0 0 {name=pw_EN1_p lab=EN1}
C {devices/lab_pin.sym} 100 710 0 0 {name=pw_EN1_m lab=VSS}
C {devices/capa.sym} 200 680 0 0 {name=Cw_ENB value=16f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 200 650 0 0 {name=pw_ENB_p lab=ENB}
C {devices/lab_pin.sym} 200 710 0 0 {name=pw_ENB_m lab=VSS}
C {devices/capa.sym} 300 680 0 0 {name=Cw_PDN value=14f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 650 0 0 {name=pw_PDN_p lab=PDN}
C {devices/lab_pin.sym} 300 710 0 0 {name=pw_PDN_m lab=VSS}
C {devices/capa.sym} 400 680 0 0 {name=Cw_PULL value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 650 0 0 {name=pw_PULL_p lab=PULL}
C {devices/lab_pin.sym} 400 710 0 0 {name=pw_PULL_m lab=VSS}
C {devices/capa.sym} 500 680 0 0 {name=Cw_S value=8f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 500 650 0 0 {name=pw_S_p lab=S}
C {devices/lab_pin.sym} 500 710 0 0 {name=pw_S_m lab=VSS}
C {devices/capa.sym} 600 680 0 0 {name=Cw_SA value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 650 0 0 {name=pw_SA_p lab=SA}
C {devices/lab_pin.sym} 600 710 0 0 {name=pw_SA_m lab=VSS}
C {devices/capa.sym} 700 680 0 0 {name=Cw_SB value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 700 650 0 0 {name=pw_SB_p lab=SB}
C {devices/lab_pin.sym} 700 710 0 0 {name=pw_SB_m lab=VSS}
