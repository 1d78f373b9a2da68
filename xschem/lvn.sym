v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m"
template="name=M1
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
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
T {@name} 5 -30 0 1 0.2 0.2 {}
T {@w\\/@l} 25 -15 0 0 0.2 0.2 {}
