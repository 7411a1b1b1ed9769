* tb_buffer -- the output buffer alone: driven from a tank-like source (vdd DC, 400 ohm per
* side), 300 fF per output, 100 uA into vbuf (the bias block's stand-in). Prints the supply
* current, output DC, gain and its -3 dB frequency, and the input admittance at 1.9 GHz.
* One corner a run, given on the command line: `make blocks CORNER=ss_cold`.
.include spice/sqn_buffer.spice
vvdd vdd 0 {vdd}
ven en 0 {vdd}
ib vdd vbuf 100u
vinp sip 0 dc {vdd} ac 0.5
vinn sin 0 dc {vdd} ac -0.5
rsp sip in_p 400
rsn sin in_n 400
x1 in_p in_n out_p out_n vbuf en vdd 0 sqn_buffer
clp out_p 0 300f
cln out_n 0 300f
.control
set num_threads=1
op
let idd_ma = -1e3*i(vvdd)
print idd_ma v(out_p) v(vbuf)
ac dec 50 100e6 20e9
let g = abs(v(out_p)-v(out_n))/abs(v(in_p)-v(in_n))
meas ac g0 find g at=1.9e9
let gdb = db(g)
let g03 = gdb[0] - 3
meas ac f3db when gdb=g03
let yin = (v(sip) - v(in_p))/400/v(in_p)
let gre = real(yin)
let bim = imag(yin)
meas ac gin find gre at=1.9e9
meas ac bin find bim at=1.9e9
let cin = bin/(2*3.14159*1.9e9)
print cin gin
.endc
.end
