* sqn_buffer -- nmos source followers with switched sinks, into 300 fF a side (doc/design.md)
.subckt sqn_buffer in_p in_n out_p out_n vbuf en vdd vss

* followers
xmfp vdd in_p out_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.53 as=6.53 pd=47.6 ps=47.6
xmfn vdd in_n out_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.53 as=6.53 pd=47.6 ps=47.6

* sinks: 20:1 mirror of the diode in units of the same finger
xmsp out_p vbuf sp vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.9 as=11.9 pd=94.2 ps=94.2
xmsn out_n vbuf sn vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.9 as=11.9 pd=94.2 ps=94.2
xmd vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16

* en switches hold the sinks off in power-down, whatever vbuf does
xmep sp en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.53 as=6.53 pd=47.6 ps=47.6
xmen sn en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.53 as=6.53 pd=47.6 ps=47.6
.ends sqn_buffer
