* bias_ref -- the pair's reference current from sqn_bias after en, outputs loaded as tb_bias loads them (bias_loads.sp)
.include spice/sqn_bias.spice

xdut en_i vb vcas vbn vbuf vdd 0 sqn_bias

.include benches/blocks/bias_loads.sp

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren en en_i 1k

.control
set num_threads=1
tran 0.2n 0.8u
meas tran ibn avg i(vsn) from=0.75u to=0.8u
meas tran ib avg i(vsb) from=0.75u to=0.8u
meas tran ibuf avg i(vsf) from=0.75u to=0.8u
meas tran vc avg v(vcas) from=0.75u to=0.8u
let ibnua = ibn*1e6
let ibua = ib*1e6
let ibufua = ibuf*1e6
echo "ibn_ua = $&ibnua"
echo "ib_ua = $&ibua"
echo "ibuf_ua = $&ibufua"
echo "vcas_v = $&vc"
.endc
.end
