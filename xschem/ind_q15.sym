v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=inductor
format="@spiceprefix@name @pinlist ind_q15 l=@l rdc=@rdc srf=@srf"
template="name=L1
l=100p
rdc=0
srf=300g
spiceprefix=X
"}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=n dir=inout}
T {@name} 10 -22 0 0 0.2 0.2 {}
T {@l} 10 2 0 0 0.2 0.2 {}
T {Q=15} 10 14 0 0 0.15 0.15 {}
