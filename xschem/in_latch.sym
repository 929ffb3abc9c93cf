v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* in_latch.sym    symbol of the input latch
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -20 70 -20 {}
L 4 -70 60 70 60 {}
L 4 -70 -20 -70 60 {}
L 4 70 -20 70 60 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
L 4 -90 50 -70 50 {}
L 4 70 -10 90 -10 {}
L 4 70 50 90 50 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=D dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=EN dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=ENB dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=Q dir=out}
B 5 -92.5 47.5 -87.5 52.5 {name=VDD dir=inout}
B 5 87.5 47.5 92.5 52.5 {name=VSS dir=inout}
T {@symname} 0 14 0 0 0.3 0.3 {hcenter=true}
T {@name} 75 -32 0 0 0.2 0.2 {}
T {D} -65 -14 0 0 0.2 0.2 {}
T {ENB} -65 6 0 0 0.2 0.2 {}
T {EN} -65 26 0 0 0.2 0.2 {}
T {VDD} -65 46 0 0 0.2 0.2 {}
T {Q} 65 -14 0 1 0.2 0.2 {}
T {VSS} 65 46 0 1 0.2 0.2 {}
