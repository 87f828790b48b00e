v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp ngn=@ngn ngp=@ngp lenn=@lenn lenp=@lenp"
template="name=x1 wn=1u wp=2u ngn=1 ngp=1 lenn=0.45u lenp=0.4u"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
L 4 25 0 40 0 {}
L 4 0 -40 0 -11 {}
L 4 0 11 0 40 {}
A 4 20 0 5 180 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {@wn/@wp} 25 8 0 0 0.15 0.15 {layer=13}
