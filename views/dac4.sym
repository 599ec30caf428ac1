v {xschem version=3.4.7 file_version=1.2
* dac4 symbol, written by allcal views dac4 from the build
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 -120 180 120 180 {}
L 4 -120 -180 -120 180 {}
L 4 120 -180 120 180 {}
B 5 -42.5 -202.5 -37.5 -197.5 {name=VDD dir=inout}
L 4 -40 -200 -40 -180 {}
B 5 37.5 -202.5 42.5 -197.5 {name=VDDD dir=inout}
L 4 40 -200 40 -180 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 0 200 0 180 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=IREF dir=in}
L 4 -140 -160 -120 -160 {}
B 5 137.5 -12.5 142.5 -7.5 {name=IOUTP dir=out}
L 4 140 -10 120 -10 {}
B 5 137.5 7.5 142.5 12.5 {name=IOUTN dir=out}
L 4 140 10 120 10 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=T0 dir=in}
L 4 -140 -140 -120 -140 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=T1 dir=in}
L 4 -140 -120 -120 -120 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=T2 dir=in}
L 4 -140 -100 -120 -100 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=T3 dir=in}
L 4 -140 -80 -120 -80 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=T4 dir=in}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=T5 dir=in}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=T6 dir=in}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=T7 dir=in}
L 4 -140 0 -120 0 {}
B 5 -142.5 17.5 -137.5 22.5 {name=T8 dir=in}
L 4 -140 20 -120 20 {}
B 5 -142.5 37.5 -137.5 42.5 {name=T9 dir=in}
L 4 -140 40 -120 40 {}
B 5 -142.5 57.5 -137.5 62.5 {name=T10 dir=in}
L 4 -140 60 -120 60 {}
B 5 -142.5 77.5 -137.5 82.5 {name=T11 dir=in}
L 4 -140 80 -120 80 {}
B 5 -142.5 97.5 -137.5 102.5 {name=T12 dir=in}
L 4 -140 100 -120 100 {}
B 5 -142.5 117.5 -137.5 122.5 {name=T13 dir=in}
L 4 -140 120 -120 120 {}
B 5 -142.5 137.5 -137.5 142.5 {name=T14 dir=in}
L 4 -140 140 -120 140 {}
B 5 -142.5 157.5 -137.5 162.5 {name=TSP dir=in}
L 4 -140 160 -120 160 {}
T {VDD} -50 -175 0 0 0.2 0.2 {}
T {VDDD} 30 -175 0 0 0.2 0.2 {}
T {VSS} -10 163 0 0 0.2 0.2 {}
T {IREF} -115 -166 0 0 0.2 0.2 {}
T {IOUTP} 115 -16 0 1 0.2 0.2 {}
T {IOUTN} 115 4 0 1 0.2 0.2 {}
T {T0} -115 -146 0 0 0.2 0.2 {}
T {T1} -115 -126 0 0 0.2 0.2 {}
T {T2} -115 -106 0 0 0.2 0.2 {}
T {T3} -115 -86 0 0 0.2 0.2 {}
T {T4} -115 -66 0 0 0.2 0.2 {}
T {T5} -115 -46 0 0 0.2 0.2 {}
T {T6} -115 -26 0 0 0.2 0.2 {}
T {T7} -115 -6 0 0 0.2 0.2 {}
T {T8} -115 14 0 0 0.2 0.2 {}
T {T9} -115 34 0 0 0.2 0.2 {}
T {T10} -115 54 0 0 0.2 0.2 {}
T {T11} -115 74 0 0 0.2 0.2 {}
T {T12} -115 94 0 0 0.2 0.2 {}
T {T13} -115 114 0 0 0.2 0.2 {}
T {T14} -115 134 0 0 0.2 0.2 {}
T {TSP} -115 154 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 90 -205 0 0 0.25 0.25 {}
