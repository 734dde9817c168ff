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
L 7 -100 0 -80 0 {}
T {VDDC} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDC dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 40 -80 40 {}
T {EN} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
L 7 -100 60 -80 60 {}
T {IP} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IP dir=in}
L 7 -100 80 -80 80 {}
T {IN} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IN dir=in}
L 7 -100 100 -80 100 {}
T {QP} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=QP dir=in}
L 7 -100 120 -80 120 {}
T {QN} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=QN dir=in}
L 7 80 0 100 0 {}
T {LO_IP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=LO_IP dir=out}
L 7 80 20 100 20 {}
T {LO_IN} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=LO_IN dir=out}
L 7 80 40 100 40 {}
T {LO_QP} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=LO_QP dir=out}
L 7 80 60 100 60 {}
T {LO_QN} 75 54 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=LO_QN dir=out}
T {@symname} 0 165 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
