* buffer_gain -- sqn_buffer alone: gain from each tank node to its output into 300 fF at 1.9 GHz
* Tank nodes held at vdd (as the coils hold them) and driven differentially, 100 uA into the
* reference diode, en high. Prints gain_p_db, gain_n_db and gain_db, the worse side.
.param fmeas=1.9e9
vvdd vdd 0 {vdd}
ven en 0 {vdd}
ib vdd vbuf 100u
vinp in_p 0 dc {vdd} ac 1
vinn in_n 0 dc {vdd} ac 1 180
xdut in_p in_n out_p out_n vbuf en vdd 0 sqn_buffer
clp out_p 0 300f
cln out_n 0 300f
.csparam fmeas = {fmeas}
.control
op
let vout_p = v(out_p)
let idd_ma = -1e3*i(vvdd)
print vout_p idd_ma
ac lin 1 $&fmeas $&fmeas
let gain_p_db = db(abs(v(out_p)/v(in_p)))
let gain_n_db = db(abs(v(out_n)/v(in_n)))
let gain_db = (gain_p_db + gain_n_db - abs(gain_p_db - gain_n_db))/2
print gain_p_db gain_n_db gain_db
.endc
.end
