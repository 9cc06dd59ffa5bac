v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {epigap.sym} 0 0 0 0 {name=x7}
C {iopin.sym} -40 -120 0 0 {name=p1 lab=net_avdd}
C {iopin.sym} 40 -120 0 0 {name=p2 lab=net_dvdd}
C {iopin.sym} 0 120 0 0 {name=p3 lab=net_vss}
C {opin.sym} 100 0 0 0 {name=p4 lab=net_vref}
C {ipin.sym} -100 -50 0 0 {name=p5 lab=net_pwrdn}
C {ipin.sym} -100 -30 0 0 {name=p6 lab=net_trim0}
C {ipin.sym} -100 -10 0 0 {name=p7 lab=net_trim1}
C {ipin.sym} -100 10 0 0 {name=p8 lab=net_trim2}
C {ipin.sym} -100 30 0 0 {name=p9 lab=net_fine0}
C {ipin.sym} -100 50 0 0 {name=p10 lab=net_fine1}
