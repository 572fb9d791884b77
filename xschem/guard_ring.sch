v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {We draw one square of the ring, ring width by ring width, as a single ptap1.
The real ring length depends on the cell that the ring encloses.} 0 -200 0 0 0.3 0.3 {}
N 0 -60 120 -60 {lab=VSS}
N 120 -60 120 -30 {lab=VSS}
N 120 30 120 60 {lab=sub!}
C {devices/iopin.sym} 0 -60 0 1 {name=p1 lab=VSS}
C {sg13g2_pr/ptap1.sym} 120 0 0 0 {name=R1
model=ptap1
spiceprefix=X
w=1.0e-6
l=1.0e-6
}
C {sg13g2_pr/sub.sym} 120 60 0 0 {name=l1 lab=sub!}
