v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=inout}
L 4 -120 0 -80 0 {}
T {VIN} -75 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IBIAS dir=in}
L 4 -120 40 -80 40 {}
T {IBIAS} -75 34 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=NBIAS dir=out}
L 4 80 0 120 0 {}
T {NBIAS} 75 -6 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=EN dir=in}
L 4 -120 60 -80 60 {}
T {EN} -75 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ENB dir=in}
L 4 -120 80 -80 80 {}
T {ENB} -75 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=FAST dir=in}
L 4 -120 100 -80 100 {}
T {FAST} -75 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=FASTB dir=in}
L 4 -120 120 -80 120 {}
T {FASTB} -75 114 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VDDC dir=out}
L 4 80 20 120 20 {}
T {VDDC} 75 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=SENSE dir=in}
L 4 80 40 120 40 {}
T {SENSE} 75 34 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} -60 165 0 0 0.2 0.2 {}
