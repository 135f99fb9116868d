v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -360 -300 560 -300 {}
T {follower.sch  NMOS source follower output stage} -360 -340 0 0 0.4 0.4 {}
T {follower, bulk at vss. 5 uA/um keeps
its Vgs low for the top of the swing.
L 0.6 um for threshold} 150 -190 0 0 0.2 0.2 {}
T {sink, 30 times MN1, 600 uA. 2 uA/um
keeps Vds,sat near 0.15 V for the
bottom of the swing} 150 150 0 0 0.2 0.2 {}
N 20 -150 20 -220 {lab=vdd}
N -20 -120 -200 -120 {lab=o2}
N 20 -120 100 -120 {lab=vss}
N 20 -90 20 0 {lab=out}
N 20 0 20 90 {lab=out}
N 20 0 240 0 {lab=out}
N -20 120 -200 120 {lab=vbn}
N 20 120 100 120 {lab=vss}
N 20 150 20 220 {lab=vss}
C {devices/iopin.sym} -340 -240 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -340 -200 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=o2 sim_pinnumber=3}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=vbn sim_pinnumber=4}
C {devices/opin.sym} 240 0 0 0 {name=p5 lab=out sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=M8 l=0.6u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M9 l=1u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l4 sig_type=std_logic lab=vss}
