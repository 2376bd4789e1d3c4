v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {capunit: the MIM unit capacitor of the filter's capacitor arrays} -120 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=bot}
C {iopin.sym} -100 -30 0 0 {name=p1 lab=top}
C {iopin.sym} -100 30 0 0 {name=p2 lab=bot}
