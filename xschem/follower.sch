v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -360 -300 1500 -300 {}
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
N -20 120 -100 120 {lab=vbf}
N 20 120 100 120 {lab=vss}
N 20 150 20 220 {lab=vss}
C {devices/iopin.sym} -340 -240 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -340 -200 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=o2 sim_pinnumber=3}
C {devices/ipin.sym} -200 240 0 0 {name=p4 lab=vbn sim_pinnumber=4}
C {devices/lab_pin.sym} -100 120 0 0 {name=l9 sig_type=std_logic lab=vbf}
C {devices/opin.sym} 240 0 0 0 {name=p5 lab=out sim_pinnumber=5}
C {devices/ipin.sym} -200 -40 0 0 {name=p6 lab=pd sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=M8 l=0.6u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M9 l=1u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l4 sig_type=std_logic lab=vss}
T {o2 to vss in power-down, M8 off.
1u/2u sinks about 0.1 mA, so o2
falls in tens of ns and the kick
through Cc stays within o1's clamp} 560 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -120 0 0 {name=MPO l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l5 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l6 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M9's gate line vbf joins vbn once en is up,
so the sink waits for the bias and the loop
at wake-up and out stays near vcm.
en charges in about 2 us through MEP's
100 um channel into MEC's 200 um2 of gate} 900 -250 0 0 0.2 0.2 {}
T {pass, about 2 kOhm
with en at vdd} 1100 20 0 0 0.2 0.2 {}
T {en, vbf to vss in power-down,
M9 off at once} 1300 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -120 0 0 {name=MEP l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l13 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MEC l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 130 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MSW l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l21 sig_type=std_logic lab=vbf}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -60 0 0 {name=MEN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l22 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l23 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MPF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l26 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l27 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l29 sig_type=std_logic lab=vss}
