v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential folded-cascode OTA with its bias network. Sizes come from mirscap/model/ota_sizes.toml through sizes.tcl.} -420 -760 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -670 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -640 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -610 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=VCMC}
C {devices/opin.sym} -400 -550 0 0 {name=p6 lab=VBIAS}
C {devices/ipin.sym} -400 -520 0 0 {name=p7 lab=IBIAS}
C {devices/iopin.sym} -400 -490 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -400 -460 0 0 {name=p9 lab=VSS}
T {BIAS NETWORK} -420 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MREF
L="tcleval([mirscap::length reference])"
W=5
nf=1
mult="tcleval([mirscap::fingers reference])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l_MREF_D lab=IBIAS}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l_MREF_G lab=IBIAS}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l_MREF_S lab=VSS}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l_MREF_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -280 -200 0 0 {name=MMVBP
L="tcleval([mirscap::length mirror_vbp])"
W=5
nf=1
mult="tcleval([mirscap::fingers mirror_vbp])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -230 0 1 {name=l_MMVBP_D lab=VBP}
C {devices/lab_pin.sym} -300 -200 0 0 {name=l_MMVBP_G lab=IBIAS}
C {devices/lab_pin.sym} -260 -170 0 1 {name=l_MMVBP_S lab=VSS}
C {devices/lab_pin.sym} -260 -200 0 1 {name=l_MMVBP_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -280 -320 0 0 {name=MDVBP
L="tcleval([mirscap::length diode_vbp])"
W=5
nf=1
mult="tcleval([mirscap::fingers diode_vbp])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -290 0 1 {name=l_MDVBP_D lab=VBP}
C {devices/lab_pin.sym} -300 -320 0 0 {name=l_MDVBP_G lab=VBP}
C {devices/lab_pin.sym} -260 -350 0 1 {name=l_MDVBP_S lab=VDDA}
C {devices/lab_pin.sym} -260 -320 0 1 {name=l_MDVBP_B lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -160 -200 0 0 {name=MMVBPC
L="tcleval([mirscap::length mirror_vbpc])"
W=5
nf=1
mult="tcleval([mirscap::fingers mirror_vbpc])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -140 -230 0 1 {name=l_MMVBPC_D lab=VBPC}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l_MMVBPC_G lab=IBIAS}
C {devices/lab_pin.sym} -140 -170 0 1 {name=l_MMVBPC_S lab=VSS}
C {devices/lab_pin.sym} -140 -200 0 1 {name=l_MMVBPC_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -160 -320 0 0 {name=MDVBPC
L="tcleval([mirscap::length diode_vbpc])"
W=5
nf=1
mult="tcleval([mirscap::fingers diode_vbpc])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -140 -290 0 1 {name=l_MDVBPC_D lab=VBPC}
C {devices/lab_pin.sym} -180 -320 0 0 {name=l_MDVBPC_G lab=VBPC}
C {devices/lab_pin.sym} -140 -350 0 1 {name=l_MDVBPC_S lab=VDDA}
C {devices/lab_pin.sym} -140 -320 0 1 {name=l_MDVBPC_B lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -40 -320 0 0 {name=MSVBNC
L="tcleval([mirscap::length source_vbnc])"
W=5
nf=1
mult="tcleval([mirscap::fingers source_vbnc])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -290 0 1 {name=l_MSVBNC_D lab=VBNC}
C {devices/lab_pin.sym} -60 -320 0 0 {name=l_MSVBNC_G lab=VBP}
C {devices/lab_pin.sym} -20 -350 0 1 {name=l_MSVBNC_S lab=VDDA}
C {devices/lab_pin.sym} -20 -320 0 1 {name=l_MSVBNC_B lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -40 -200 0 0 {name=MDVBNC
L="tcleval([mirscap::length diode_vbnc])"
W=5
nf=1
mult="tcleval([mirscap::fingers diode_vbnc])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -230 0 1 {name=l_MDVBNC_D lab=VBNC}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l_MDVBNC_G lab=VBNC}
C {devices/lab_pin.sym} -20 -170 0 1 {name=l_MDVBNC_S lab=LEVEL}
C {devices/lab_pin.sym} -20 -200 0 1 {name=l_MDVBNC_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -40 -80 0 0 {name=MLVBNC
L="tcleval([mirscap::length level_vbnc])"
W=5
nf=1
mult="tcleval([mirscap::fingers level_vbnc])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -110 0 1 {name=l_MLVBNC_D lab=LEVEL}
C {devices/lab_pin.sym} -60 -80 0 0 {name=l_MLVBNC_G lab=LEVEL}
C {devices/lab_pin.sym} -20 -50 0 1 {name=l_MLVBNC_S lab=VSS}
C {devices/lab_pin.sym} -20 -80 0 1 {name=l_MLVBNC_B lab=VSS}
T {CASCODED SINK REPLICA (VBIAS)} 60 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -320 0 0 {name=MSREP
L="tcleval([mirscap::length source_replica])"
W=5
nf=1
mult="tcleval([mirscap::fingers source_replica])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -290 0 1 {name=l_MSREP_D lab=VBIAS}
C {devices/lab_pin.sym} 60 -320 0 0 {name=l_MSREP_G lab=VBP}
C {devices/lab_pin.sym} 100 -350 0 1 {name=l_MSREP_S lab=VDDA}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l_MSREP_B lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 80 -200 0 0 {name=MREPC
L="tcleval([mirscap::length ncascode])"
W="tcleval([mirscap::cmfb replica_cascode_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l_MREPC_D lab=VBIAS}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l_MREPC_G lab=VBNC}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l_MREPC_S lab=REPD}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l_MREPC_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 -80 0 0 {name=MREP
L="tcleval([mirscap::length sink])"
W="tcleval([mirscap::cmfb replica_width])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -110 0 1 {name=l_MREP_D lab=REPD}
C {devices/lab_pin.sym} 60 -80 0 0 {name=l_MREP_G lab=VBIAS}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l_MREP_S lab=VSS}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l_MREP_B lab=VSS}
T {INPUT PAIR IN ITS OWN N-WELL} 220 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -500 0 0 {name=MTAIL
L="tcleval([mirscap::length tail])"
W=5
nf=1
mult="tcleval([mirscap::fingers tail])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -470 0 1 {name=l_MTAIL_D lab=COMMON}
C {devices/lab_pin.sym} 340 -500 0 0 {name=l_MTAIL_G lab=VBP}
C {devices/lab_pin.sym} 380 -530 0 1 {name=l_MTAIL_S lab=VDDA}
C {devices/lab_pin.sym} 380 -500 0 1 {name=l_MTAIL_B lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 280 -380 0 0 {name=MINP
L="tcleval([mirscap::length pair])"
W=5
nf=1
mult="tcleval([mirscap::fingers pair])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l_MINP_D lab=FOLDN}
C {devices/lab_pin.sym} 260 -380 0 0 {name=l_MINP_G lab=INP}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l_MINP_S lab=COMMON}
C {devices/lab_pin.sym} 300 -380 0 1 {name=l_MINP_B lab=COMMON}
C {sky130_fd_pr/pfet_01v8.sym} 440 -380 0 0 {name=MINN
L="tcleval([mirscap::length pair])"
W=5
nf=1
mult="tcleval([mirscap::fingers pair])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -350 0 1 {name=l_MINN_D lab=FOLDP}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l_MINN_G lab=INN}
C {devices/lab_pin.sym} 460 -410 0 1 {name=l_MINN_S lab=COMMON}
C {devices/lab_pin.sym} 460 -380 0 1 {name=l_MINN_B lab=COMMON}
T {FOLDED CASCODE} 220 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MSRCP
L="tcleval([mirscap::length source])"
W=5
nf=1
mult="tcleval([mirscap::fingers source])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l_MSRCP_D lab=CSP}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l_MSRCP_G lab=VBP}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l_MSRCP_S lab=VDDA}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l_MSRCP_B lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=MPCP
L="tcleval([mirscap::length pcascode])"
W=5
nf=1
mult="tcleval([mirscap::fingers pcascode])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l_MPCP_D lab=OUTP}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l_MPCP_G lab=VBPC}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l_MPCP_S lab=CSP}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l_MPCP_B lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNCP
L="tcleval([mirscap::length ncascode])"
W=5
nf=1
mult="tcleval([mirscap::fingers ncascode])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l_MNCP_D lab=OUTP}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l_MNCP_G lab=VBNC}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l_MNCP_S lab=FOLDP}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l_MNCP_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=MSINKP
L="tcleval([mirscap::length sink])"
W=5
nf=1
mult="tcleval([mirscap::fingers sink])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l_MSINKP_D lab=FOLDP}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l_MSINKP_G lab=VCMC}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l_MSINKP_S lab=VSS}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l_MSINKP_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -500 0 0 {name=MSRCN
L="tcleval([mirscap::length source])"
W=5
nf=1
mult="tcleval([mirscap::fingers source])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -470 0 1 {name=l_MSRCN_D lab=CSN}
C {devices/lab_pin.sym} 140 -500 0 0 {name=l_MSRCN_G lab=VBP}
C {devices/lab_pin.sym} 180 -530 0 1 {name=l_MSRCN_S lab=VDDA}
C {devices/lab_pin.sym} 180 -500 0 1 {name=l_MSRCN_B lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 160 -380 0 0 {name=MPCN
L="tcleval([mirscap::length pcascode])"
W=5
nf=1
mult="tcleval([mirscap::fingers pcascode])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -350 0 1 {name=l_MPCN_D lab=OUTN}
C {devices/lab_pin.sym} 140 -380 0 0 {name=l_MPCN_G lab=VBPC}
C {devices/lab_pin.sym} 180 -410 0 1 {name=l_MPCN_S lab=CSN}
C {devices/lab_pin.sym} 180 -380 0 1 {name=l_MPCN_B lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 160 -200 0 0 {name=MNCN
L="tcleval([mirscap::length ncascode])"
W=5
nf=1
mult="tcleval([mirscap::fingers ncascode])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -230 0 1 {name=l_MNCN_D lab=OUTN}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l_MNCN_G lab=VBNC}
C {devices/lab_pin.sym} 180 -170 0 1 {name=l_MNCN_S lab=FOLDN}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l_MNCN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -80 0 0 {name=MSINKN
L="tcleval([mirscap::length sink])"
W=5
nf=1
mult="tcleval([mirscap::fingers sink])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -110 0 1 {name=l_MSINKN_D lab=FOLDN}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l_MSINKN_G lab=VCMC}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l_MSINKN_S lab=VSS}
C {devices/lab_pin.sym} 180 -80 0 1 {name=l_MSINKN_B lab=VSS}
