* ccii_zout -- generated from cells/ccii_zout.sch by make lvs-netlists, for LVS, do not edit
.subckt ccii_zout G D Z VC VSS
*.PININFO G:B D:B Z:B VC:B VSS:B
XMZ D G VSS VSS sky130_fd_pr__nfet_01v8 L=5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC Z VC D VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
