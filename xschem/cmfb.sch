v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB. CC sense the outputs onto VCMC. CS are refreshed between VCM and VBIAS in P2} -420 -800 0 0 0.4 0.4 {}
T {and join the outputs and VCMC in P1. The VCMC and VBIAS sides open first (P1, P2) and the output and VCM} -420 -775 0 0 0.4 0.4 {}
T {sides after them (P1D, P2D), so only the first switch's charge reaches CS. Sizes come from sizes.tcl.} -420 -750 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -400 -670 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=VBIAS}
C {devices/opin.sym} -400 -580 0 0 {name=p5 lab=VCMC}
C {devices/ipin.sym} -400 -550 0 0 {name=p6 lab=P1}
C {devices/ipin.sym} -400 -520 0 0 {name=p7 lab=P1D}
C {devices/ipin.sym} -400 -490 0 0 {name=p8 lab=P2}
C {devices/ipin.sym} -400 -460 0 0 {name=p9 lab=P2D}
C {devices/ipin.sym} -400 -430 0 0 {name=p10 lab=RST}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=VDDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p12 lab=VSS}
T {CAPACITORS} -420 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 -220 0 0 {name=XCCP
W="tcleval([mirscap::cmfb capacitor_side])"
L="tcleval([mirscap::cmfb capacitor_side])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -250 0 1 {name=l_XCCP_c0 lab=VCMC}
C {devices/lab_pin.sym} -380 -190 0 1 {name=l_XCCP_c1 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -220 0 0 {name=XCCN
W="tcleval([mirscap::cmfb capacitor_side])"
L="tcleval([mirscap::cmfb capacitor_side])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l_XCCN_c0 lab=VCMC}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l_XCCN_c1 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 -80 0 0 {name=XCSP
W="tcleval([mirscap::cmfb capacitor_side])"
L="tcleval([mirscap::cmfb capacitor_side])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -110 0 1 {name=l_XCSP_c0 lab=YP}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l_XCSP_c1 lab=XP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -80 0 0 {name=XCSN
W="tcleval([mirscap::cmfb capacitor_side])"
L="tcleval([mirscap::cmfb capacitor_side])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l_XCSN_c0 lab=YN}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l_XCSN_c1 lab=XN}
T {CP: VCMC to YP in P1} -20 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MNCP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_level_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l_MNCP_D lab=YP}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l_MNCP_G lab=P1}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l_MNCP_S lab=VCMC}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l_MNCP_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -640 0 0 {name=MIPCP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -610 0 1 {name=l_MIPCP_D lab=P1B_CP}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l_MIPCP_G lab=P1}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l_MIPCP_S lab=VDDD}
C {devices/lab_pin.sym} 120 -640 0 1 {name=l_MIPCP_B lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -560 0 0 {name=MINCP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -590 0 1 {name=l_MINCP_D lab=P1B_CP}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l_MINCP_G lab=P1}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l_MINCP_S lab=VSS}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l_MINCP_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MNDCP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::dummy level])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l_MNDCP_D lab=VCMC}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l_MNDCP_G lab=P1B_CP}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l_MNDCP_S lab=VCMC}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l_MNDCP_B lab=VSS}
T {CN: VCMC to YN in P1} -20 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNCN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_level_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l_MNCN_D lab=YN}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l_MNCN_G lab=P1}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l_MNCN_S lab=VCMC}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l_MNCN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -440 0 0 {name=MIPCN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l_MIPCN_D lab=P1B_CN}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l_MIPCN_G lab=P1}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l_MIPCN_S lab=VDDD}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l_MIPCN_B lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -360 0 0 {name=MINCN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l_MINCN_D lab=P1B_CN}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l_MINCN_G lab=P1}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l_MINCN_S lab=VSS}
C {devices/lab_pin.sym} 120 -360 0 1 {name=l_MINCN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNDCN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::dummy level])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l_MNDCN_D lab=VCMC}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l_MNDCN_G lab=P1B_CN}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l_MNDCN_S lab=VCMC}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l_MNDCN_B lab=VSS}
T {OP: OUTP to XP in P1D} 380 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=MNOP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l_MNOP_D lab=XP}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l_MNOP_G lab=P1D}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l_MNOP_S lab=OUTP}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l_MNOP_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MPOP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l_MPOP_D lab=XP}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l_MPOP_G lab=P1DB_OP}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l_MPOP_S lab=OUTP}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l_MPOP_B lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -640 0 0 {name=MIPOP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -610 0 1 {name=l_MIPOP_D lab=P1DB_OP}
C {devices/lab_pin.sym} 580 -640 0 0 {name=l_MIPOP_G lab=P1D}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l_MIPOP_S lab=VDDD}
C {devices/lab_pin.sym} 620 -640 0 1 {name=l_MIPOP_B lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -560 0 0 {name=MINOP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l_MINOP_D lab=P1DB_OP}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l_MINOP_G lab=P1D}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l_MINOP_S lab=VSS}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l_MINOP_B lab=VSS}
T {ON: OUTN to XN in P1D} 380 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MNON
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l_MNON_D lab=XN}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l_MNON_G lab=P1D}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l_MNON_S lab=OUTN}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l_MNON_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPON
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l_MPON_D lab=XN}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l_MPON_G lab=P1DB_ON}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l_MPON_S lab=OUTN}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l_MPON_B lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=MIPON
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l_MIPON_D lab=P1DB_ON}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l_MIPON_G lab=P1D}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l_MIPON_S lab=VDDD}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l_MIPON_B lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -360 0 0 {name=MINON
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l_MINON_D lab=P1DB_ON}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l_MINON_G lab=P1D}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l_MINON_S lab=VSS}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l_MINON_B lab=VSS}
T {BP: VBIAS to YP in P2} -20 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNBP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_level_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l_MNBP_D lab=YP}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l_MNBP_G lab=P2}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l_MNBP_S lab=VBIAS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l_MNBP_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -240 0 0 {name=MIPBP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l_MIPBP_D lab=P2B_BP}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l_MIPBP_G lab=P2}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l_MIPBP_S lab=VDDD}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l_MIPBP_B lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -160 0 0 {name=MINBP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l_MINBP_D lab=P2B_BP}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l_MINBP_G lab=P2}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l_MINBP_S lab=VSS}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l_MINBP_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNDBP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::dummy level])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l_MNDBP_D lab=YP}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l_MNDBP_G lab=P2B_BP}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l_MNDBP_S lab=YP}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l_MNDBP_B lab=VSS}
T {BN: VBIAS to YN in P2} -20 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNBN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_level_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MNBN_D lab=YN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MNBN_G lab=P2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MNBN_S lab=VBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MNBN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -40 0 0 {name=MIPBN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l_MIPBN_D lab=P2B_BN}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l_MIPBN_G lab=P2}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l_MIPBN_S lab=VDDD}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l_MIPBN_B lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MINBN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 10 0 1 {name=l_MINBN_D lab=P2B_BN}
C {devices/lab_pin.sym} 80 40 0 0 {name=l_MINBN_G lab=P2}
C {devices/lab_pin.sym} 120 70 0 1 {name=l_MINBN_S lab=VSS}
C {devices/lab_pin.sym} 120 40 0 1 {name=l_MINBN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNDBN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::dummy level])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_MNDBN_D lab=YN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_MNDBN_G lab=P2B_BN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MNDBN_S lab=YN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_MNDBN_B lab=VSS}
T {MP: VCM to XP in P2D} 380 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MNMP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l_MNMP_D lab=XP}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l_MNMP_G lab=P2D}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l_MNMP_S lab=VCM}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l_MNMP_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPMP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l_MPMP_D lab=XP}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l_MPMP_G lab=P2DB_MP}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l_MPMP_S lab=VCM}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l_MPMP_B lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=MIPMP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l_MIPMP_D lab=P2DB_MP}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l_MIPMP_G lab=P2D}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l_MIPMP_S lab=VDDD}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l_MIPMP_B lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MINMP
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l_MINMP_D lab=P2DB_MP}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l_MINMP_G lab=P2D}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l_MINMP_S lab=VSS}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l_MINMP_B lab=VSS}
T {MN: VCM to XN in P2D} 380 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNMN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MNMN_D lab=XN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MNMN_G lab=P2D}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MNMN_S lab=VCM}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MNMN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPMN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 30 0 1 {name=l_MPMN_D lab=XN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l_MPMN_G lab=P2DB_MN}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l_MPMN_S lab=VCM}
C {devices/lab_pin.sym} 520 0 0 1 {name=l_MPMN_B lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MIPMN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_pfet_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l_MIPMN_D lab=P2DB_MN}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l_MIPMN_G lab=P2D}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l_MIPMN_S lab=VDDD}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l_MIPMN_B lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MINMN
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb inverter_nfet_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 10 0 1 {name=l_MINMN_D lab=P2DB_MN}
C {devices/lab_pin.sym} 580 40 0 0 {name=l_MINMN_G lab=P2D}
C {devices/lab_pin.sym} 620 70 0 1 {name=l_MINMN_S lab=VSS}
C {devices/lab_pin.sym} 620 40 0 1 {name=l_MINMN_B lab=VSS}
T {START-UP. While RST holds the outputs at VCM, a diode at the replica's current density and start_ratio times} -420 100 0 0 0.4 0.4 {}
T {its width and current sets VCMC through ST. MNBC copies the replica's current from VBIAS, MPBX and MPBO} -420 125 0 0 0.4 0.4 {}
T {multiply it into MNBD. Outside RST, MNBE cuts the copy's current and MPBU holds the mirror's gates at VDDD.} -420 150 0 0 0.4 0.4 {}
T {BE: copy enabled in RST} -20 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNBE
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_level_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MNBE_D lab=STARTP}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MNBE_G lab=RST}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_MNBE_S lab=STARTC}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_MNBE_B lab=VSS}
T {BU: mirror held off outside RST} 780 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=MPBU
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb switch_level_width])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 290 0 1 {name=l_MPBU_D lab=STARTP}
C {devices/lab_pin.sym} 780 260 0 0 {name=l_MPBU_G lab=RST}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_MPBU_S lab=VDDD}
C {devices/lab_pin.sym} 820 260 0 1 {name=l_MPBU_B lab=VDDD}
T {BC: copy of the replica} -20 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNBC
L="tcleval([mirscap::length sink])"
W="tcleval([mirscap::cmfb replica_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_MNBC_D lab=STARTC}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_MNBC_G lab=VBIAS}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_MNBC_S lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_MNBC_B lab=VSS}
T {BX, BO: current times start_ratio} 180 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MPBX
L="tcleval([mirscap::length source_replica])"
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 290 0 1 {name=l_MPBX_D lab=STARTP}
C {devices/lab_pin.sym} 180 260 0 0 {name=l_MPBX_G lab=STARTP}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_MPBX_S lab=VDDD}
C {devices/lab_pin.sym} 220 260 0 1 {name=l_MPBX_B lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MPBO
L="tcleval([mirscap::length source_replica])"
W=5
nf=1
mult="tcleval([mirscap::cmfb start_ratio])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 290 0 1 {name=l_MPBO_D lab=START}
C {devices/lab_pin.sym} 380 260 0 0 {name=l_MPBO_G lab=STARTP}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_MPBO_S lab=VDDD}
C {devices/lab_pin.sym} 420 260 0 1 {name=l_MPBO_B lab=VDDD}
T {BD: diode at the replica's density} 380 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNBD
L="tcleval([mirscap::length sink])"
W="tcleval([mirscap::cmfb replica_width])"
nf=1
mult="tcleval([mirscap::cmfb start_ratio])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_MNBD_D lab=START}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_MNBD_G lab=START}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_MNBD_S lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l_MNBD_B lab=VSS}
T {ST: START to VCMC in RST} 580 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNST
L="tcleval([mirscap::cmfb switch_length])"
W="tcleval([mirscap::cmfb start_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_MNST_D lab=VCMC}
C {devices/lab_pin.sym} 580 260 0 0 {name=l_MNST_G lab=RST}
C {devices/lab_pin.sym} 620 290 0 1 {name=l_MNST_S lab=START}
C {devices/lab_pin.sym} 620 260 0 1 {name=l_MNST_B lab=VSS}
