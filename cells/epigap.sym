v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist epigap"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=AVDD dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=DVDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VREF dir=out}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TRIM0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIM2 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=PWRDN dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=FINE0 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=FINE1 dir=in}
L 4 -40 -120 -40 -100 {}
T {AVDD} -52 -95 0 0 0.2 0.2 {}
L 4 40 -120 40 -100 {}
T {DVDD} 28 -95 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
T {VSS} -10 82 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {VREF} 75 -6 0 1 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {TRIM0} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {TRIM1} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {TRIM2} -75 4 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {PWRDN} -75 -56 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {FINE0} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {FINE1} -75 44 0 0 0.2 0.2 {}
T {epigap} -25 -20 0 0 0.3 0.3 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
