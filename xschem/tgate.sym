v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.6u wp=0.6u"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -15 -20 15 {}
L 4 20 -15 20 15 {}
L 4 -20 -15 20 15 {}
L 4 -20 15 20 -15 {}
L 4 -10 -40 -10 -22 {}
L 4 -10 22 -10 40 {}
A 4 -10 -18 4 0 360 {}
L 4 20 -40 20 -30 {}
L 4 20 30 20 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -12.5 37.5 -7.5 42.5 {name=en dir=in}
B 5 -12.5 -42.5 -7.5 -37.5 {name=enb dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {@wn/@wp} 25 10 0 0 0.15 0.15 {layer=13}
