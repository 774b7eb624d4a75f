v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -81 -6 0 0 0.3 0.3 {}
T {@name} 135 -182 0 0 0.2 0.2 {}
P 4 5 130 -170 -130 -170 -130 170 130 170 130 -170 {}
B 5 147.5 -162.5 152.5 -157.5 {name=X dir=out}
L 4 130 -160 150 -160 {}
T {X} 125 -164 0 1 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=A0 dir=in}
L 4 -150 -160 -130 -160 {}
T {A0} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=A1 dir=in}
L 4 -150 -140 -130 -140 {}
T {A1} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=A2 dir=in}
L 4 -150 -120 -130 -120 {}
T {A2} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=A3 dir=in}
L 4 -150 -100 -130 -100 {}
T {A3} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=A4 dir=in}
L 4 -150 -80 -130 -80 {}
T {A4} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=A5 dir=in}
L 4 -150 -60 -130 -60 {}
T {A5} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=A6 dir=in}
L 4 -150 -40 -130 -40 {}
T {A6} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=A7 dir=in}
L 4 -150 -20 -130 -20 {}
T {A7} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=A8 dir=in}
L 4 -150 0 -130 0 {}
T {A8} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=A9 dir=in}
L 4 -150 20 -130 20 {}
T {A9} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=A10 dir=in}
L 4 -150 40 -130 40 {}
T {A10} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=A11 dir=in}
L 4 -150 60 -130 60 {}
T {A11} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=A12 dir=in}
L 4 -150 80 -130 80 {}
T {A12} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=A13 dir=in}
L 4 -150 100 -130 100 {}
T {A13} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=A14 dir=in}
L 4 -150 120 -130 120 {}
T {A14} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=A15 dir=in}
L 4 -150 140 -130 140 {}
T {A15} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=CLK dir=in}
L 4 -150 160 -130 160 {}
T {CLK} -125 156 0 0 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=VDD dir=inout}
L 7 130 -140 150 -140 {}
T {VDD} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=VSS dir=inout}
L 7 130 -120 150 -120 {}
T {VSS} 125 -124 0 1 0.2 0.2 {}
