.subckt top A B
xa A B pair
XM3 A B B B sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
.ends
.subckt pair A B
XM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=1 W=25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XM2 B A 0 0 sky130_fd_pr__nfet_01v8 L=4 W=25 nf=1
XR1 A B 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
.ends
