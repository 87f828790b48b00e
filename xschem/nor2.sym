v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp ngp=@ngp"
template="name=x1 wn=1u wp=4u ngp=1"
}
V {}
S {}
E {}
L 4 -40 -10 -16 -10 {}
L 4 -40 10 -16 10 {}
A 4 -45 0 30 318 84 {}
A 4 -10 30 50 36 54 {}
A 4 -10 -30 50 270 54 {}
L 4 25 0 40 0 {}
A 4 22.5 0 2.5 180 360 {}
L 4 0 -40 0 -15 {}
L 4 0 15 0 40 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {@wn/@wp} 25 10 0 0 0.15 0.15 {layer=13}
