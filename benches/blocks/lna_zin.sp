* lna_zin -- sqn_lna's input impedance per side at 1.9 GHz, behind the parent's own input network
.include spice/sqn_coil.spice
.include spice/sqn_lna.spice
.include spice/susqen.spice

* balanced source, 50 ohm a side
vsig vs 0 dc 0 ac 1
esp vsp 0 vs 0 0.5
esn vsn 0 vs 0 -0.5
rsp vsp ip0 50
vip ip0 in_p 0
rsn vsn in0 50
vin in0 in_n 0

* C_B, gate and source coils and the LNA's wiring estimates, as in susqen
xin in_p in_n g_p g_n s_p s_n 0 sqn_input

* bias stand-ins and drains
ib 0 vb dc 100u
vcs vcs0 0 dc 1.25
rcs vcs0 vcas 10k
ven en 0 dc {vdd}
vdd vdd 0 dc {vdd}
vdp d_p 0 dc {vdd}
vdn d_n 0 dc {vdd}

xlna g_p g_n s_p s_n d_p d_n vb vcas en vdd 0 sqn_lna

.control
op
let iside = -i(vdp)*1e3
echo "i_side_p_ma = $&iside"
ac lin 3 1.8e9 2.0e9
let zp = v(in_p)/i(vip)
let zn = v(in_n)/i(vin)
let zd = (v(in_p) - v(in_n))/i(vip)
let rp = real(zp[1])
let rn = real(zn[1])
let rd = real(zd[1])/2
echo "rezin_p_ohm = $&rp"
echo "rezin_n_ohm = $&rn"
echo "rezin_ohm = $&rd"
.endc
.end
