v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -260 -160 560 -160 {}
T {divider.sch  feedback divider in rsil} -260 -200 0 0 0.4 0.4 {}
T {upper string, 9 x 1 kOhm, out to fb} -260 -100 0 0 0.3 0.3 {}
T {lower unit, 1 kOhm, fb to ref} -260 700 0 0 0.3 0.3 {}
T {1 kOhm unit, w 1 um for matching and low 1/f.
l 144.4 um gives 1.000 kOhm in ngspice at tt, 27 C. The symbol's
R label reads 1.010 kOhm because its formula omits the model's
0.01 um width offset (xw).} 140 -30 0 0 0.25 0.25 {}
N -80 -60 0 -60 {lab=out}
N 0 -60 0 -30 {lab=out}
N 0 30 0 50 {}
N 0 110 0 130 {}
N 0 190 0 210 {}
N 0 270 0 290 {}
N 0 350 0 370 {}
N 0 430 0 450 {}
N 0 510 0 530 {}
N 0 590 0 610 {}
N 0 670 0 680 {lab=fb}
N 0 680 0 690 {lab=fb}
N 0 680 80 680 {lab=fb}
N 0 750 0 780 {lab=ref}
N -80 780 0 780 {lab=ref}
C {devices/ipin.sym} -80 -60 0 0 {name=p1 lab=out sim_pinnumber=1}
C {devices/opin.sym} 80 680 0 0 {name=p2 lab=fb sim_pinnumber=2}
C {devices/ipin.sym} -80 780 0 0 {name=p3 lab=ref sim_pinnumber=3}
C {devices/iopin.sym} -80 860 0 1 {name=p4 lab=vss sim_pinnumber=4}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=1e-6 l=144.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 80 0 0 {name=R2 w=1e-6 l=144.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 160 0 0 {name=R3 w=1e-6 l=144.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 240 0 0 {name=R4 w=1e-6 l=144.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 320 0 0 {name=R5 w=1e-6 l=144.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 400 0 0 {name=R6 w=1e-6 l=144.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 480 0 0 {name=R7 w=1e-6 l=144.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 560 0 0 {name=R8 w=1e-6 l=144.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 640 0 0 {name=R9 w=1e-6 l=144.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 720 0 0 {name=R10 w=1e-6 l=144.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
