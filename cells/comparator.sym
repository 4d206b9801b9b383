v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
L 4 -100 -70 -80 -70 {}
T {VDD} -75 -74 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
L 4 -100 -50 -80 -50 {}
T {VSS} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INA dir=in}
L 4 -100 -30 -80 -30 {}
T {INA} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INB dir=in}
L 4 -100 -10 -80 -10 {}
T {INB} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VBP dir=in}
L 4 -100 10 -80 10 {}
T {VBP} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SWAP dir=in}
L 4 -100 30 -80 30 {}
T {SWAP} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CMP_EN dir=in}
L 4 -100 50 -80 50 {}
T {CMP_EN} -75 46 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=CMPCLK dir=in}
L 4 -100 70 -80 70 {}
T {CMPCLK} -75 66 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=DEC dir=out}
L 4 80 0 100 0 {}
T {DEC} 75 -4 0 1 0.2 0.2 {}
T {@symname} -40 95 0 0 0.2 0.2 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
