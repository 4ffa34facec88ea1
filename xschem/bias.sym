v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
B 5 97.5 -162.5 102.5 -157.5 {name=VDD dir=inout}
L 4 80 -160 100 -160 {}
T {VDD} 75 -165 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=VSS dir=inout}
L 4 80 -120 100 -120 {}
T {VSS} 75 -125 0 1 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=IREF dir=in}
L 4 -100 -160 -80 -160 {}
T {IREF} -75 -165 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=VB dir=out}
L 4 80 -80 100 -80 {}
T {VB} 75 -85 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VQG dir=out}
L 4 80 -40 100 -40 {}
T {VQG} 75 -45 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VLB dir=out}
L 4 80 0 100 0 {}
T {VLB} 75 -5 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VBA dir=out}
L 4 80 40 100 40 {}
T {VBA} 75 35 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=NBLO dir=out}
L 4 80 80 100 80 {}
T {NBLO} 75 75 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=NBOTA dir=out}
L 4 80 120 100 120 {}
T {NBOTA} 75 115 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=GMSENSE dir=inout}
L 4 80 160 100 160 {}
T {GMSENSE} 75 155 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 10 0 0 0.2 0.2 {}
