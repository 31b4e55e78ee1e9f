v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=pmos
format="tcleval(@spiceprefix@name @pinlist @model l=@l nfin=\{[string cat @nfin ]\} asej=\{([string cat @nfin ])*27n*34n\} adej=\{([string cat @nfin ])*27n*34n\} psej=\{2*(([string cat @nfin ])*27n+34n)\} pdej=\{2*(([string cat @nfin ])*27n+34n)\} @extra)"
template="name=N1 model=pmos_rvt l=20n nfin=1 extra=\\"\\""}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -10 0 {}
A 4 -7.5 0 2.5 0 360 {}
L 4 10 0 20 0 {}
L 4 10 -5 15 0 {}
L 4 10 5 15 0 {}
B 5 17.5 27.5 22.5 32.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@model nfin=@nfin} 7.5 -18.75 0 0 0.2 0.2 {}
T {@name} 7.5 7.5 0 0 0.2 0.2 {}
T {Junction areas from nfin, per fin the merged source and drain footprint of 27 nm (fin pitch, FIN.S.1)
by 34 nm (gate pitch 54 nm, GATE.S.1, less gate length 20 nm, GATE.W.1), perimeter 2 (nfin 27 nm + 34 nm).
Merged, because the raised source and drain span the fin pitch and the drawn active grows 27 nm a fin
(ACTIVE.W.2), so an extracted layout reports the same areas. The 7 nm fin foot (FIN.W.1) would add
about 0.005 fF a fin. tcl strips the braces of an nfin expression such as \{4*np\}, so no expression nests.} -60 45 0 0 0.1 0.1 {hide=instance}
