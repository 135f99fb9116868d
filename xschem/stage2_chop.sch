v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -260 1500 -260 {}
T {stage2_chop.sch  stage2 with M7 for the chopped first stage} -560 -300 0 0 0.4 0.4 {}
T {load, 18 x bias PMOS, 360 uA.
1 uA/um keeps Vsd,sat near 0.2 V
for the top of the swing.} 360 -100 0 0 0.25 0.25 {}
T {18 um: Vgs about 30 mV above stage2's M7,
so V(o1) meets the mirror's Vgs (dV near 0),
since both chopped offsets scale with dV} 360 200 0 0 0.25 0.25 {}
T {Cc 2.65 pF, GBW near 90 MHz:
loop gain at 200 kHz for THD
below -71.5 dBc} 980 100 0 0 0.25 0.25 {}
T {Rz 5.8 kOhm, 1.16 x RB in the same rppd.
Its zero near 1.2 x the crossover cancels
the mirror doublet and the inn pole, and
Rz - 1/gm7 tracks RB over the corners.} 980 240 0 0 0.25 0.25 {}
N 220 -90 220 -110 {lab=vdd}
N 220 -30 220 -10 {lab=o2}
N 180 -60 160 -60 {lab=vbp}
N 220 -60 300 -60 {lab=vdd}
N 220 210 220 190 {lab=o2}
N 220 270 220 290 {lab=vss}
N 180 240 160 240 {lab=o1}
N 220 240 300 240 {lab=vss}
N 220 -10 220 90 {lab=o2}
N 220 90 220 190 {lab=o2}
N 220 90 800 90 {lab=o2}
N 800 150 800 200 {lab=nz}
N 800 200 800 250 {lab=nz}
N 800 310 800 340 {lab=o1}
C {devices/iopin.sym} -520 -60 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -520 -20 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -520 20 0 0 {name=p3 lab=o1 sim_pinnumber=3}
C {devices/ipin.sym} -520 60 0 0 {name=p4 lab=vbp sim_pinnumber=4}
C {devices/opin.sym} -520 100 0 0 {name=p5 lab=o2 sim_pinnumber=5}
C {devices/ipin.sym} -520 140 0 0 {name=p6 lab=pd sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=M6 l=1u w=360u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=M7 l=1u w=18u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 240 0 0 {name=l5 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 300 240 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 90 0 0 {name=l7 sig_type=std_logic lab=o2}
C {sg13g2_pr/cap_cmim.sym} 800 120 0 0 {name=CC model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 200 0 0 {name=l8 sig_type=std_logic lab=nz}
C {sg13g2_pr/rppd.sym} 800 280 0 0 {name=RZ w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 340 0 0 {name=l9 sig_type=std_logic lab=o1}
T {o1 to vss in power-down, M7 off.
2u/0.5u, about 0.5 kOhm, holds o1
near vss while o2's fall couples
through Cc; 2 fF more on o1} 360 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MCL l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 480 0 0 {name=l10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 220 450 0 1 {name=l11 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 220 480 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 510 0 1 {name=l13 sig_type=std_logic lab=vss}
