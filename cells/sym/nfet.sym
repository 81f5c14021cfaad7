v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist sg13_lv_nmos w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
template="name=M1
w=1u
l=0.13u
ng=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 2.5 -15 2.5 15 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 -20 0 2.5 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 25 -45 0 0 0.2 0.2 {}
T {@w / @l x@ng} 25 5 0 0 0.15 0.15 {layer=13}
