v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -260 1500 -260 {}
T {chop2.sch  chopper CH2 between the drains and the mirror} -560 -300 0 0 0.4 0.4 {}
T {typed out by xschem/gen/chop.py} -560 -240 0 0 0.2 0.2 {}
T {2 um / 0.45 um: its channel charge lands on o1, the Miller
node, at every swap, so it is kept small. It carries no DC
current. 2.5 kOhm at the mirror's 1.37 V (ss, 3.0 V, 85 C)
with the drains' 0.3 pF puts a pole near 210 MHz, well above
the crossover.} -560 300 0 0 0.25 0.25 {}
N 20 90 20 70 {lab=y}
N 20 150 20 170 {lab=g}
N -20 120 -40 120 {lab=p1}
N 20 120 100 120 {lab=vss}
N 300 90 300 70 {lab=x}
N 300 150 300 170 {lab=o1}
N 260 120 240 120 {lab=p1}
N 300 120 380 120 {lab=vss}
N 580 90 580 70 {lab=x}
N 580 150 580 170 {lab=g}
N 540 120 520 120 {lab=p2}
N 580 120 660 120 {lab=vss}
N 860 90 860 70 {lab=y}
N 860 150 860 170 {lab=o1}
N 820 120 800 120 {lab=p2}
N 860 120 940 120 {lab=vss}
C {devices/iopin.sym} -520 -60 0 1 {name=p1 lab=vss sim_pinnumber=1}
C {devices/iopin.sym} -520 -20 0 1 {name=p2 lab=x sim_pinnumber=2}
C {devices/iopin.sym} -520 20 0 1 {name=p3 lab=y sim_pinnumber=3}
C {devices/iopin.sym} -520 60 0 1 {name=p4 lab=g sim_pinnumber=4}
C {devices/iopin.sym} -520 100 0 1 {name=p5 lab=o1 sim_pinnumber=5}
C {devices/ipin.sym} -520 140 0 0 {name=p6 lab=p1 sim_pinnumber=6}
C {devices/ipin.sym} -520 180 0 0 {name=p7 lab=p2 sim_pinnumber=7}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 170 0 0 {name=l2 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -40 120 0 0 {name=l3 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 100 120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 120 0 0 {name=MS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 300 170 0 0 {name=l6 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 240 120 0 0 {name=l7 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 380 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 120 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 0 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 170 0 0 {name=l10 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 520 120 0 0 {name=l11 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 660 120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=MS4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 0 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 860 170 0 0 {name=l14 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 800 120 0 0 {name=l15 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 940 120 0 1 {name=l16 sig_type=std_logic lab=vss}
