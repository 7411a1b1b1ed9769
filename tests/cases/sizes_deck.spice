* a block whose sizes come from parameters, for tests/test_sizes.py
.subckt blk a b vss
.param w1=600 nf1=180 half={w1/60}
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w={w1} l=0.15 nf={nf1}
+ ad={0.29*w1*(nf1+1)/(2*nf1)}
xm2 a b vss vss sky130_fd_pr__nfet_01v8 w={half} l=0.15 nf={nf1/60}
xc a vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends blk
